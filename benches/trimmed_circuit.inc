* TRIMMED MACRO ON ITS LOAD
* one copy only, so that its mismatch is drawn exactly as in the trim bench, with the code bits,
* rload, amp and phase set by runs/trimmed.py

* SOLVER
* As in the trim bench, the idle half of each DAC's sign steering leaves nodes that only leakage
* holds, so every node has 1 TOhm to ground. runs/trimmed.py chooses the solver and starts each
* operating point from the one before it, see there.
.option rshunt=1e12

.include circuit/waidrive.spice
.include benches/supply.inc
.include benches/trimmed_code.inc

* INPUT
* drive about 1.2 V through 1 kOhm a side, amp a side, starting at phase (degrees)
VSP sp 0 dc 1.2 ac 0.5 sin(1.2 {amp} 80k 0 0 {phase})
VSN sn 0 dc 1.2 ac 0.5 180 sin(1.2 {-amp} 80k 0 0 {phase})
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
RLP lp 0 1g    ; electrode leakage, gives the load a dc path
RLN ln 0 1g

* OPERATING-POINT GUESS
* the outputs start at vcm, so that the solver does not settle on the unstable state with the
* common-mode loop at its end
.nodeset v(outp)=1.32 v(outn)=1.32
