waidrive headroom: vds - vdsat of the output devices at full scale into 2.7 kOhm

.include circuit/waidrive.spice
.include benches/supply.inc
.include benches/code_zero.inc

.param amp=0.25 rload=2.7k vop=1.32 von=1.32 vlp=1.32 vln=1.32 vfp=1.32 vfn=1.32
.csparam amp={amp} rload={rload}

* INPUT
* cosine drive, 1 V p-p differential about 1.2 V, through 1 kOhm a side
VSP sp 0 dc 1.2 ac 0.5 sin(1.2 {amp} 80k 0 0 90)
VSN sn 0 dc 1.2 ac 0.5 180 sin(1.2 {-amp} 80k 0 0 90)
RSP sp vinp 1k
RSN sn vinn 1k

XDUT vinp vinn outp outn vcm ibias
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vdd 0 waidrive

* LOAD
CBP outp lp 10n
CBN outn ln 10n
RL lp ln {rload}
RLP lp 0 1g
RLN ln 0 1g

* STEADY-STATE START
* the servo's filter starts at its operating point, as it stays under the sine
.ic v(outp)={vop} v(outn)={von} v(lp)={vlp} v(ln)={vln}
.ic v(xdut.xloops.xservo.fp)={vfp} v(xdut.xloops.xservo.fn)={vfn}

* OPERATING-POINT GUESS
.nodeset v(outp)=1.32 v(outn)=1.32

.control
set num_threads=1
set filetype=binary

* OPERATING POINT AT ZERO INPUT
alter VSP sin = [ 1.2 0 80k 0 0 90 ]
alter VSN sin = [ 1.2 0 80k 0 0 90 ]
op
let vdiff_op = v(outp)-v(outn)
let vcm_op = (v(outp)+v(outn))/2
let vfp_op = v(xdut.xloops.xservo.fp)
let vfn_op = v(xdut.xloops.xservo.fn)

* GM AT 80 KHZ INTO THE LOAD
ac lin 1 80k 80k
let gm = (v(lp)-v(ln))/rload
let i0 = real(gm)*2*amp
let vdiff_op = op1.vdiff_op
let vcm_op = op1.vcm_op

* PRESET FOR A COSINE START
let vp0 = vcm_op + vdiff_op/2 + i0*rload/2
let vn0 = vcm_op - vdiff_op/2 - i0*rload/2
let vl0 = vcm_op + i0*rload/2
let vm0 = vcm_op - i0*rload/2
alterparam vop = $&vp0
alterparam von = $&vn0
alterparam vlp = $&vl0
alterparam vln = $&vm0
let vfp_op = op1.vfp_op
let vfn_op = op1.vfn_op
alterparam vfp = $&vfp_op
alterparam vfn = $&vfn_op
reset
alter VSP sin = [ 1.2 $&amp 80k 0 0 90 ]
alter VSN sin = [ 1.2 -$&amp 80k 0 0 90 ]

* TERMINALS OF THE OUTPUT DEVICES
save vdd outp outn lp ln xdut.vf xdut.vcmc xdut.xloops.vfn xdut.xloops.vcp xdut.xloops.vcn
save xdut.xloops.xcore.xout.ep xdut.xloops.xcore.xout.en xdut.xloops.xcore.xout.sp
save xdut.xloops.xcore.xout.sn xdut.xloops.xcore.xout.vbr

* VDSAT OF EVERY UNIT
* M7
save @n.xdut.xloops.xcore.xout.xm7a.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm7b.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm7c.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm7d.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm7e.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm7f.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm7g.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm7h.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm7i.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm7j.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm7k.nsg13_hv_pmos[vdss]
* M8
save @n.xdut.xloops.xcore.xout.xm8a.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm8b.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm8c.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm8d.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm8e.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm8f.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm8g.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm8h.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm8i.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm8j.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm8k.nsg13_hv_pmos[vdss]
* M9
save @n.xdut.xloops.xcore.xout.xm9a.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm9b.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm9c.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm9d.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm9e.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm9f.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm9g.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm9h.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm9i.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm9j.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm9k.nsg13_hv_pmos[vdss]
* M10
save @n.xdut.xloops.xcore.xout.xm10a.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm10b.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm10c.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm10d.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm10e.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm10f.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm10g.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm10h.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm10i.nsg13_hv_pmos[vdss] @n.xdut.xloops.xcore.xout.xm10j.nsg13_hv_pmos[vdss]
save @n.xdut.xloops.xcore.xout.xm10k.nsg13_hv_pmos[vdss]
* M11
save @n.xdut.xloops.xcore.xout.xm11a.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11b.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11d.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11e.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11f.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11g.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11h.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11i.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11j.nsg13_hv_nmos[vdss]
* M12
save @n.xdut.xloops.xcore.xout.xm12a.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12b.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12d.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12e.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12f.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12g.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12h.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12i.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12j.nsg13_hv_nmos[vdss]
* M13
save @n.xdut.xloops.xcore.xout.xm13a.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm13b.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm13c.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm13d.nsg13_hv_nmos[vdss]
* M14
save @n.xdut.xloops.xcore.xout.xm14a.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm14b.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm14c.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm14d.nsg13_hv_nmos[vdss]
* M11C AND M12C
save @n.xdut.xloops.xcore.xout.xm11c1.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c2.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c3.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c4.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c5.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c6.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c7.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c8.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c9.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c10.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c11.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c12.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c13.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c14.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm11c15.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm11c16.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c1.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c2.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c3.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c4.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c5.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c6.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c7.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c8.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c9.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c10.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c11.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c12.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c13.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c14.nsg13_hv_nmos[vdss]
save @n.xdut.xloops.xcore.xout.xm12c15.nsg13_hv_nmos[vdss] @n.xdut.xloops.xcore.xout.xm12c16.nsg13_hv_nmos[vdss]

* FIVE PERIODS TO SETTLE, THE LAST ONE MEASURED
tran 25n 75u 0 25n
write headroom.raw
let iload = (v(lp)-v(ln))/rload
meas tran imax max iload from=62.5u to=75u
meas tran imin min iload from=62.5u to=75u
let iout_pp_ma = (imax-imin)*1e3
print iout_pp_ma
.endc
.end
