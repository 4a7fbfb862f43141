waidrive pm_buffer: loop gain of buffer A1 as a follower, Tian probe at its inverting input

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
VPROBE a1_drv a1_load dc 0 ac 0
IPROBE 0 a1_load dc 0 ac 0

* OTHER LOOPS
* The common-mode loop runs through A1, so it is closed for dc only and its sink gates are held
* at ac. Otherwise the break would measure A1 together with the common-mode loop at the open-loop
* gain of A1, whose own poles lie in the right half plane. pm_cm checks that loop with A1 closed.
LCM cm_drv cm_load 1meg
CCM cm_load 0 1
VTC vf_drv vf_load 0
* The servo loop also runs through A1 and is held at ac the same way. pm_servo checks it.
LSERVOP a1_drv servo_p 1g
LSERVON bn servo_n 1g
CSERVOP servo_p 0 1
CSERVON servo_n 0 1

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
op
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 20 1k 1g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1k 1g
let v_vinj = ac1.v(a1_load)
let i_vinj = ac1.i(VPROBE)
let v_iinj = ac2.v(a1_load)
let i_iinj = ac2.i(VPROBE)
wrdata pm_buffer.txt v_vinj i_vinj v_iinj i_iinj
.endc
.end
