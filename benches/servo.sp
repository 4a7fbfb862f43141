waidrive servo: the dc servo's conductance at the outputs, at 1 Hz and against a copy without it at 80 kHz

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
* A second copy whose servo sees the outputs through an LC low-pass far under 1 Hz, so it keeps the
* dc state and drops out at ac. The difference of the two admittances is the servo's own.
IBIAS2 vdd ibias2 10u
RBIAS2 vdd ibias2 20meg
RVCM2 vcmsrc vcm2 1k
RSP2 sin vinp2 1k
RSN2 sin vinn2 1k
XREF vinp2 vinn2 outp2 outn2 vcm2 ibias2
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf2 vf2 cm2 cm2 bp2 bp2 sp2 sn2 sf2 sf2 vdd 0 waidrive_loops
LHOLDP outp2 sp2 1g
LHOLDN outn2 sn2 1g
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
* one sweep, so one operating point: 1 Hz, 40 kHz and 80 kHz (ngspice-45 gives a single point for lin 2)
ac lin 3 1 80k
let zd = v(outp)-v(outn)
let yout = 1/zd
let yheld = 1/(v(outp2)-v(outn2))
let zout_1hz_kohm = mag(zd[0])/1e3
let servo_gdc_us = real(yout[0])*1e6
let servo_only_gdc_us = real(yout[0]-yheld[0])*1e6
let servo_re80_us = abs(real(yout[2]-yheld[2]))*1e6
print zout_1hz_kohm servo_gdc_us servo_only_gdc_us servo_re80_us
.endc
.end
