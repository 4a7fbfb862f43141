stress test case: a two-level macro with a device of each kind and a resistor

.include stress_cells.spice

VDD vdd 0 dc 3.6 pwl(0 0 10u 3.6)
VIN in 0 1.2

* DUT
XTOP in out
+ vdd 0 macro    ; continuation after a comment line
RLOAD out 0 10k

.control
op
.endc
.end
