waidrive pm_cm_trim: loop gain of the common-mode loop in the trim fixture, trim pin high, Tian probe at vcmc

* A bench of its own, apart from pm_cm's four loads, so that the planted fault that hangs the servo's
* filter on the followers reruns one macro and not five.

.include circuit/waidrive.spice
.include benches/code_zero.inc

* SUPPLY
VDD vdd 0 {vdd}
VCMREF vcmsrc 0 1.32

* INPUT
VIN sin 0 1.2

* TRIM FIXTURE
* input shorted, 10 kOhm across the outputs, codes 0, trim pin high through 1 kOhm
IBIAS vdd ibias 10u
RBIAS vdd ibias 20meg
RVCM vcmsrc vcm 1k
RSP sin vinp 1k
RSN sin vinn 1k
XDUT vinp vinn outp outn vcm ibias
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim_high
+ vf vf cm_drv cm_load a1 a1 outp outn sf sf vdd 0 waidrive_loops
RTEST outp outn 10k
VPIN pin_s 0 {vdd}
RPIN pin_s trim_high 1k
VPROBE cm_drv cm_load dc 0 ac 0
IPROBE 0 cm_load dc 0 ac 0

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 10 100 1g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 10 100 1g
let v_vinj_trim = ac1.v(cm_load)
let i_vinj_trim = ac1.i(VPROBE)
let v_iinj_trim = ac2.v(cm_load)
let i_iinj_trim = ac2.i(VPROBE)
wrdata pm_cm_trim.txt v_vinj_trim i_vinj_trim v_iinj_trim i_iinj_trim
.endc
.end
