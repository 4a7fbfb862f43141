waidrive recovery: both outputs open on 10 pF, 1 V p-p input for 100 us, then zero input

.include circuit/waidrive.spice
.include benches/supply.inc
.include benches/code_zero.inc

* INPUT
* eight whole periods of the full-scale sine, which end at a zero crossing
BSP sp 0 V = 1.2 + 0.25*sin(2*pi*80e3*time)*u(100e-6 - time)
BSN sn 0 V = 1.2 - 0.25*sin(2*pi*80e3*time)*u(100e-6 - time)
RSP sp vinp 1k
RSN sn vinn 1k

XDUT vinp vinn outp outn vcm ibias
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vdd 0 waidrive

* LOAD
* both electrodes lifted, so each output sees only its cable
COP outp 0 10p
CON outn 0 10p

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
save v(outp) v(outn)
* the transient's first point is the operating point, so no op of its own
tran 20n 200u 0 20n
let deviation_p = v(outp) - v(outp)[0]
let deviation_n = v(outn) - v(outn)[0]
wrdata recovery.txt deviation_p deviation_n
.endc
.end
