waidrive pm_tc: loop gain of the transconductance loop, Tian probe at vf of the p half

.include circuit/waidrive.spice
.include benches/supply.inc
.include benches/code_zero.inc
.include benches/loops.inc

* INPUT
VIN sin 0 1.2
RSP sin vinp 1k
RSN sin vinn 1k

* LOAD
CBP outp lp 10n
CBN outn ln 10n
RL lp ln 2k
RLP lp 0 1g
RLN ln 0 1g

* PROBE
VPROBE vf_drv vf_load dc 0 ac 0
IPROBE 0 vf_load dc 0 ac 0

* CLOSED LOOPS
VCM cm_drv cm_load 0
VA1 a1_drv a1_load 0
VSERVOP outp servo_p 0
VSERVON outn servo_n 0
VSF sf_drv sf_load 0

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 20 1k 1g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1k 1g
let v_vinj = ac1.v(vf_load)
let i_vinj = ac1.i(VPROBE)
let v_iinj = ac2.v(vf_load)
let i_iinj = ac2.i(VPROBE)
wrdata pm_tc.txt v_vinj i_vinj v_iinj i_iinj
.endc
.end
