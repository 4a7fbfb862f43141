Design review
=============

The plan was reviewed twice before and during the first cut, by reading and hand calculation, and
the first cut once more from its own loop-gain runs. The dc servo was reviewed the same way
before it was built. The tables keep each finding that held, its
failing case, how severe it is, what the design now does, and the test or run that covers it. A
run named "not yet run" stands in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A lag-lead common-mode amplifier crossing at 1 to 5 MHz floating loses its margin when the
       load centre is grounded (crossing 8 to 54 kHz with 8 to 42 degrees on 500 Ohm).
     - blocker
     - One integrator at the output nodes. cm_amp drives a diode whose mirror is the common-mode
       part of the sinks, and the fixed part of the sinks comes from a replica of K times I0,
       taken from copies of M5 and M6 in out_stage.
     - ``pm_cm`` prints each of the four loads (500 Ohm and 2.7 kOhm, floating and centre-grounded)
       and the worst as ``pm_deg``, at every corner.
   * - R2
     - Behind the blocking capacitors the dc differential resistance is unbounded, so 50 nA of
       residual gives 0.1 V a side and the outputs leave the window at ss_cold.
     - major
     - Rdm, 1 MOhm of rhigh across the outputs in out_stage.
     - ``servo`` prints ``zout_1hz_kohm`` and ``servo_gdc_us`` (in ``zout`` until the benches were
       split to shorten CI). ``make
       mismatch`` records THD, gm_load and the output levels a side on the 16 trimmed samples at
       ss_hot and ss_cold (``doc/mismatch.md``).
   * - R3
     - A sine started at zero phase leaves 0.2 V on the blocking capacitors for the whole run.
     - major
     - Every transient starts at steady state. The outputs and load nodes are preset by ``.ic``
       to the start of a cosine, from the operating point and the Gm of an ``.ac`` at 80 kHz.
     - ``function``, ``thd`` and ``gm_load`` print ``dc_shift_mv``, held under 10 mV by the
       project rows ``dc_shift``, ``dc_shift_thd`` and ``dc_shift_gm_load``.
   * - R4
     - The trim accepts offsets it cannot null (a saturated search, a stuck bit, a NaN reading)
       and reports success.
     - major
     - The procedure fails and writes no code on a missing or non-finite reading, a code-0
       reading beyond 0.25 V, a search that saturates without a change of sign, a kept reading
       above 1 mV, and a DAC gain outside 0.7 to 1.4 of nominal.
     - ``tests/test_trim.py``
   * - R5
     - Code pins at vdd put 3.6 V on gates at ff_cold.
     - major
     - trim_dac takes its code inputs through NMOS pass devices gated from an internal rail vsw
       and runs its switch logic on vsw. A guard device holds the drain of the idle steering
       device one Vgs under vsw, which the first stress run showed at 3.55 V from its gate.
     - ``make stress`` records the largest Vgs, Vgd and Vds of every device at ff_cold on the
       operating point and the start-up ramp in ``doc/stress.md``, and fails above the maxima.
   * - R6
     - Output headroom was budgeted at 0 C only, and the sinks leave saturation at ss_hot.
     - major
     - Headroom at both slow corners. M11 runs in weak inversion at 0.25 V with a large area on
       the source of M13.
     - ``gm_load`` at ss_hot and ss_cold in CI. ``make headroom`` records the least vds - vdsat
       of M7 to M14 and the common-mode sink units over the last period at both slow corners in
       ``doc/headroom.md``.
   * - R7
     - The common-mode loop was budgeted on one capacitance, and crosses near the sense pole on
       the smallest one.
     - major
     - cm_amp is shaped by a slow pair behind a low-pass and a small fast pair, and the mirror
       gives 8 times its output a side. The loop crosses near 1.1 MHz at tt with the floating loads,
       well below 8 MHz.
     - ``pm_cm`` at every corner, five since the fast-hot corner was added, and ``make
       crossings`` at the three crossings of the corners (``doc/crossings.md``). On the
       extracted core in CI (commit 7fd61ec): 53.8 degrees at ss_cold to 63.2 at ff_hot, and
       pm_floor at least 53.8.
   * - R8
     - The offset budget left out the per-instance length and width spread and M19, M20.
     - minor
     - M5 to M8 as separate 1.2 um units, M1 at 1 um, M11 at 3 um, M17 to M20 as separate units.
     - Spread of ``offset_ua`` over the trim samples. The model's population is not yet built.
   * - R9
     - CI was budgeted at twice its aim.
     - major
     - Short transients made possible by the steady-state start.
     - The CPU time of each bench is recorded in the README.
   * - R10
     - The trim sign rule and the reading accuracy were unwritten.
     - minor
     - The code takes the sign opposite to the code-0 reading, and the trim bench runs at
       reltol 1e-6.
     - ``tests/test_trim.py`` with offsets of both signs.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A common-mode loop limited to 33 uS a side by its crossover leaves 94 mV of common-mode
       error for one sigma of sink mismatch, and a one-sided diode load saturates near 2 uA.
     - major
     - The fixed sink is 664 uA, below K times I0, and the common-mode part is 40 uA a side with a
       range of 0 to 80 uA. The fixed part is taken from quarter-size copies of M5 and M6, so the
       bias units add no common-mode error. cm_amp has a fast pair and a slow pair behind an rhigh
       and cap_cmim low-pass, both into the diode with a matched dump. By scaling from the first
       cut's measurement this is about 500 uS a side at dc and about 26 uS above 1 MHz.
     - The project row ``trim_cm`` holds the common-mode error at code 0 under 50 mV on every
       trim sample at every corner.
   * - S2
     - A part trimmed at 27 C drifts at 85 C, because gm falls at constant DAC current. Some
       0.35 uA is left, 0.14 V a side behind the blocking capacitors.
     - major
     - The dc servo beside Rdm, reviewed as V1 to V5 below.
     - The project row ``drift`` on the 16 trim samples at tt, and ``make drift``, THD and gm_load
       at 0 C and 85 C at 3.0 V with the codes found at 27 C (``doc/drift.md``).
   * - S3
     - The assembled core is never checked by DRC or LVS, so a short between blocks passes.
     - major
     - ``waidrive_core`` joins out_stage, both cm_buffers, cm_amp and cm_sense with the loop ends
       as ports. It is drawn by ``layout/core.py``, and every bench simulates its extraction.
     - ``signoff run signoff/core.toml`` in CI: DRC and LVS of the drawn core, its extraction and
       its own output-impedance row, with two planted faults that LVS must catch (an M7 unit
       strapped to the outn side, and Rdm in parallel in the schematic).
   * - S4
     - Rectified signal current shifts the outputs with a 4 ms time constant, which a 75 us run
       never shows.
     - major
     - The recorded runs preset the blocking capacitors to the settled shift, the mean load
       current over a period divided by the dc differential conductance, and repeat until the
       shift moves less than 1 mV. The servo shortens the time constant to 5 nF over G_dc, 0.2 to
       0.35 ms.
     - ``make mismatch`` and ``make drift``, whose tables give the runs that each load needed.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The common-mode loop comes within 21 to 27 degrees of -180 between 300 and 400 kHz while
       its gain is still 15 to 21 dB. With open outputs on 10 pF and full drive, the outputs
       stayed in a 2.6 V p-p common-mode oscillation near 250 kHz after the input stopped.
     - major
     - vcn is held by 10 pF in out_stage, which removes the extra lag that Cgd of M13 put into
       the common-mode output impedance. cm_amp has a fast pair and two lag sections a decade
       apart with a gm ratio of 12 in all.
     - ``pm_cm`` prints ``pm_floor_deg``, the least distance from -180 degrees wherever the loop
       gain exceeds one, held at 45 degrees or more by the project row ``pm_floor``. The
       ``recovery`` bench drives open outputs on 10 pF at full scale for 100 us and must be back
       within 10 mV in 50 us, with under 10 mV p-p at the end. ``make crossings`` runs pm_cm at
       the three crossings.
   * - R12
     - Found later: lifted electrodes, full-scale drive and ff at 3.6 V put over 3.3 V gate to
       drain on each DAC's source-mirror output cascode.
     - minor
     - None; the specification sets no device-voltage limit.
     - None: ``make stress`` has no overload case.

