waidrive trimmed load: the macro at its trimmed code, 80 kHz into rload through 10 nF

.include benches/trimmed_circuit.inc

* STEADY-STATE START
* runs/trimmed.py starts the drive where the differential output crosses its mean, and holds the
* outputs there and the load at its voltage of that moment. The blocking capacitors then carry
* the operating point, the settled shift of the rectified current and their share of the signal.
* A start at the peak of the output would leave the servo's low-pass, which the operating point
* sets from the outputs, a whole peak away from the mean, and the servo at its limit for the run.
* runs/trimmed.py also gives every node of the sample's operating point as .nodeset, without which
* this operating point fails at some trimmed codes.
.ic v(outp)={vop} v(outn)={von} v(lp)={vlp} v(ln)={vln}

.control
set num_threads=1
save v(outp) v(outn) v(lp) v(ln)

* TWO PERIODS TO SETTLE, FOUR MEASURED
tran 25n 75u 0 25n
wrdata trimmed_load.txt v(outp) v(outn) v(lp) v(ln)
.endc
.end
