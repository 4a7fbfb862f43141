* CODE PINS
* each pin at 0 or vdd through 1 kOhm, from the parameters dacp_sign .. dacn_f0
VDACP_SIGN dacp_sign_s 0 {dacp_sign*vdd}
RDACP_SIGN dacp_sign_s dacp_sign 1k
VDACP_C3 dacp_c3_s 0 {dacp_c3*vdd}
RDACP_C3 dacp_c3_s dacp_c3 1k
VDACP_C2 dacp_c2_s 0 {dacp_c2*vdd}
RDACP_C2 dacp_c2_s dacp_c2 1k
VDACP_C1 dacp_c1_s 0 {dacp_c1*vdd}
RDACP_C1 dacp_c1_s dacp_c1 1k
VDACP_C0 dacp_c0_s 0 {dacp_c0*vdd}
RDACP_C0 dacp_c0_s dacp_c0 1k
VDACP_F4 dacp_f4_s 0 {dacp_f4*vdd}
RDACP_F4 dacp_f4_s dacp_f4 1k
VDACP_F3 dacp_f3_s 0 {dacp_f3*vdd}
RDACP_F3 dacp_f3_s dacp_f3 1k
VDACP_F2 dacp_f2_s 0 {dacp_f2*vdd}
RDACP_F2 dacp_f2_s dacp_f2 1k
VDACP_F1 dacp_f1_s 0 {dacp_f1*vdd}
RDACP_F1 dacp_f1_s dacp_f1 1k
VDACP_F0 dacp_f0_s 0 {dacp_f0*vdd}
RDACP_F0 dacp_f0_s dacp_f0 1k
VDACN_SIGN dacn_sign_s 0 {dacn_sign*vdd}
RDACN_SIGN dacn_sign_s dacn_sign 1k
VDACN_C3 dacn_c3_s 0 {dacn_c3*vdd}
RDACN_C3 dacn_c3_s dacn_c3 1k
VDACN_C2 dacn_c2_s 0 {dacn_c2*vdd}
RDACN_C2 dacn_c2_s dacn_c2 1k
VDACN_C1 dacn_c1_s 0 {dacn_c1*vdd}
RDACN_C1 dacn_c1_s dacn_c1 1k
VDACN_C0 dacn_c0_s 0 {dacn_c0*vdd}
RDACN_C0 dacn_c0_s dacn_c0 1k
VDACN_F4 dacn_f4_s 0 {dacn_f4*vdd}
RDACN_F4 dacn_f4_s dacn_f4 1k
VDACN_F3 dacn_f3_s 0 {dacn_f3*vdd}
RDACN_F3 dacn_f3_s dacn_f3 1k
VDACN_F2 dacn_f2_s 0 {dacn_f2*vdd}
RDACN_F2 dacn_f2_s dacn_f2 1k
VDACN_F1 dacn_f1_s 0 {dacn_f1*vdd}
RDACN_F1 dacn_f1_s dacn_f1 1k
VDACN_F0 dacn_f0_s 0 {dacn_f0*vdd}
RDACN_F0 dacn_f0_s dacn_f0 1k

* TRIM PIN
* low in use, through 1 kOhm
RTRIM trim 0 1k