Review of the dc servo
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - On 10 kOhm the servo settles with its filter, 33 to 145 us, so a trim reading of 8 us creeps
       by 60 to 400 uV against the 20 uV settle check, and every sample stops at its first coarse
       code.
     - blocker
     - The trim pin closes PMOS switches across the filter resistors during the search. The
       filter carries no dc current, so the dc state is the same with the pin low. The kept code
       is read once more with the pin low for the residual, and the untrimmed offset is the
       code-0 reading over the measured coarse step, in DAC units, because the servo takes the
       same share of both.
     - ``trim_residual``, ``trim_range`` and ``trim_cm`` on 16 samples at every corner, with the
       residual read with the pin low. ``tests/test_trim.py`` checks the offset in DAC units with
       servo shares of 0.77 and 0.87 and that the residual is the pin-low reading. The noise
       bench prints ``filter_drop_uv``, the drop that leakage leaves across each filter resistor
       with the pin low.
   * - V2
     - With an electrode off, the servo loop has a gain of 80 and 13 to 35 degrees of margin
       with 10 pF of cable.
     - major
     - Rdm stays beside the servo, which holds the open-output loop gain near 16. One pole near
       1.4 kHz serves both the blocking capacitors and the open outputs, so no lag-lead was
       needed.
     - ``pm_servo`` at every corner with 500 Ohm and 2.7 kOhm behind 10 nF and with open outputs
       on 10 pF, and the project rows ``pm_servo`` (45 degrees), ``pm_servo_500`` and
       ``pm_servo_2k7`` (60 degrees). It also prints the loop gain on the 10 kOhm trim load with
       the pin high.
   * - V3
     - At the low end of the servo's conductance the outputs still leave the window at ss_hot
       (1.2 uA of drift and rectified current over 10 uS).
     - major
     - G_dc of 15 to 30 uS at every corner. The degeneration is rhigh, like Rdm, so G_dc tracks
       the resistor corners.
     - The project row ``drift`` on the 16 trim samples at tt (trim at 27 C, outputs open, pin
       low, 0 C and 85 C at 3.0 V), and ``make drift``, THD and gm_load at 0 C and 85 C with the
       codes found at 27 C.
   * - V4
     - A servo of the wrong sign passes every row, since its runaway grows over 0.3 to 0.6 ms.
     - major
     - The signed dc conductance, Re(1/Z) at 1 Hz, is a figure of the servo bench (of zout before
       the benches were split to shorten CI).
     - The project row ``servo_gdc`` (15 to 30 uS) at every corner, and the planted fault
       ``tests/faults/servo_uncrossed.patch``, which must fail it.
   * - V5
     - The servo's targets at 80 kHz and 500 kHz contradicted each other and measured a magnitude
       that is almost all imaginary.
     - minor
     - The target is the real part of the servo's own admittance at 80 kHz.
     - The servo bench prints ``servo_re80_us`` against a copy whose servo is held at ac, and the
       project row ``servo_re80`` holds it at 0.1 uS. ``gm_load`` and ``zout`` at every corner.

