.subckt dc_servo bp bn xp xn trim vbs vdd vss

* LOW-PASS, P SIDE
XRFP1 bp fp1 vss rhigh w=0.5u l=210u b=0    ; 680 kOhm a segment, 9.5 MOhm in all
XRFP2 fp1 fp2 vss rhigh w=0.5u l=210u b=0
XRFP3 fp2 fp3 vss rhigh w=0.5u l=210u b=0
XRFP4 fp3 fp4 vss rhigh w=0.5u l=210u b=0
XRFP5 fp4 fp5 vss rhigh w=0.5u l=210u b=0
XRFP6 fp5 fp6 vss rhigh w=0.5u l=210u b=0
XRFP7 fp6 fp7 vss rhigh w=0.5u l=210u b=0
XRFP8 fp7 fp8 vss rhigh w=0.5u l=210u b=0
XRFP9 fp8 fp9 vss rhigh w=0.5u l=210u b=0
XRFP10 fp9 fp10 vss rhigh w=0.5u l=210u b=0
XRFP11 fp10 fp11 vss rhigh w=0.5u l=210u b=0
XRFP12 fp11 fp12 vss rhigh w=0.5u l=210u b=0
XRFP13 fp12 fp13 vss rhigh w=0.5u l=210u b=0
XRFP14 fp13 fp vss rhigh w=0.5u l=210u b=0
* The resistors' own capacitance to the substrate adds lag above the pole and makes the real part
* of the servo admittance at 80 kHz negative, so the capacitor is large against it. The pole sits as
* low as the margin on the blocking capacitors allows, which damps the open-output response.
XCFP fp vss cap_cmim w=100u l=100u    ; 15 pF, pole near 1.1 kHz

* LOW-PASS, N SIDE
XRFN1 bn fn1 vss rhigh w=0.5u l=210u b=0
XRFN2 fn1 fn2 vss rhigh w=0.5u l=210u b=0
XRFN3 fn2 fn3 vss rhigh w=0.5u l=210u b=0
XRFN4 fn3 fn4 vss rhigh w=0.5u l=210u b=0
XRFN5 fn4 fn5 vss rhigh w=0.5u l=210u b=0
XRFN6 fn5 fn6 vss rhigh w=0.5u l=210u b=0
XRFN7 fn6 fn7 vss rhigh w=0.5u l=210u b=0
XRFN8 fn7 fn8 vss rhigh w=0.5u l=210u b=0
XRFN9 fn8 fn9 vss rhigh w=0.5u l=210u b=0
XRFN10 fn9 fn10 vss rhigh w=0.5u l=210u b=0
XRFN11 fn10 fn11 vss rhigh w=0.5u l=210u b=0
XRFN12 fn11 fn12 vss rhigh w=0.5u l=210u b=0
XRFN13 fn12 fn13 vss rhigh w=0.5u l=210u b=0
XRFN14 fn13 fn vss rhigh w=0.5u l=210u b=0
XCFN fn vss cap_cmim w=100u l=100u

* TRIM BYPASS
* The n-well sits on vdd, so neither junction is ever forward biased by the signal on bp. The body
* effect puts Vth at 1.31 V against 1.32 V of Vsg at the cold corners, so the switch is wide:
* 10 to 12 kOhm there, and the filter settles well inside a trim reading with 15 pF.
XBYPASSP fp trim_off bp vdd sg13_hv_pmos w=32u l=0.5u ng=4
XBYPASSN fn trim_off bn vdd sg13_hv_pmos w=32u l=0.5u ng=4

* PAIR
* The p side takes its current from xn and the n side from xp, so that a higher outp raises the
* outn current. Degeneration in rhigh lets G_dc track Rdm over the resistor corners.
XPAIRP xn fp sp vss sg13_hv_nmos w=10u l=2u    ; weak inversion at 0.5 uA
XPAIRN xp fn sn vss sg13_hv_nmos w=10u l=2u
XDEGP sp tail vss rhigh w=0.5u l=49u b=0    ; 145 kOhm, about 200 kOhm in effect, as the sources move against the substrate
XDEGN sn tail vss rhigh w=0.5u l=49u b=0
XTAIL tail vbs vss vss sg13_hv_nmos w=2u l=8u    ; vbs unit, 1 uA, range +/- 5.5 uA at the outputs

* LOGIC RAIL
Xrail_sink vsw vbs vss vss sg13_hv_nmos w=2u l=8u
Xrail_diode vsw vsw vdd vdd sg13_hv_pmos w=4u l=4u

* TRIM INPUT
* the code pins' input: a pass device gated by vsw, then a skewed inverter with a weak keeper
Xpass_trim trim vsw trim_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_trim trim_off trim_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_trim trim_off trim_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_trim trim_on trim_off vsw vsw sg13_hv_pmos w=0.3u l=2u

.ends dc_servo
