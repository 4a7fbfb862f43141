waidrive startup: supply ramped from 0 V in 10 us with the 1 V p-p sine applied from the start

.include circuit/waidrive.spice
.include benches/code_zero.inc

* SUPPLY AND REFERENCES
* the reference current and vcm rise with the supply
VDD vdd 0 pwl(0 0 10u {vdd})
IBIAS vdd ibias pwl(0 0 10u 10u)
RBIAS vdd ibias 20meg
VCMREF vcmsrc 0 pwl(0 0 10u 1.32)
RVCM vcmsrc vcm 1k

* INPUT
VSP sp 0 sin(1.2 0.25 80k 0 0 0)
VSN sn 0 sin(1.2 -0.25 80k 0 0 0)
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

.control
set num_threads=1
tran 25n 200u 0 25n uic
let iload = (v(lp)-v(ln))/2k
meas tran imax max iload from=150u to=200u
meas tran imin min iload from=150u to=200u
let iout_pp_ma = (imax-imin)*1e3
print iout_pp_ma
.endc
.end