Review of the drawn core
------------------------

Read from the drawn core's CI run and from runs outside CI on its Magic extraction, in the
production trim fixture (input shorted through 1 kOhm a side, 10 kOhm across the outputs, codes
0, trim pin high through 1 kOhm). One reader with no part in the design then weighed the ways to
mend P1 by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the pin high the bypass hung each 15 pF filter capacitor on bp or bn through 10 to
       15 kOhm, inside the common-mode loop. The loop's phase floor fell to 42.2 degrees at
       ff_hot, and after a 10 us power-up the outputs held a common-mode oscillation of 2.5 to
       3.0 V p-p near 280 kHz at ff_cold, ff_hot, ff 3.6 V 85 C and ss 3.0 V 0 C with low
       passives. A follower with a 10 uA tail cannot drive 15 pF through the switch at that
       swing, so it slews.
     - blocker
     - The servo senses outp and outn through two followers of its own (5-transistor OTAs with
       one 2 uA vbuf unit of tail and 0.5 pF), and the filter and its bypass sit behind them, so
       A1 and A2 see only the follower gates in either state of the pin. Holding the capacitors
       at vcm while the pin is high steps the servo when they reconnect, a resistor in series
       with the bypass holds only between 150 and 190 kOhm, and stronger A1 and A2 run out of
       headroom, so none of these was taken.
     - ``pm_cm_trim`` (first a fifth copy in ``pm_cm``) is the trim fixture with the pin high,
       held by the project rows ``pm_cm_trim`` and ``pm_floor_trim`` (45 degrees), and ``pm_buffer`` a copy of A1
       there (``pm_buffer_trim``). ``pm_follower`` measures the new followers' own loop in use
       and with the pin high (``pm_follower``). ``powerup`` powers the trim fixture up with the
       pin high after a 10 us ramp (``powerup_cm``, ``powerup_pp``). The planted fault
       ``tests/faults/servo_filter_on_followers.patch`` hangs the filter on bp and bn again and
       must fail ``pm_floor_trim``.
   * - P2
     - No bench looked at the trim mode at large signal. The trim readings start from an
       operating point, which converges to the equilibrium at code 0 while a power-up can
       oscillate.
     - major
     - Benches for the mode that production runs first, and recorded power-ups in both states
       of the pin.
     - The rows of P1, and ``make trimmode`` (``doc/trimmode.md``): power-up after 2 us, 10 us
       and 1 ms ramps, pin high and low, with 10 kOhm and with open outputs on 10 pF, at the five
       corners and the crossings, and the fall of the pin at a trimmed code.
   * - P3
     - The recorded runs stopped short of the extracted circuit, and 6 of 16 ss_cold samples in
       ``make mismatch`` and 3 of 16 in ``make drift`` gave no figures, because their operating
       point converged only through ngspice's transient fallback. That state is not stable.
     - major
     - Every recorded run on the extracted core, and the failing points started from a
       transient.
     - ``make mismatch``, ``make drift``, ``make crossings``, ``make stress`` and ``make
       headroom``, each table naming its commit.
   * - P4
     - A 2 us supply ramp at ss_cold stopped ngspice at 1.59 us (timestep too small at node
       dacp_sign, the input stage of a code pin).
     - minor
     - Not reproduced, so its cause was not found and the input stage is unchanged. Our power-up
       deck on the circuit of the finding (commit 9a7b391) ran the 2 us ramp at ss_cold with the
       pin high to its end (13.5 mV p-p of common mode 100 to 150 us after the ramp, the slow
       start mended since). With reltol 1e-5 and 10 ns steps the same deck had not finished after
       30 minutes, run at low priority. On the present circuit every 2 us power-up of
       ``make trimmode`` finished, at the five corners and the four crossings, pin high and low.
     - The 2 us power-ups of ``make trimmode`` at every corner and crossing.

