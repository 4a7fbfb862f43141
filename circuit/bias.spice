.subckt bias ibias vbn vbp vcg vcn vcp vbuf vdac vbs vdd vss

* REFERENCE
XMREF ibias ibias vss vss sg13_hv_nmos w=4u l=3u    ; vbn unit at 10 uA
XRF ibias vbn vss rppd w=1u l=7u    ; about 2 kOhm, filters the reference with the gates of vbn

* NMOS MIRROR LEGS
* one vbn unit each, 10 uA into every diode below
XMNP vbp vbn vss vss sg13_hv_nmos w=4u l=3u
XMNB vbuf vbn vss vss sg13_hv_nmos w=4u l=3u

* VBP AND VBUF
* five vbp units in parallel carry the 10 uA leg, so one unit gives 2 uA
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMP2 vbp vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMP3 vbp vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMP4 vbp vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMP5 vbp vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMB1 vbuf vbuf vdd vdd sg13_hv_pmos w=3u l=3.5u
XMB2 vbuf vbuf vdd vdd sg13_hv_pmos w=3u l=3.5u
XMB3 vbuf vbuf vdd vdd sg13_hv_pmos w=3u l=3.5u
XMB4 vbuf vbuf vdd vdd sg13_hv_pmos w=3u l=3.5u
XMB5 vbuf vbuf vdd vdd sg13_hv_pmos w=3u l=3.5u

* PMOS MIRROR LEGS
* five vbp units each, 10 uA out of vdd into the diodes below
XMPD1 vdac vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPD2 vdac vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPD3 vdac vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPD4 vdac vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPD5 vdac vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPG1 vcg vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPG2 vcg vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPG3 vcg vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPG4 vcg vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPG5 vcg vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPN1 vcn vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPN2 vcn vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPN3 vcn vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPN4 vcn vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMPN5 vcn vbp vdd vdd sg13_hv_pmos w=3u l=3.5u

* VCP LEG
XMNC vcp vbn vss vss sg13_hv_nmos w=4u l=3u    ; 10 uA out of the vcp diode

* VDAC
XMDAC vdac vdac vss vss sg13_hv_nmos w=4u l=3u    ; vbn unit, kept apart from the signal path

* VBS
* one vbp unit, 2 uA, into two servo units in parallel
XMPS vbs vbp vdd vdd sg13_hv_pmos w=3u l=3.5u
XMSD1 vbs vbs vss vss sg13_hv_nmos w=2u l=8u    ; vbs unit, 1 uA
XMSD2 vbs vbs vss vss sg13_hv_nmos w=2u l=8u

* VCG
* one M15 copy at its current density on one vbn unit, so y sits at the diode voltage
* of M17 and the sinks see the Vds of their reference
XMG1 vcg vcg g1 vss sg13_hv_nmos w=25u l=1u
XMG2 g1 g1 vss vss sg13_hv_nmos w=4u l=3u

* VCN
* a narrow diode gives Vgs of M13 plus 0.25 V, the Vds of M11
XMCN vcn vcn vss vss sg13_hv_nmos w=0.8u l=1u

* VCP
* a narrow diode gives Vsg of M3 plus about 0.35 V, the Vsd of M5
XMCP vcp vcp vdd vdd sg13_hv_pmos w=1.8u l=1u

.ends bias
