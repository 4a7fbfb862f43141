waidrive servo_range: dc current that the servo drives into 10 kOhm with its pair fully steered

.include circuit/waidrive.spice
.include benches/code_zero.inc

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VCMREF vcmsrc 0 1.32
VIN sin 0 1.2

* SERVO RANGE
* Two copies in the trim load, whose servo inputs are held 0.5 V above and below vcm, in
* opposite senses, which steers the servo's pair fully. Half the difference of their load currents
* is the servo's range at the outputs, free of the macro's own offset.
IBIAS3 vdd ibias3 10u
RBIAS3 vdd ibias3 20meg
RVCM3 vcmsrc vcm3 1k
RSP3 sin vinp3 1k
RSN3 sin vinn3 1k
XRNGP vinp3 vinn3 outp3 outn3 vcm3 ibias3
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf3 vf3 cm3 cm3 bp3 bp3 high low sf3 sf3 vdd 0 waidrive_loops
RTEST3 outp3 outn3 10k
IBIAS4 vdd ibias4 10u
RBIAS4 vdd ibias4 20meg
RVCM4 vcmsrc vcm4 1k
RSP4 sin vinp4 1k
RSN4 sin vinn4 1k
XRNGN vinp4 vinn4 outp4 outn4 vcm4 ibias4
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf4 vf4 cm4 cm4 bp4 bp4 low high sf4 sf4 vdd 0 waidrive_loops
RTEST4 outp4 outn4 10k
VHIGH high 0 1.82
VLOW low 0 0.82

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp3)=1.32 v(outn3)=1.32 v(outp4)=1.32 v(outn4)=1.32

.control
set num_threads=1
op
let servo_range_ua = abs((v(outp3)-v(outn3)) - (v(outp4)-v(outn4)))/2/10k*1e6
print servo_range_ua
.endc
.end
