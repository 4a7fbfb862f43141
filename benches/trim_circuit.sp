* TRIM FIXTURE
* input shorted at 1.2 V, 10 kOhm across the outputs, both codes and the trim pin from parameters

.include circuit/waidrive.spice
.include benches/supply.inc

.param dacp_sign=0 dacp_c3=0 dacp_c2=0 dacp_c1=0 dacp_c0=0 dacp_f4=0 dacp_f3=0 dacp_f2=0 dacp_f1=0 dacp_f0=0
.param dacn_sign=0 dacn_c3=0 dacn_c2=0 dacn_c1=0 dacn_c0=0 dacn_f4=0 dacn_f3=0 dacn_f2=0 dacn_f1=0 dacn_f0=0
.param trim=0

VIN sin 0 1.2
RSP sin vinp 1k
RSN sin vinn 1k

XDUT vinp vinn outp outn vcm ibias
+ tp_sign tp_c3 tp_c2 tp_c1 tp_c0 tp_f4 tp_f3 tp_f2 tp_f1 tp_f0
+ tn_sign tn_c3 tn_c2 tn_c1 tn_c0 tn_f4 tn_f3 tn_f2 tn_f1 tn_f0 trim
+ vdd 0 waidrive

RTEST outp outn 10k

* CODE DRIVERS
* each pin at 0 or vdd through 1 kOhm, from a source named after its pin so that the trim
* search can set it with alter
VDACP_SIGN tp_sign_s 0 {dacp_sign*vdd}
RTPS tp_sign_s tp_sign 1k
VDACP_C3 tp_c3_s 0 {dacp_c3*vdd}
RTPC3 tp_c3_s tp_c3 1k
VDACP_C2 tp_c2_s 0 {dacp_c2*vdd}
RTPC2 tp_c2_s tp_c2 1k
VDACP_C1 tp_c1_s 0 {dacp_c1*vdd}
RTPC1 tp_c1_s tp_c1 1k
VDACP_C0 tp_c0_s 0 {dacp_c0*vdd}
RTPC0 tp_c0_s tp_c0 1k
VDACP_F4 tp_f4_s 0 {dacp_f4*vdd}
RTPF4 tp_f4_s tp_f4 1k
VDACP_F3 tp_f3_s 0 {dacp_f3*vdd}
RTPF3 tp_f3_s tp_f3 1k
VDACP_F2 tp_f2_s 0 {dacp_f2*vdd}
RTPF2 tp_f2_s tp_f2 1k
VDACP_F1 tp_f1_s 0 {dacp_f1*vdd}
RTPF1 tp_f1_s tp_f1 1k
VDACP_F0 tp_f0_s 0 {dacp_f0*vdd}
RTPF0 tp_f0_s tp_f0 1k
VDACN_SIGN tn_sign_s 0 {dacn_sign*vdd}
RTNS tn_sign_s tn_sign 1k
VDACN_C3 tn_c3_s 0 {dacn_c3*vdd}
RTNC3 tn_c3_s tn_c3 1k
VDACN_C2 tn_c2_s 0 {dacn_c2*vdd}
RTNC2 tn_c2_s tn_c2 1k
VDACN_C1 tn_c1_s 0 {dacn_c1*vdd}
RTNC1 tn_c1_s tn_c1 1k
VDACN_C0 tn_c0_s 0 {dacn_c0*vdd}
RTNC0 tn_c0_s tn_c0 1k
VDACN_F4 tn_f4_s 0 {dacn_f4*vdd}
RTNF4 tn_f4_s tn_f4 1k
VDACN_F3 tn_f3_s 0 {dacn_f3*vdd}
RTNF3 tn_f3_s tn_f3 1k
VDACN_F2 tn_f2_s 0 {dacn_f2*vdd}
RTNF2 tn_f2_s tn_f2 1k
VDACN_F1 tn_f1_s 0 {dacn_f1*vdd}
RTNF1 tn_f1_s tn_f1 1k
VDACN_F0 tn_f0_s 0 {dacn_f0*vdd}
RTNF0 tn_f0_s tn_f0 1k

* TRIM PIN
VTRIM trim_s 0 {trim*vdd}
RTRIM trim_s trim 1k

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32
