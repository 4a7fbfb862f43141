.subckt trim_dac out sign c3 c2 c1 c0 f4 f3 f2 f1 f0 vdac vdd vss

* SWITCH RAIL AND BIAS MIRROR
* vsw is the gate line of the bias mirror as well as the logic supply. It sits one
* PMOS Vsg under vdd, 2.07 V at ss 0 C 3.0 V and 2.85 V at ff 85 C 3.6 V, so that no
* gate sees more than 3.3 V.
Xrail_sink vsw vdac vss vss sg13_hv_nmos w=4u l=48u            ; 0.625 uA, a sixteenth of the vdac unit
Xrail_diode vsw vsw vdd vdd sg13_hv_pmos w=4u l=4u             ; gm/ID 8, Vsg 0.82 V at ff 0 C
Xbias_coarse1 coarse_gate vsw vdd vdd sg13_hv_pmos w=4u l=4u   ; two units feed the 1.25 uA coarse diode
Xbias_coarse2 coarse_gate vsw vdd vdd sg13_hv_pmos w=4u l=4u
Xbias_fine1 fine_gate vsw vdd vdd sg13_hv_pmos w=4u l=4u       ; two units feed the 25 fine diodes
Xbias_fine2 fine_gate vsw vdd vdd sg13_hv_pmos w=4u l=4u
Xbias_cascode vcas vsw vdd vdd sg13_hv_pmos w=4u l=4u

* CASCODE GATE
Xcas_diode vcas vcas cas_foot vss sg13_hv_nmos w=3u l=2u      ; 0.64 uA, half the density of the output cascode at full scale
Xcas_resistor cas_foot vss vss rhigh w=0.5u l=140u b=0        ; 450 kOhm, sum at 0.25 V at full scale
* The cascode gates see drain swing through Cgd, and a resistive gate line turns that
* into negative output conductance at 500 kHz. The capacitor holds vcas instead.
Xcas_hold vcas vss cap_cmim w=36u l=36u                         ; 2 pF, 160 kOhm at 500 kHz

* COARSE UNITS
Xcoarse_diode coarse_gate coarse_gate vss vss sg13_hv_nmos w=24u l=6u  ; 1.25 uA at gm/ID 16, saturated from 0.2 V, 144 um2 for matching
Xcoarse0_1 coarse0 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse1_1 coarse1 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse1_2 coarse1 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse2_1 coarse2 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse2_2 coarse2 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse2_3 coarse2 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse2_4 coarse2 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_1 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_2 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_3 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_4 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_5 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_6 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_7 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u
Xcoarse3_8 coarse3 coarse_gate vss vss sg13_hv_nmos w=24u l=6u

* FINE UNITS
Xfine_diode1 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u  ; 50 nA at gm/ID 17, saturated from 0.2 V, 16 um2
Xfine_diode2 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode3 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode4 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode5 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode6 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode7 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode8 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode9 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode10 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode11 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode12 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode13 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode14 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode15 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode16 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode17 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode18 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode19 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode20 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode21 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode22 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode23 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode24 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine_diode25 fine_gate fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine0_1 fine0 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine1_1 fine1 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine1_2 fine1 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine2_1 fine2 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine2_2 fine2 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine2_3 fine2 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine2_4 fine2 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_1 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_2 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_3 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_4 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_5 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_6 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_7 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine3_8 fine3 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_1 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_2 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_3 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_4 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_5 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_6 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_7 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_8 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_9 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_10 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_11 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_12 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_13 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_14 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_15 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u
Xfine4_16 fine4 fine_gate vss vss sg13_hv_nmos w=2u l=8u

* BIT SWITCHES
* Coarse switch widths follow the bit weight, so every coarse unit sees the same drop.
Xswitch_c0 coarse0 c0_on sum vss sg13_hv_nmos w=1u l=0.6u
Xswitch_c1 coarse1 c1_on sum vss sg13_hv_nmos w=2u l=0.6u
Xswitch_c2 coarse2 c2_on sum vss sg13_hv_nmos w=4u l=0.6u
Xswitch_c3 coarse3 c3_on sum vss sg13_hv_nmos w=8u l=0.6u
Xswitch_f0 fine0 f0_on sum vss sg13_hv_nmos w=0.5u l=0.6u  ; small for leakage at 85 C
Xswitch_f1 fine1 f1_on sum vss sg13_hv_nmos w=0.5u l=0.6u
Xswitch_f2 fine2 f2_on sum vss sg13_hv_nmos w=0.5u l=0.6u
Xswitch_f3 fine3 f3_on sum vss sg13_hv_nmos w=0.5u l=0.6u
Xswitch_f4 fine4 f4_on sum vss sg13_hv_nmos w=0.5u l=0.6u

