waidrive stress: terminal voltages of every device on the operating point and over the start-up of the startup bench

.include circuit/waidrive.spice
.include benches/code_zero.inc

* SUPPLY AND REFERENCES
* The dc values give the operating point, and the ramps from 0 V drive the transient with uic,
* as in the startup bench.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
IBIAS vdd ibias dc 10u pwl(0 0 10u 10u)
RBIAS vdd ibias 20meg
VCMREF vcmsrc 0 dc 1.32 pwl(0 0 10u 1.32)
RVCM vcmsrc vcm 1k

* INPUT
VSP sp 0 dc 1.2 sin(1.2 0.25 80k 0 0 0)
VSN sn 0 dc 1.2 sin(1.2 -0.25 80k 0 0 0)
RSP sp vinp 1k
RSN sn vinn 1k

XDUT vinp vinn outp outn vcm ibias
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vdd 0 waidrive

* LOAD
CBP outp lp 10n
CBN outn ln 10n
RL lp ln 2k
RLP lp 0 1g
RLN ln 0 1g

* OPERATING-POINT GUESS
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
set filetype=binary

* OPERATING POINT
op
write stress_op.raw

* NODES OF EVERY MOS TERMINAL
* The kit's PSP devices add seven internal nodes each, which would make the start-up file
* 250 MB, so the transient keeps only these. The post script fails on any terminal missing here.
save vdd ibias vcm vinp vinn outp outn lp ln
save dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
save dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0
save xdut.bp xdut.bn xdut.vcmc xdut.vf trim
save xdut.xloops.vbn xdut.xloops.vbp xdut.xloops.vbuf xdut.xloops.vcg xdut.xloops.vcn
save xdut.xloops.vcp xdut.xloops.vdac xdut.xloops.vfn xdut.xloops.xn xdut.xloops.xp
save xdut.xloops.xbias.g1 xdut.xloops.xtc.yn xdut.xloops.xtc.yp
save xdut.xloops.xcore.mid xdut.xloops.vbs
save xdut.xloops.xservo.fp xdut.xloops.xservo.fn xdut.xloops.xservo.sp xdut.xloops.xservo.sn
save xdut.xloops.xservo.tail xdut.xloops.xservo.vsw xdut.xloops.xservo.trim_on xdut.xloops.xservo.trim_off
save xdut.xloops.xcore.xa1.mirror xdut.xloops.xcore.xa1.tail
save xdut.xloops.xcore.xa2.mirror xdut.xloops.xcore.xa2.tail
save xdut.xloops.xcore.xa3.dump xdut.xloops.xcore.xa3.lagm xdut.xloops.xcore.xa3.lags
save xdut.xloops.xcore.xa3.tailf xdut.xloops.xcore.xa3.tailm xdut.xloops.xcore.xa3.tails
save xdut.xloops.xcore.xout.dn xdut.xloops.xcore.xout.dp xdut.xloops.xcore.xout.en
save xdut.xloops.xcore.xout.ep xdut.xloops.xcore.xout.qn xdut.xloops.xcore.xout.qp
save xdut.xloops.xcore.xout.rs xdut.xloops.xcore.xout.sn xdut.xloops.xcore.xout.sp
save xdut.xloops.xcore.xout.vbr
save xdut.xloops.xdacp.c0_off xdut.xloops.xdacp.c0_on xdut.xloops.xdacp.c1_off
save xdut.xloops.xdacp.c1_on xdut.xloops.xdacp.c2_off xdut.xloops.xdacp.c2_on
save xdut.xloops.xdacp.c3_off xdut.xloops.xdacp.c3_on xdut.xloops.xdacp.cas_foot
save xdut.xloops.xdacp.coarse0 xdut.xloops.xdacp.coarse1 xdut.xloops.xdacp.coarse2
save xdut.xloops.xdacp.coarse3 xdut.xloops.xdacp.coarse_gate xdut.xloops.xdacp.f0_off
save xdut.xloops.xdacp.f0_on xdut.xloops.xdacp.f1_off xdut.xloops.xdacp.f1_on
save xdut.xloops.xdacp.f2_off xdut.xloops.xdacp.f2_on xdut.xloops.xdacp.f3_off
save xdut.xloops.xdacp.f3_on xdut.xloops.xdacp.f4_off xdut.xloops.xdacp.f4_on
save xdut.xloops.xdacp.fine0 xdut.xloops.xdacp.fine1 xdut.xloops.xdacp.fine2
save xdut.xloops.xdacp.fine3 xdut.xloops.xdacp.fine4 xdut.xloops.xdacp.fine_gate
save xdut.xloops.xdacp.gate_sink xdut.xloops.xdacp.gate_source xdut.xloops.xdacp.mirror_cascode
save xdut.xloops.xdacp.mirror_gate xdut.xloops.xdacp.mirror_in xdut.xloops.xdacp.mirror_out
save xdut.xloops.xdacp.sign_off xdut.xloops.xdacp.sign_on xdut.xloops.xdacp.sum
save xdut.xloops.xdacp.vcas xdut.xloops.xdacp.vsw xdut.xloops.xdacp.guard
save xdut.xloops.xdacn.c0_off xdut.xloops.xdacn.c0_on xdut.xloops.xdacn.c1_off
save xdut.xloops.xdacn.c1_on xdut.xloops.xdacn.c2_off xdut.xloops.xdacn.c2_on
save xdut.xloops.xdacn.c3_off xdut.xloops.xdacn.c3_on xdut.xloops.xdacn.cas_foot
save xdut.xloops.xdacn.coarse0 xdut.xloops.xdacn.coarse1 xdut.xloops.xdacn.coarse2
save xdut.xloops.xdacn.coarse3 xdut.xloops.xdacn.coarse_gate xdut.xloops.xdacn.f0_off
save xdut.xloops.xdacn.f0_on xdut.xloops.xdacn.f1_off xdut.xloops.xdacn.f1_on
save xdut.xloops.xdacn.f2_off xdut.xloops.xdacn.f2_on xdut.xloops.xdacn.f3_off
save xdut.xloops.xdacn.f3_on xdut.xloops.xdacn.f4_off xdut.xloops.xdacn.f4_on
save xdut.xloops.xdacn.fine0 xdut.xloops.xdacn.fine1 xdut.xloops.xdacn.fine2
save xdut.xloops.xdacn.fine3 xdut.xloops.xdacn.fine4 xdut.xloops.xdacn.fine_gate
save xdut.xloops.xdacn.gate_sink xdut.xloops.xdacn.gate_source xdut.xloops.xdacn.mirror_cascode
save xdut.xloops.xdacn.mirror_gate xdut.xloops.xdacn.mirror_in xdut.xloops.xdacn.mirror_out
save xdut.xloops.xdacn.sign_off xdut.xloops.xdacn.sign_on xdut.xloops.xdacn.sum
save xdut.xloops.xdacn.vcas xdut.xloops.xdacn.vsw xdut.xloops.xdacn.guard

* START-UP
tran 25n 200u 0 25n uic
write stress_ramp.raw
let iload = (v(lp)-v(ln))/2k
meas tran imax max iload from=150u to=200u
meas tran imin min iload from=150u to=200u
let iout_pp_ma = (imax-imin)*1e3
print iout_pp_ma
.endc
.end
