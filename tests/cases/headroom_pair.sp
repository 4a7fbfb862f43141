headroom test case: an NMOS and a PMOS driven from the linear region into saturation

.lib MODELS/cornerMOShv.lib mos_tt
.temp 27

.subckt pair dn gn dp gp vdd
XMN dn gn 0 0 sg13_hv_nmos w=10u l=1u
XMP dp gp vdd vdd sg13_hv_pmos w=10u l=1u
.ends pair

VDD vdd 0 3.3
VGN gn 0 1.2
VGP gp 0 2.1
VDN dn 0 pwl(0 0.05 10u 2)
VDP dp 0 pwl(0 3.25 10u 1.3)
XPAIR dn gn dp gp vdd pair

.control
set num_threads=1
set filetype=binary
save vdd dn dp
save @n.xpair.xmn.nsg13_hv_nmos[vdss] @n.xpair.xmp.nsg13_hv_pmos[vdss]
save @n.xpair.xmn.nsg13_hv_nmos[vsat] @n.xpair.xmp.nsg13_hv_pmos[vsat]
tran 100n 10u
write pair.raw
.endc
.end
