waidrive zout: differential output impedance with the input held

* The servo's own figures and its range are the benches servo and servo_range, so
* that each deck solves one operating point: every ac analysis solves its own.

.include circuit/waidrive.spice
.include benches/supply.inc
.include benches/code_zero.inc

* INPUT
* both inputs at 1.2 V through 1 kOhm
VIN sin 0 1.2
RSP sin vinp 1k
RSN sin vinn 1k

XDUT vinp vinn outp outn vcm ibias
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vdd 0 waidrive

* TEST CURRENT
* 1 A ac pushed into outp and drawn from outn, no dc, so v(outp) - v(outn) reads the impedance
ITP 0 outp dc 0 ac 1
ITN 0 outn dc 0 ac 1 180

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
ac lin 1 500k 500k
let zout_kohm = mag(v(outp)-v(outn))/1e3
print zout_kohm
.endc
.end
