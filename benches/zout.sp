waidrive zout: differential output impedance with the input held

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

* WITHOUT THE SERVO AT AC
* A second copy whose servo sees bp and bn through an LC low-pass far under 1 Hz, so it keeps the
* dc state and drops out at ac. The difference of the two admittances is the servo's own.
IBIAS2 vdd ibias2 10u
RBIAS2 vdd ibias2 20meg
RVCM2 vcmsrc vcm2 1k
RSP2 sin vinp2 1k
RSN2 sin vinn2 1k
XREF vinp2 vinn2 outp2 outn2 vcm2 ibias2
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf2 vf2 cm2 cm2 bp2 bp2 sp2 sn2 bn2 vdd 0 waidrive_loops
LHOLDP bp2 sp2 1g
LHOLDN bn2 sn2 1g
CHOLDP sp2 0 1
CHOLDN sn2 0 1
ITP2 0 outp2 dc 0 ac 1
ITN2 0 outn2 dc 0 ac 1 180

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32 v(outp2)=1.32 v(outn2)=1.32

.control
set num_threads=1
ac lin 1 500k 500k
let zout_kohm = mag(v(outp)-v(outn))/1e3
ac lin 1 80k 80k
let servo_re80_us = abs(real(1/(v(outp)-v(outn)) - 1/(v(outp2)-v(outn2))))*1e6
ac lin 1 1 1
let zout_1hz_kohm = mag(v(outp)-v(outn))/1e3
let servo_gdc_us = real(1/(v(outp)-v(outn)))*1e6
let servo_only_gdc_us = real(1/(v(outp)-v(outn)) - 1/(v(outp2)-v(outn2)))*1e6
let zout_kohm = ac1.zout_kohm
let servo_re80_us = ac2.servo_re80_us
print zout_kohm zout_1hz_kohm servo_gdc_us servo_only_gdc_us servo_re80_us
.endc
.end
