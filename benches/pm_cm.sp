waidrive pm_cm: loop gain of the common-mode loop, Tian probe at vcmc, four loads

.include circuit/waidrive.spice
.include benches/code_zero.inc

* SUPPLY
VDD vdd 0 {vdd}
VCMREF vcmsrc 0 1.32

* INPUT
VIN sin 0 1.2

* FLOAT500
IBIAS1 vdd ibias1 10u
RBIAS1 vdd ibias1 20meg
RVCM1 vcmsrc vcm1 1k
RSP1 sin vinp1 1k
RSN1 sin vinn1 1k
XDUT1 vinp1 vinn1 outp1 outn1 vcm1 ibias1
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf1 vf1 cm_drv1 cm_load1 a1_1 a1_1 outp1 outn1 sf1 sf1 vdd 0 waidrive_loops
CBP1 outp1 lp1 10n
CBN1 outn1 ln1 10n
RL1 lp1 ln1 500
RLP1 lp1 0 1g
RLN1 ln1 0 1g
VPROBE1 cm_drv1 cm_load1 dc 0 ac 0
IPROBE1 0 cm_load1 dc 0 ac 0

* GROUND500
IBIAS2 vdd ibias2 10u
RBIAS2 vdd ibias2 20meg
RVCM2 vcmsrc vcm2 1k
RSP2 sin vinp2 1k
RSN2 sin vinn2 1k
XDUT2 vinp2 vinn2 outp2 outn2 vcm2 ibias2
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf2 vf2 cm_drv2 cm_load2 a1_2 a1_2 outp2 outn2 sf2 sf2 vdd 0 waidrive_loops
CBP2 outp2 lp2 10n
CBN2 outn2 ln2 10n
RLP2 lp2 0 250
RLN2 ln2 0 250
VPROBE2 cm_drv2 cm_load2 dc 0 ac 0
IPROBE2 0 cm_load2 dc 0 ac 0

* FLOAT2K7
IBIAS3 vdd ibias3 10u
RBIAS3 vdd ibias3 20meg
RVCM3 vcmsrc vcm3 1k
RSP3 sin vinp3 1k
RSN3 sin vinn3 1k
XDUT3 vinp3 vinn3 outp3 outn3 vcm3 ibias3
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf3 vf3 cm_drv3 cm_load3 a1_3 a1_3 outp3 outn3 sf3 sf3 vdd 0 waidrive_loops
CBP3 outp3 lp3 10n
CBN3 outn3 ln3 10n
RL3 lp3 ln3 2700
RLP3 lp3 0 1g
RLN3 ln3 0 1g
VPROBE3 cm_drv3 cm_load3 dc 0 ac 0
IPROBE3 0 cm_load3 dc 0 ac 0

* GROUND2K7
IBIAS4 vdd ibias4 10u
RBIAS4 vdd ibias4 20meg
RVCM4 vcmsrc vcm4 1k
RSP4 sin vinp4 1k
RSN4 sin vinn4 1k
XDUT4 vinp4 vinn4 outp4 outn4 vcm4 ibias4
+ dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0
+ dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim
+ vf4 vf4 cm_drv4 cm_load4 a1_4 a1_4 outp4 outn4 sf4 sf4 vdd 0 waidrive_loops
CBP4 outp4 lp4 10n
CBN4 outn4 ln4 10n
RLP4 lp4 0 1350
RLN4 ln4 0 1350
VPROBE4 cm_drv4 cm_load4 dc 0 ac 0
IPROBE4 0 cm_load4 dc 0 ac 0

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp1)=1.32 v(outn1)=1.32 v(outp2)=1.32 v(outn2)=1.32 v(outp3)=1.32 v(outn3)=1.32 v(outp4)=1.32 v(outn4)=1.32

.control
set num_threads=1
alter VPROBE1 acmag=1
alter VPROBE2 acmag=1
alter VPROBE3 acmag=1
alter VPROBE4 acmag=1
alter IPROBE1 acmag=0
alter IPROBE2 acmag=0
alter IPROBE3 acmag=0
alter IPROBE4 acmag=0
ac dec 10 100 1g
alter VPROBE1 acmag=0
alter VPROBE2 acmag=0
alter VPROBE3 acmag=0
alter VPROBE4 acmag=0
alter IPROBE1 acmag=1
alter IPROBE2 acmag=1
alter IPROBE3 acmag=1
alter IPROBE4 acmag=1
ac dec 10 100 1g
let v_vinj_float500 = ac1.v(cm_load1)
let i_vinj_float500 = ac1.i(VPROBE1)
let v_iinj_float500 = ac2.v(cm_load1)
let i_iinj_float500 = ac2.i(VPROBE1)
wrdata pm_cm_float500.txt v_vinj_float500 i_vinj_float500 v_iinj_float500 i_iinj_float500
let v_vinj_ground500 = ac1.v(cm_load2)
let i_vinj_ground500 = ac1.i(VPROBE2)
let v_iinj_ground500 = ac2.v(cm_load2)
let i_iinj_ground500 = ac2.i(VPROBE2)
wrdata pm_cm_ground500.txt v_vinj_ground500 i_vinj_ground500 v_iinj_ground500 i_iinj_ground500
let v_vinj_float2k7 = ac1.v(cm_load3)
let i_vinj_float2k7 = ac1.i(VPROBE3)
let v_iinj_float2k7 = ac2.v(cm_load3)
let i_iinj_float2k7 = ac2.i(VPROBE3)
wrdata pm_cm_float2k7.txt v_vinj_float2k7 i_vinj_float2k7 v_iinj_float2k7 i_iinj_float2k7
let v_vinj_ground2k7 = ac1.v(cm_load4)
let i_vinj_ground2k7 = ac1.i(VPROBE4)
let v_iinj_ground2k7 = ac2.v(cm_load4)
let i_iinj_ground2k7 = ac2.i(VPROBE4)
wrdata pm_cm_ground2k7.txt v_vinj_ground2k7 i_vinj_ground2k7 v_iinj_ground2k7 i_iinj_ground2k7
.endc
.end
