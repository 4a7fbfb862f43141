waidrive gm_load: the same 1 V p-p input into 500 Ohm and into 2.7 kOhm, one transient

.include circuit/waidrive.spice
.include benches/supply.inc
.include benches/code_zero.inc

.param amp=0.25 rload_low=500 rload_high=2.7k
.param vop1=1.32 von1=1.32 vlp1=1.32 vln1=1.32 vop2=1.32 von2=1.32 vlp2=1.32 vln2=1.32 vfp1=1.32 vfn1=1.32 vfp2=1.32 vfn2=1.32
.csparam amp={amp} rload_low={rload_low} rload_high={rload_high}

* INPUT
* cosine drive, 1 V p-p differential about 1.2 V, through 1 kOhm a side into both copies
VSP sp 0 dc 1.2 ac 0.5 sin(1.2 {amp} 80k 0 0 90)
VSN sn 0 dc 1.2 ac 0.5 180 sin(1.2 {-amp} 80k 0 0 90)
RSP sp vinp 1k
RSN sn vinn 1k

* COPY ON 500 OHM
XLOW vinp vinn outp1 outn1 vcm ibias
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vdd 0 waidrive
CBP1 outp1 lp1 10n
CBN1 outn1 ln1 10n
RL1 lp1 ln1 {rload_low}
RLP1 lp1 0 1g
RLN1 ln1 0 1g

* COPY ON 2.7 KOHM
* its own reference source, so both copies see the same bias
IBIAS2 vdd ibias2 10u
RBIAS2 vdd ibias2 20meg
XHIGH vinp vinn outp2 outn2 vcm ibias2
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vdd 0 waidrive
CBP2 outp2 lp2 10n
CBN2 outn2 ln2 10n
RL2 lp2 ln2 {rload_high}
RLP2 lp2 0 1g
RLN2 ln2 0 1g

* STEADY-STATE START
* the servo's filter starts at its operating point, as it stays under the sine
.ic v(outp1)={vop1} v(outn1)={von1} v(lp1)={vlp1} v(ln1)={vln1}
.ic v(xlow.xloops.xservo.fp)={vfp1} v(xlow.xloops.xservo.fn)={vfn1}
.ic v(outp2)={vop2} v(outn2)={von2} v(lp2)={vlp2} v(ln2)={vln2}
.ic v(xhigh.xloops.xservo.fp)={vfp2} v(xhigh.xloops.xservo.fn)={vfn2}

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp1)=1.32 v(outn1)=1.32 v(outp2)=1.32 v(outn2)=1.32

.control
set num_threads=1

* OPERATING POINT AT ZERO INPUT
alter VSP sin = [ 1.2 0 80k 0 0 90 ]
alter VSN sin = [ 1.2 0 80k 0 0 90 ]
op
let vdiff1_op = v(outp1)-v(outn1)
let vcm1_op = (v(outp1)+v(outn1))/2
let vdiff2_op = v(outp2)-v(outn2)
let vcm2_op = (v(outp2)+v(outn2))/2
let vfp1_op = v(xlow.xloops.xservo.fp)
let vfn1_op = v(xlow.xloops.xservo.fn)
let vfp2_op = v(xhigh.xloops.xservo.fp)
let vfn2_op = v(xhigh.xloops.xservo.fn)

* GM AT 80 KHZ INTO EACH LOAD
ac lin 1 80k 80k
let i01 = real((v(lp1)-v(ln1))/rload_low)*2*amp
let i02 = real((v(lp2)-v(ln2))/rload_high)*2*amp
let vdiff1_op = op1.vdiff1_op
let vcm1_op = op1.vcm1_op
let vdiff2_op = op1.vdiff2_op
let vcm2_op = op1.vcm2_op

* PRESET FOR A COSINE START
let vp01 = vcm1_op + vdiff1_op/2 + i01*rload_low/2
let vn01 = vcm1_op - vdiff1_op/2 - i01*rload_low/2
let vl01 = vcm1_op + i01*rload_low/2
let vm01 = vcm1_op - i01*rload_low/2
let vp02 = vcm2_op + vdiff2_op/2 + i02*rload_high/2
let vn02 = vcm2_op - vdiff2_op/2 - i02*rload_high/2
let vl02 = vcm2_op + i02*rload_high/2
let vm02 = vcm2_op - i02*rload_high/2
alterparam vop1 = $&vp01
alterparam von1 = $&vn01
alterparam vlp1 = $&vl01
alterparam vln1 = $&vm01
alterparam vop2 = $&vp02
alterparam von2 = $&vn02
alterparam vlp2 = $&vl02
alterparam vln2 = $&vm02
let vfp1_op = op1.vfp1_op
let vfn1_op = op1.vfn1_op
alterparam vfp1 = $&vfp1_op
alterparam vfn1 = $&vfn1_op
let vfp2_op = op1.vfp2_op
let vfn2_op = op1.vfn2_op
alterparam vfp2 = $&vfp2_op
alterparam vfn2 = $&vfn2_op
reset
alter VSP sin = [ 1.2 $&amp 80k 0 0 90 ]
alter VSN sin = [ 1.2 -$&amp 80k 0 0 90 ]

* TWO PERIODS TO SETTLE, FOUR MEASURED
tran 25n 75u 0 25n
let ilow = (v(lp1)-v(ln1))/rload_low
let ihigh = (v(lp2)-v(ln2))/rload_high
meas tran ilow_max max ilow from=25u to=75u
meas tran ilow_min min ilow from=25u to=75u
meas tran ihigh_max max ihigh from=25u to=75u
meas tran ihigh_min min ihigh from=25u to=75u
let vdiff1 = v(outp1)-v(outn1)
let vdiff2 = v(outp2)-v(outn2)
meas tran vdiff1_avg avg vdiff1 from=25u to=75u
meas tran vdiff2_avg avg vdiff2 from=25u to=75u
let ipp_low_ma = (ilow_max-ilow_min)*1e3
let ipp_high_ma = (ihigh_max-ihigh_min)*1e3
let gm_change_pct = abs(ipp_low_ma-ipp_high_ma)/ipp_high_ma*100
let shift1 = abs(vdiff1_avg-ac1.vdiff1_op)
let shift2 = abs(vdiff2_avg-ac1.vdiff2_op)
let dc_shift_mv = 1e3*(shift1+shift2+abs(shift1-shift2))/2
print ipp_low_ma ipp_high_ma gm_change_pct dc_shift_mv
.endc
.end