* STEERING CASCODES
Xsink out gate_sink sum vss sg13_hv_nmos w=48u l=2u             ; 20.3 uA at gm/ID 12, gain for 50 MOhm, 0.16 V Vdsat
Xsteer guard gate_source sum vss sg13_hv_nmos w=48u l=2u
* In the sink sense the idle source mirror floats its input up to vdd while Xsteer holds 0 V on
* its gate, which put 3.55 V from gate to drain at ff_cold. The guard keeps that drain one Vgs
* under vsw, 2.3 V there, and leaves the unit currents as they were.
Xsteer_guard mirror_cascode vsw guard vss sg13_hv_nmos w=48u l=0.6u   ; width of Xsteer, guard at 1.1 V at full scale, ss_cold
Xsink_on vcas sign_off gate_sink vss sg13_hv_nmos w=2u l=0.6u
Xsink_off gate_sink sign_on vss vss sg13_hv_nmos w=0.5u l=0.6u
Xsource_on vcas sign_on gate_source vss sg13_hv_nmos w=2u l=0.6u
Xsource_off gate_source sign_off vss vss sg13_hv_nmos w=0.5u l=0.6u

* SOURCE MIRROR
* The resistor biases the cascodes from the mirror current itself. The mirror devices
* are denser than their cascodes, so their Vsd stays positive at low codes (52 mV at 50 nA,
* 0.40 V at full scale). Both halves see the same Vsd, so the copy stays exact.
Xmirror_in mirror_in mirror_gate vdd vdd sg13_hv_pmos w=14u l=2u        ; gm/ID 4 at 20.3 uA, Vsg above the cascode's
Xmirror_in_cascode mirror_gate mirror_cascode mirror_in vdd sg13_hv_pmos w=30u l=1u  ; gm/ID 8, 0.19 V Vdsat for out up to 2.2 V at 3.0 V
Xmirror_resistor mirror_gate mirror_cascode vss rppd w=0.5u l=30u b=0   ; 16 kOhm, 0.33 V at full scale
Xmirror_out mirror_out mirror_gate vdd vdd sg13_hv_pmos w=14u l=2u
Xmirror_out_cascode out mirror_cascode mirror_out vdd sg13_hv_pmos w=30u l=1u

* CODE INPUTS
* Each pin passes an NMOS gated by vsw, which leaves a weak high near vsw - 1 V. A skewed
* inverter and a weak PMOS keeper restore it to vsw.
Xpass_sign sign vsw sign_on vss sg13_hv_nmos w=1u l=0.6u       ; L for 3.6 V on the pin
Xinvert_n_sign sign_off sign_on vss vss sg13_hv_nmos w=1u l=0.6u  ; trip point below the weak high
Xinvert_p_sign sign_off sign_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_sign sign_on sign_off vsw vsw sg13_hv_pmos w=0.3u l=2u        ; weak, so the pass device wins a falling edge

Xpass_c3 c3 vsw c3_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_c3 c3_off c3_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_c3 c3_off c3_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_c3 c3_on c3_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_c2 c2 vsw c2_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_c2 c2_off c2_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_c2 c2_off c2_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_c2 c2_on c2_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_c1 c1 vsw c1_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_c1 c1_off c1_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_c1 c1_off c1_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_c1 c1_on c1_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_c0 c0 vsw c0_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_c0 c0_off c0_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_c0 c0_off c0_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_c0 c0_on c0_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_f4 f4 vsw f4_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_f4 f4_off f4_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_f4 f4_off f4_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_f4 f4_on f4_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_f3 f3 vsw f3_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_f3 f3_off f3_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_f3 f3_off f3_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_f3 f3_on f3_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_f2 f2 vsw f2_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_f2 f2_off f2_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_f2 f2_off f2_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_f2 f2_on f2_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_f1 f1 vsw f1_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_f1 f1_off f1_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_f1 f1_off f1_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_f1 f1_on f1_off vsw vsw sg13_hv_pmos w=0.3u l=2u

Xpass_f0 f0 vsw f0_on vss sg13_hv_nmos w=1u l=0.6u
Xinvert_n_f0 f0_off f0_on vss vss sg13_hv_nmos w=1u l=0.6u
Xinvert_p_f0 f0_off f0_on vsw vsw sg13_hv_pmos w=0.5u l=0.5u
Xkeep_f0 f0_on f0_off vsw vsw sg13_hv_pmos w=0.3u l=2u

.ends trim_dac
