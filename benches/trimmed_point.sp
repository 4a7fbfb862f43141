waidrive trimmed point: operating point, output conductance and gm into each load at the trimmed code

.include benches/trimmed_circuit.inc

* TEST CURRENT
* ac only, for the output conductance at 1 Hz
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0 180

.control
set num_threads=1

* OPERATING POINT AT ZERO INPUT
* every node is written, as the initial guess of the sample's transients
op
write trimmed_point.raw
let vdiff_op = v(outp)-v(outn)
let vcm_op = (v(outp)+v(outn))/2
let vcm_ref = v(vcm)
print vdiff_op vcm_op vcm_ref
save v(outp) v(outn) v(lp) v(ln)

* OUTPUT CONDUCTANCE AT 1 HZ
alter VSP acmag = 0
alter VSN acmag = 0
alter ITP acmag = 1
alter ITN acmag = 1
ac lin 1 1 1
let gdc = real(1/(v(outp)-v(outn)))
print gdc

* OUTPUT AND LOAD VOLTAGE AT 80 KHZ, 1 V DIFFERENTIAL INPUT, FOR EACH LOAD
alter VSP acmag = 0.5
alter VSN acmag = 0.5
alter ITP acmag = 0
alter ITN acmag = 0
foreach load 500 2000 2700
  alter RL resistance = $load
  ac lin 1 80k 80k
  let output = v(outp)-v(outn)
  let across = v(lp)-v(ln)
  let output_real = real(output)
  let output_imag = imag(output)
  let load_real = real(across)
  let load_imag = imag(across)
  echo load $load
  print output_real output_imag load_real load_imag
end
.endc
.end