Review of the trim mode with the servo's own followers
-------------------------------------------------------

One reader with no part in the change got the specification, the plan's section on the dc
servo and the changed netlists, and hunted faults by reading and hand calculation. Nothing was
simulated in the review. Its three findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The bypass PMOS had its gate at vss and its n-well at vdd, with a Vsg of 1.32 V against a
       threshold of about 1.31 V at the cold corners. At 3.6 V the body bias raises the threshold
       by 0.14 to 0.16 V, so at ss 3.6 V 0 C the bypass is hundreds of kOhm and the first coarse
       step of the search cannot settle in 8 us. A trim run there confirmed it: both samples
       stopped at code +200, 524 uV over the last microsecond. The fault was inherited from the
       bypass on A1 and A2.
     - major
     - An NMOS gated by the trim signal on vsw sits in parallel with the PMOS, and conducts where
       the PMOS fails, because vsw rises with the supply. Neither gate sees more than vsw. The
       pair measures 0.36 to 9.6 kOhm from 3.0 to 3.6 V at ss_cold, ss_hot, tt and ff_hot. A
       PMOS n-well on vsw, tried first, let the bypass conduct in overload and was dropped (see
       the design failures).
     - The crossing ss_cold_3v6 (ss, 3.6 V, 0 C) in ``make crossings``, whose trim bench runs
       there, and the trim rows at every corner in CI.
   * - T2
     - Every bench that instantiates waidrive_loops or dc_servo stops on the new port lists, and
       an open sfp_inn leaves the follower without feedback.
     - major
     - The benches were moved to the new ports with the change, sfp_inn joined to sfp in every
       bench but the follower's own.
     - Every bench at every corner in CI, and ``pm_follower`` with the pin low and high.
   * - T3
     - After a 2 us ramp with the pin high, a sample with 20 uA of offset leaves its lower filter
       node waiting on the switch, and the first reading would not settle for about 0.1 ms (about
       1 ms with the old bypass at ss 3.6 V 0 C).
     - minor
     - With the bypass of T1 at 0.36 to 9.6 kOhm the node follows its follower's slew (0.13 V/us).
       The tester waits after power-up before the first reading, for the time that the datasheet
       gives.
     - The recorded power-ups of ``make trimmode`` measure the settling without offset. A
       power-up with planted offsets of 20 uA was not run.

What the reader checked and found sound: readings and the servo's share with the pin high, the
followers' stability in both states (about 80 degrees), the isolation of the common-mode loop,
charge injection at the pin's fall (about 16 uV in the load, decaying with 116 to 143 us), switch
leakage at 85 C (under 15 pA in the load), the trim pin's input stage at start-up, the
followers' input range at the crest (it works, with almost no margin at 3.0 V and 0 C), their
offset (2.6 mV sigma each, trimmed out), the servo's noise (under 3 pA/rtHz differential) and the
load on the outputs (5 to 10 fF). Not checked by the reader: the servo loop margins, layout and
wire loads of the new nets, and a floating trim pin.
