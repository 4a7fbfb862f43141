* The cells of bench thd
* waidrive_core
* to be compared with the core extracted by Magic
.subckt waidrive_core inp inn outp outn vdd vss
XM0 outp inp vss vss sg13_hv_nmos w=4u l=1u
.ends waidrive_core
* bias
.subckt bias ibias vbn vdd vss
XMREF ibias ibias vss vss sg13_hv_nmos w=4u l=3u
.ends bias
