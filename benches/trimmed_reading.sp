waidrive trimmed reading: differential output across 10 kOhm at the trimmed code, as the trim bench reads it

.include benches/trimmed_circuit.inc

* TEST LOAD
* the 10 kOhm of the trim bench. Its operating point converges where the open one can fail, and
* runs/trimmed.py gives its node voltages to the operating-point deck as .nodeset.
RTEST outp outn 10k

.control
set num_threads=1
op
write trimmed_reading.raw
let trim_reading = v(outp)-v(outn)
print trim_reading
.endc
.end
