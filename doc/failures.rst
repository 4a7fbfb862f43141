Design failures
===============

Each failure met while building the first cut, with its cause and the fix that went in.

Replica leaves 28 uA of common-mode current
-------------------------------------------

The first bias rebuilt K times I0 with a plain PMOS diode and its copy, and with the vbn unit of
the replica at 2.5 V of drain voltage. At tt each output then had 28 uA more sink than source,
beyond the 20 uA range of the common-mode part, so the loop would have railed.

Cause: channel-length modulation. The replica diode ran at a Vsd of 0.79 V against 0.25 V in M5,
and its vbn unit at 2.5 V against the 1.0 V that M17 sees.

Fix: the replica PMOS pair was cascoded by copies of M3 at vcp, with the diode taken from the
cascode drain, and the vbn unit of the replica was cascoded by a copy of M15 at vcg. The left-over
error at tt fell under 1 uA a side.

Replica mismatch against the common-mode range
----------------------------------------------

The cascoded replica of the previous note still built I0/8 from one vbn unit less one vbp unit,
and scaled it up 85 times. By hand calculation (not simulated), the 12 um2 vbn unit alone has
1.1% of current mismatch, which reaches the outputs as about 10 uA of common-mode error, and with
the small replica PMOS and NMOS the sigma came to about 13 uA, against a common-mode range of
plus or minus 20 uA and a dc gm near 245 uS a side.

Cause: a separate replica of I0 adds the mismatch of its own small units multiplied by K, in
common mode, where trim cannot reach it.

Fix: the replica moved into out_stage. Quarter-size copies of M5 and M6, cascoded like them, take
(I5 + I6)/4 = I0/2 straight from vfp and vfn, where the signal cancels, and feed a wide-swing
copy of M13 and M11 at 32 uA. The common-mode part of the sinks doubled to 40 uA a side with a
range of 0 to 80 uA, and the fast pair of cm_amp halved. By that scaling the dc gm is about
500 uS a side and the gm above 1 MHz stays near 26 uS. The pm_cm bench at tt read a dc loop gain
of 650 with the floating loads, against 340 before, and a margin of 57 degrees, against 74. The
lag low-pass moved to 15 kHz to keep its zero near 250 kHz. The ``trim_cm`` row checks the result
on every mismatch sample.

Output resistance near 100 kOhm a side
--------------------------------------

With M11 at L 2 um and gm/ID 12, and M13 at L 0.5 um, the zout bench read 103 kOhm. That bench
read half the differential impedance (see Benches), so the impedance was about 206 kOhm, with
little margin over the 150 kOhm required at 500 kHz and none left for extraction.

Cause: M11 ran at 0.16 V of Vds, at its saturation edge, so its output resistance was about
2 kOhm, and M13 had an intrinsic gain near 50. By hand, the NMOS stack gave about 107 kOhm a side.

Fix: M11 moved to weak inversion (L 3 um, 4500 um a side, gm/ID 18) at 0.25 V of Vds, and M13 to
L 1 um. The NMOS stack alone reaches 1.7 MOhm at tt in a scratch run, and the stack still needs
only 0.23 V before the current falls by 1%.

Operating point with the common-mode loop at its end
----------------------------------------------------

At ss_cold the gm_load bench, with two copies of the macro, found an operating point with both
outputs at 0.53 V. The transient left it within a microsecond, so it was an unstable solution,
but the preset of the blocking capacitors was computed from it and the run read a dc shift of
28 mV.

Cause: the dc solver can settle on the unstable equilibrium of the common-mode loop, with
cm_amp at the end of its range.

Fix: every bench gives ``.nodeset`` guesses of vcm on the outputs. The shift is now 1.5 mV.

Trim readings too slow for the sample count
-------------------------------------------

Each reading of the first trim bench was an operating point. Without the DACs a cold operating
point of the macro took 3.5 s, and a guess of every node from the code-0 solution brought it to
0.45 s. With the two DACs every operating point needed gmin stepping and 10 to 12 s at reltol
1e-6, guesses or not, and about one sample in two failed at some code. A trim of ten readings on
64 samples would have taken about 100 CPU minutes.

Cause: the DACs hold nodes that only leakage defines (the idle half of the sign steering) and
pass-gate inputs with keepers, which a Newton step from a cold or wrong guess does not solve.
A guess of the DAC nodes from another code put the wrong logic state in and made the solver
fall back to a transient. Direct iteration on the DAC alone ran into NaN.

Fix: the trim bench solves one operating point at code 0, as the start of a transient, which
must converge without the transient fallback. Each further reading changes the code pins during
the paused transient and resumes it for 8 us, and counts only if the differential output moved
less than 20 uV over the last microsecond. Where a resumed segment fails to converge (up to two
codes a sample, most at ff_cold, with "timestep too small" just after the pins change), the deck
is loaded again and the transient starts afresh from an operating point at that code. The
readings agree with operating points at the same codes within 1 uV, and a corner of 16 samples
takes 520 to 650 CPU seconds. A shunt of 1 TOhm on every node (rshunt) lets the operating points
converge at every code.

We also tried, and dropped, three ways to shorten the first operating point or to smooth the
code change: a committed guess of every node (.nodeset, or .ic held by a second load), the code
pins as 20 ns ramps, and 1 pF on each pin. With each, resumed segments failed far more often,
and at ss_cold the restarts then failed too.

A DAC without keepers
---------------------

To make the DAC easier to solve we tried its code inputs without the keepers, with weak inverter
PMOS devices in their place. The readings then crept by 2 mV (200 nA) for more than 40 us after
a code change.

Cause: the inverters then draw static current from vsw, which is also the gate line of the DAC's
bias mirror, so the unit currents depended on the code and settled with the weak rail.

Fix: none in the circuit. The keepers stay, which restore the inputs to vsw with no static
current. Keeping logic and bias on one rail remains a weakness of trim_dac.

Common-mode limit cycle on open outputs
---------------------------------------

With both electrodes lifted, so that each output saw only 10 pF, full drive for 200 us left the
first cut's outputs in a common-mode oscillation near 250 kHz, 2.6 V p-p, for the whole 100 us
after the input went to zero, at tt and again at reltol 1e-5 with 10 ns steps. At ss_hot the same
run recovered in 22 us. These runs are the ones recorded in the review of the first cut (finding
R11). The recovery bench, run on the first cut (commit ceafb76) with ``signoff sim
signoff/waidrive.toml recovery --corner tt,ss_hot``, gave the same: at tt the outputs were still
oscillating at the end, with 2629 mV p-p over the last 20 us, and at ss_hot they were back in
22.0 us. On the first cut's own loop gains, with the floating loads, the phase came within 27
degrees of -180 at 316 kHz at tt while the gain there was still 15 to 21 dB. With open outputs on
10 pF the floor of that loop was 29 degrees at tt and 23 degrees at ff_hot, in a scratch run of
the pm_cm probe with that load (the scratch decks are not kept).

Cause: two things added up.

- cm_amp was one lag-lead section with a 17:1 gm ratio, which adds up to 63 degrees of lag on
  top of the output pole.
- The common-mode output impedance had 20 to 30 degrees more lag than any RC network can give
  (-114 degrees at 630 kHz, with the loop opened and vcmc held). Cgd of the 8 M13 and M14 units
  couples the output common mode onto vcn, which the bias diode holds only through its 1/gm, so
  the cascode gate and with it the sink current follow the outputs. Holding vcn with an ideal
  20 pF brought the impedance back to -84 degrees.

Fix: vcn is held by 10 pF of MIM in out_stage, and cm_amp has a fast pair and two lag sections a
decade apart (gm 1 : 2 : 9, poles near 28 kHz and 2.7 kHz at tt), with the fast gm raised by half,
so the ratio is 12 at the dc gm of the first cut. We reached it in four attempts, each judged on
the floor of float 500 Ohm, grounded 500 Ohm and open 10 pF loads at the five corners, in the
same scratch runs:

1. One section with the lag capacitor doubled (pole near 7 kHz): the floor was 40 to 47 degrees
   with floating loads at ff_hot and 47 degrees with the centre grounded at ss_cold. The lag
   pole moves by 2.5 times between ss_cold and ff_hot with rhigh and cmim, so no single pole
   fits both ends.
2. Two sections at the first cut's fast gm (ratio 18): floating loads 55 degrees at worst, but
   open outputs 37 degrees at ff_hot.
3. Two sections with the fast gm raised by half (ratio 12) and a 7 pF slow capacitor: 51.6
   degrees at worst over the three loads and five corners. The recovery bench then read
   50.05 us at ss_cold, against 50 us. The slow filter holds the mean common mode of the
   clipped burst (up to 0.3 V, because the rails are not symmetric about vcm) and lets it go
   with its RC over 1 + 9/3.
4. The slow capacitor cut to 5.3 pF: recovery 40.8 us at ss_cold and 36.6 us at tt, with the
   floor 53 degrees at worst on the four loads of pm_cm and 49 degrees with open outputs at
   ff_hot.

The floor of each load is now a figure of pm_cm (``pm_floor_deg``), and the recovery bench
repeats the open-output case at every corner.

Gate to drain of the DAC steering device
----------------------------------------

The first ``make stress`` run found 3.55 V from gate to drain on Xsteer of both DACs at ff_cold,
on the operating point with the DACs at code 0. The process specification gives the 3.3 V maximum
as VGS, and we hold gate to drain to the same oxide limit.

Cause: in the sink sense the source mirror carries no current, so its input floats up to vdd,
while Xsteer holds its gate at 0 V.

Fix: a guard NMOS, gated from vsw, sits between Xsteer and the mirror input and keeps Xsteer's
drain one Vgs under vsw (2.3 V at ff_cold). The DAC currents at codes 1, 25 and 406 moved by less
than 0.02% in an operating point of the DAC with its bias.

Dc servo conductance under its range
------------------------------------

The first dc servo had 220 kOhm of rhigh degeneration a side. The zout bench read a dc
conductance of 14.6 uS at tt and 11.9 uS at ss_cold, against 15 to 30 uS, where the hand
calculation gave 19 uS (five corners in scratch runs of the zout deck, 11.9 to 18.6 uS).

Cause: the pair's bulk is the substrate, so the sources move against the bulk and each
degeneration resistor acts as about 1.37 times its value. An .ac of the same deck showed the
sources following the gates by 0.62. The buffers also pass only 0.94 of the output difference
to bp and bn.

Fix: 145 kOhm a side. The zout bench now reads 16.2 to 23.5 uS over the five corners, with Rdm.
Since the degeneration is rhigh like Rdm, the conductance tracks the resistor corners.

Negative real part of the servo admittance
------------------------------------------

With the first filter (16 rhigh segments, 10.9 MOhm, and 10 pF) the servo's own admittance at
80 kHz had a real part of -0.084 uS at tt and -0.108 uS at ff_hot, taken as the difference of
Re(1/Z) with and without the servo in scratch runs of the zout deck. The filter's phase at 80 kHz
was -105.6 degrees at tt, where a single pole gives -91.

Cause: the capacitance of the rhigh segments to the substrate makes the filter a distributed RC
line, whose extra lag above the pole turns the admittance partly negative.

Fix: a 15 pF capacitor, which lowers the ratio of that capacitance to the filter capacitor. With
11 segments (7.5 MOhm) the magnitude was 0.032 to 0.051 uS over the five corners, and with the 14
segments of the next note it is 0.041 to 0.070 uS. The zout bench prints it as
``servo_re80_us``, and the project row ``servo_re80`` holds it at 0.1 uS.

Overload recovery with the servo
--------------------------------

With the servo in (11 filter segments, pole near 1.4 kHz), the recovery bench read 51.4 us at
ss_cold against 50 us, where the common-mode loop alone had read 40.8 us, and 48.2 us at ss_hot,
where it had read 22.2 us.

Cause: during the clipped burst the filter carries a triangle ripple of about 40 mV from the
2 V square difference of bp and bn, and the burst ends at a zero crossing, where the ripple is at
its peak. With the outputs open the servo loop gain is about 16, so the outputs first swing out
by 0.25 to 0.5 V, and then ring, because the filter pole times the loop gain is close to the
output pole (a damping near 0.55 by hand). At ss_hot the ring was still 27 mV at 140 us. At
ss_cold it added to the common-mode tail of cm_amp's slow filter.

Fix: the filter pole moved down to about 1.1 kHz (14 segments), which lowers the ripple and
damps the ring, and the slow capacitor of cm_amp went from 5.3 pF to 4.5 pF, which shortens the
common-mode tail. The recovery bench now reads 31.8 to 46.7 us over the five corners. The
attempts, all recovery bench decks run with scratch copies of the blocks:

1. 8 filter segments (pole near 1.9 kHz): 50.7 us at ss_cold, 43.4 us at ss_hot, with a larger
   first swing of 0.34 V.
2. 14 and 16 segments with the 5.3 pF slow capacitor: 49.2 and 53.6 us at ss_cold, 38.9 and
   43.0 us at ss_hot. The result moves with where the ring crosses the 10 mV band, not steadily
   with the pole, so the common-mode tail had to shrink as well.
3. 11 segments with a 4.5 pF slow capacitor: 39.6 us at ss_cold but still 48.2 us at ss_hot.
4. 14 segments with a 4.5 pF slow capacitor: the bench as above, 46.7 us at worst (ss_cold).

The lower pole costs margin on the blocking capacitors, which ``pm_servo`` reads at every
corner.

Servo filter started off its steady state
-----------------------------------------

With the servo in, the function and thd benches at tt read a dc shift of 65.8 mV.

Cause: the ``.ic`` preset puts the outputs at the start of a cosine, 0.5 V apart across 2 kOhm.
The initial solution gave the servo's filter capacitors that difference too, and the filter then
fed it back over its 0.1 ms.

Fix: the filter nodes are preset as well, to their operating point, where they stay under the
sine. The shift at tt is now 0.26 mV in function and thd and 1.16 mV in gm_load.

Trim readings with the bypass barely on
---------------------------------------

With an 8 um bypass switch, the trim bench failed both samples at ss_cold: code +200 was not
settled, with 58 and 22 uV of movement in the last microsecond of its 8 us segment. ff_cold
failed one of two samples the same way. With the pin high, the filter settled with about 2 us.

Cause: the bypass is a PMOS whose n-well sits on vdd, so that the signal on bp never forward
biases a junction. The body effect puts its threshold at 1.31 V against 1.32 V of gate drive at
the cold corners, so the switch was near 140 kOhm on a 100 mV step, not the 40 kOhm of a scratch
run at a single point.

Fix: the switch is 32 um wide, 10 to 12 kOhm at the cold corners. Two samples each at ss_cold and
ff_cold then trimmed with residuals of 5.5 to 23.2 nA.

The kept code read with the pin low
-----------------------------------

The first bench released the trim pin right after the last search reading. At ff_hot the
pin-low readings then differed from the pin-high ones by 77 and 84 uV (8 nA), and at ff_cold by
87 uV.

Cause: when the kept code is not the last code read, the filter still holds the servo's share of
the last code at the release, and with the pin low that share decays over 0.1 ms, less than
1 uV a microsecond, so the settle check cannot see it.

Fix: the bench settles the kept code with the pin high before it releases the pin. The pin-low
and pin-high readings then agree within 1.1 uV at ff_hot, and a released reading moved by less
than 0.4 uV in the following 400 us.

Dummy gates left floating
-------------------------

The first LVS of the drawn core found the gates of the cascode dummies and of the shorted sink
replica on nets of their own.

Cause: the strap that ties a dummy's gate to its drain landed left of the drain bar, on a via
pad of its own. The mirror dummies hid the slip, because their pad fell on the vdd rail.

Fix: the strap now lands on the first drain strip of the bar. The same LVS run caught a top
join of the sense resistors on the wrong pair of segments, which was redrawn as ABBAABBA.

N+ active beyond 20 um of a substrate tie
-----------------------------------------

The kit's latch-up rule LU.b, as the full DRC deck of the IHP SG13G2 platform of the OpenROAD flow
scripts judges it, from every part of the active, found 31 places in the NMOS rows: about the
middle 80 um of the fingers of the 22 units of the sink rows (M11, M12, MR11 and its shorted
copy), and about the middle 14 um of the 50 um fingers of the nine units of M13, M14 and MR13. The
DRC of ``signoff run`` passed them.

Cause: those rows had substrate ties only in the rails above and below them. The kit's main deck
passes a shape whole once any part of it lies within 20 um of a tie, so it found nothing.

Fix: a substrate-tie column stands in the gap on each side of every unit of the three rows,
joined to the rail below. With the ties grown 8 um in place of 20 (``layout/latchup.drc`` with 16
steps, on commit facac2b) LU.b still finds no marker, and with 7 um it finds 20.
``make latchup`` (``layout/latchup.drc``) measures LU.a and LU.b from every part of the active in
CI, and ``tests/faults/sink_ties_at_ends.patch`` is its planted case.

Extracted core too slow for CI
------------------------------

The first CI run on the extracted core took 44 minutes against the 30 allowed, with 248 CPU
minutes against 145 on the schematic. Every bench ran on 926 extracted transistors in the core,
one a finger, against about 150 instances on the schematic, and THD at tt took 91 s against 45 s.
Two runs set the tail: pm_cm and pm_servo at ss_cold, 756 s and 797 s, where each of their two
operating points (one a Tian injection) spent about six minutes in gmin stepping.

Cause: Magic extracts each finger as a device of its own, and the K mirror, the cascodes, M13 and
M14 and the sinks were drawn with 24, 12, 20 and 50 um fingers. The operating points at ss_cold
first ran the direct Newton iteration to its limit from the initial guess, and the gmin stepping
that followed started from where that had left the nodes.

Fix, in three parts:

- Fewer, longer fingers in both the schematic and the layout. The mirror units have 32 um
  fingers (ng 6), which keeps every point of their active within 20 um of a well tap (LU.a), the
  PMOS cascodes 24 um (ng 2) with a well-tap rail added under them for the same rule, M13 and M14
  50 um (ng 4), the sinks 112.5 um (ng 4) and MR11 108.5 um (ng 2). The common-mode units are
  eight 4 um units a side in place of sixteen of 2 um. The core extracts to about 400
  transistors.
- The option noopiter skips the direct iteration, so gmin stepping starts from the initial
  guess. The operating point of the four-load pm_cm deck at ss_cold then took 54 s against
  446 s, to the same node voltages within 1e-10 V, and the two benches took 134 s and 130 s.
  THD at tt and two trims at ss_cold gave the same figures with and without it. KLU, which we
  also tried, brought that operating point to 40 s on the first layout but on the second failed
  gmin and source stepping and fell back to a transient, which landed on the wrong state, so
  it was dropped.
- The trim search takes fewer readings. It predicts the coarse code from code 0 and coarse 8,
  and the fine code from fine 0 and fine 16, and keeps each prediction only where the readings
  confirm the change of sign, falling back to the bit-by-bit search otherwise. On a monotonic DAC
  it keeps the same code as before, in 8 readings with the trim pin low against 11 to 12.

Benches
-------

- Floating load nodes behind the blocking capacitors made the operating point singular. Each
  load node now has 1 GOhm to ground, a stand-in for electrode leakage.
- The first pm_buffer bench broke A1 with the common-mode loop closed. The common-mode loop runs
  through A1, so the break measured A1 together with that loop at the open-loop gain of A1. The
  loop gain peaked at 7.5 MHz with its phase rising through 180 degrees (poles in the right half
  plane), and at ss_cold the unwrapped phase gave a margin of 254 degrees. The common-mode loop
  is now closed for dc only in that bench, and pm_cm judges it with A1 closed.
- The first zout bench pushed 0.5 A into outp and drew 0.5 A from outn, and divided the
  differential voltage by 1 A, so it read half the differential impedance (300 kOhm at tt where
  the impedance is 600 kOhm). Found by reading the deck against Rdm alone, where it would have
  read 0.5 MOhm. The test current is now 1 A each side.
- A bench parameter named ``rhigh`` hid the kit's rhigh subcircuit, so every rhigh in the
  macro failed to expand. The load parameters are now ``rload_low`` and ``rload_high``.
- The first pm_servo bench broke the servo loop with a series source at each input and read
  the voltage ratio. With the trim pin high the loop gain on 10 kOhm read 1.53 above 3 MHz at
  ff_hot, with a phase lead, where the servo can give at most its dc gain of 0.21. The bypass
  loads the buffers with the filter capacitors through about 15 kOhm, so the servo input is no
  longer a high impedance against the buffer output, and voltage injection is wrong there. The
  bench now uses Tian probes, driven in antiphase on both inputs, and reads 0.15 to 0.21 with no
  peak.
- The drift reading of the trim bench took an operating point at 0 C and at 85 C with open
  outputs at 3.0 V. At tt it failed on 6 of 16 samples: the 0 C point converged only through
  ngspice's transient fallback, which the bench refuses, because that fallback can land on the
  state with the common-mode loop at its end. Skipping the initial Newton iterations (option
  noopiter) mended sample 2 but not the other five, and neither did a guess of every node, KLU,
  more iterations, or a dc sweep of the supply or of the temperature from a converged point.
  Each temperature is now a 200 us transient that starts with the macro's nodes held by .ic at
  the operating point of the search's start (code 0, 27 C, 10 kOhm), and it must settle within
  20 uV over its last 20 us. On sample 3, for example, it reads -32.99 mV at 85 C, as the dc sweep
  of the supply from 3.3 V did. All 16 tt samples then passed, at about 100 s a sample.
- With the servo in, pm_buffer failed its phase check (98.9 degrees at 1 kHz). The servo loop
  also runs through A1, so the break measured the servo loop at the open-loop gain of A1. The
  servo's inputs are now held at ac in that bench, as the common-mode loop is, and pm_servo
  judges the servo loop.

Trim mode
---------

- The trim mode held a common-mode limit cycle. With the pin high the servo's bypass hung each
  15 pF filter capacitor on bp or bn, the outputs of A1 and A2, through 10 to 15 kOhm, inside the
  common-mode loop. After a 10 us power-up of the trim fixture the outputs oscillated near
  280 kHz with 2.5 to 3.0 V p-p at the fast corners, because a follower with a 10 uA tail slews
  into 15 pF through the switch at that swing. The servo now senses the outputs through two
  followers of its own, and the filter and its bypass sit behind them. On the extracted core the
  pin-high power-up then settles at the five corners, and the trim-mode floor at ff_hot is
  55.1 degrees against 42.2 before.
- The first power-up bench in the trim fixture read 10.6 mV p-p of output common mode at ss_cold
  over 100 to 150 us after the ramp (10.1 mV on the schematic), against 10 mV. The outputs ran
  up to the common-mode loop's top end during the ramp and came back late. Cause: cm_amp's lag
  capacitors went to vss, so their nodes started at 0 V, and the slow pair, with nine times the
  fast gm, pulled the loop upward until its 10.9 MOhm node had charged to near vcm. The bottom
  plates now go to vcm, the inverting input of A3, so both lag nodes start at vcm and the slow
  pairs see no error at power-up. vcm is an ac ground, so the loop is unchanged in small signal
  (pm_cm at ss_cold 53.84 before, 53.80 degrees after). The same power-up reads 0.43 mV p-p on the
  schematic and 0.55 mV on the extraction. The layout joins each bottom plate (Metal5) to the
  vcm track in place of the vss rail.
- The first pm_follower bench swept from 1 kHz and failed the post's phase check (113.6 degrees
  at 1 kHz in use). The servo loop runs through the follower and crosses near 0.5 kHz, so at
  1 kHz the break sees both loops. The sweep now starts at 10 kHz, and pm_servo judges the servo
  loop.
- The trim failed at ss 3.6 V 0 C: both samples stopped at code +200 with 524 uV of movement over
  the last microsecond of the reading. The bypass PMOS had its n-well on vdd and a Vsg of 1.32 V,
  so at 3.6 V the body bias lifted its threshold above its gate drive and the filter no longer
  followed in 8 us. The crossing ss_cold_3v6 keeps the case.
- The first mend moved the PMOS n-well to vsw and put an NMOS gated from vsw in parallel. The
  bypass then measured 0.5 to 1.2 kOhm everywhere and the trim passed at ss 0 C 3.3 V and 3.6 V,
  but the recovery at ss_hot rose from 39 to 51.8 us, over its 50 us row. In overload the
  servo's followers follow the outputs well above vsw, so the PMOS, with its source above its own
  n-well, conducted and charged the filter to the clipped swing (0.24 V of filter difference
  against 0.06 V before). The n-well went back to vdd and the NMOS was widened to 20 um. The pair
  now measures 0.36 to 9.6 kOhm from 3.0 to 3.6 V at ss_cold, ss_hot, tt and ff_hot, and the
  recovery at ss_hot reads 37.4 us on the schematic.
- The first pin-fall script resumed the transient after a 200 us segment and stopped with
  "timestep too small" at node vcm 5 ns after the next code change. It now starts afresh from an
  operating point at the code held before and makes the change again, as the trim bench does.
- The rows powerup_pp and pin_shift read a few uV and a few pA where the loop has settled, and
  signoff refused such a figure against its limit as one that seems to lack its unit prefix.
  Both benches now list the figure in as_printed, as the dc_shift figures already were.
- In the crossings run of 3ff9dac, pm_servo at ff_cold_wcs timed out on the script's 1800 s
  wall-clock limit after 10 CPU s, because its simulator was held at low priority behind a CI run
  on the same cores. Run alone, it met its three rows.

CI over 30 minutes with the trim-mode benches
---------------------------------------------

The CI run of the submission at 26583a8 took 2001 s, against the 30 minutes allowed. A
fresh-clone run of the same commit on this machine, alone but for its last 7 minutes, took 2635 s: 2154 s of benches, 422 s of planted faults and the rest for the tests,
the layout and core.toml. Its benches used about 17,000 CPU s, 8220 of them in the 80 trim
samples.

Cause: every ac analysis in ngspice solves its own operating point, by gmin stepping from the
initial guess (the option noopiter), about 12 s a macro at tt on the extracted core. zout ran an
op and three single-point ac analyses on four macros, 16 macro operating points a corner for
four figures. And signoff reruns a fault's bench at every corner, one fault after the other:
servo_uncrossed reran all of zout (219 s at the slowest corner) and servo_filter_on_followers all
five copies of pm_cm (220 s).

Fix:

- zout keeps the output impedance on one macro. The servo's conductance at 1 Hz and its real part
  at 80 kHz against the held copy are a bench of their own, servo, with one sweep (1 Hz, 40 kHz,
  80 kHz: ngspice-45 gives a single point for ``ac lin 2``), and the servo's range another,
  servo_range, with one op on its two copies. At tt the three took 9, 24 and 21 s against 180 s,
  with the same figures to five digits.
- The trim-fixture copy of pm_cm is a bench of its own, pm_cm_trim (one macro, about 20 s at tt),
  which the planted fault now reruns in place of pm_cm's five copies; servo_uncrossed reruns
  servo.
- The recovery and pm_tc benches read their operating point from their own analyses in place of
  a separate op.
- The two 200 us drift transients of each trim sample at tt (93 s of its 163 s) take steps of up
  to 1 us in place of 100 ns, with the 100 ns print step kept. On two samples they took 58 s
  and gave the same drift figures to five digits. A 1 us print step as well stopped ngspice at
  once with "timestep too small" at node ibias, and reltol 1e-5 saved only 17 s.

The run of the split benches (2bd517f, fresh clone, alone) took 2011 s, 1892 s of benches and
64 s of faults, with 14,684 CPU s. With the model bench and its planted fault added (caf5716) it
took 2045 s, 1782 s of benches and 203 s of faults (2100 s on 689609e), so 30 minutes is still not shown on this
machine, which ran 26583a8 in 2635 s against 2001 s for the CI run of that submission. KLU was not tried again, since it had landed on the wrong state before (see
"Extracted core too slow for CI"); a run here of every bench at tt with it fell back to a
transient operating point in pm_buffer, pm_follower, pm_tc and gm_load, and moved pm_buffer's
margin from 68.7 to 132.7 degrees.

Model: constant vf capacitance reads the THD 32% high
-----------------------------------------------------

The first THD model took the vf node as one capacitance, fixed from the loop gain at 80 kHz, and
added its charge current to the static curves of both stages. Against the thd row it read 0.083%
at tt where the transistors give 0.063%, and +32 to +34% at every corner.

Cause: two terms were wrong. The gate capacitance of M5, M7 and the replica falls from 7.4 pF at
rest to 5.5 pF at the low-current end of the swing, so the third harmonic of the charge current is
smaller than a fixed capacitance gives. And the single-sided probe ends the error on the held xn
through Rin, whereas the signal ends it on rmid through Rin / 2, which scales the differential
share by 1 + 2 / (gm1 Rin) (1.28 at tt) rather than the probe's 1.14.

Fix: the dc sweep saves cgg of every device gated by vfp or vfn and gm of M1 and M2, the vf
capacitance follows the swept gate charge, and the differential share has its own gain. The model
now reads 2.3 to 5.3% above the transistors. Most of what is left is in phase with the
fundamental, from the static curves, which the 80 kHz transient shows smaller than dc does.

Model: the DAC's weights from copies or a dc sweep
--------------------------------------------------

The first DAC deck of the model bench held 22 copies of the DAC on the bias block, one a code, in
one operating point. It fell back to a transient even at tt (110 s). A dc sweep of the code pins
on one DAC a sign needed gmin stepping at every point and fell back at ss_hot and ss_cold, which
failed the whole model bench there.

Cause: at the slow corners the pass devices give the code pins a weak high, which leaves each
keeper to decide its state, and many pins deciding at once give the solver no clear path. This
was read from where the runs failed, not traced device by device, since a stepped transient from
one converged operating point avoids it.

Fix: one DAC a sign, an operating point at code 0, then a transient that steps each bit alone and
full scale, 20 us a code, with a current counted only once it moved less than 0.1 nA over the
last 2 us of its step. It takes 6 to 7 CPU s a corner and gave the dc sweep's values where that
converged.

Model: the servo's part of Zout through 0 V sources at its inputs
-----------------------------------------------------------------

The model's Zout took the servo's admittance from 0 V sources between the outputs and the servo's
inputs. Those carry only the gate current of the servo's followers, since the servo acts on the
outputs through xp, xn and the mirror.

Fix: a sixth copy in the sweep holds the outputs at ac ground by 1 F and drives the servo's
inputs, and its output current per volt is the servo's admittance. Its dc part matches the servo
bench's servo_only_gdc to five digits at every corner. A white and 1/f fit of each block's noise
did not hold either, so each block is fitted as W + F / f^a (a from 1.01 for tc_stage to 1.53 for
the servo).

CI over 30 minutes with the whole model in one bench
----------------------------------------------------

With the model's THD, spectra and DAC decks in the model bench, CI of 4716a36 (fresh clone, alone)
took 1876 s: 1513 s of benches and 308 s of faults against 190 s before.

Cause: signoff reruns a planted fault's bench at every corner of its row, two corners at a time,
and rin_half_length failed model_gm_value, so it reran the whole model bench (86 to 123 s a
corner, 307 s in all). A full .nodeset of every node from a converged operating point did not
shorten its operating point (80 s against 67 s cold with noopiter, and 34 s without noopiter but
0.15 mV away from the cold solution), so the copies could not be made cheaper.

Fix: the DAC's weights are a bench of their own, model_dac (6 to 7 CPU s a corner), and the model's
planted fault is c3 of the DAC drawn with seven units, which fails model_dac_full_scale on the
model's trim range. rin_half_length stays, and fails function_typical at tt alone (1.33 mA p-p
against at most 1.03). CI of 8ffbb5a then took 1557 s, but failed: at tt the patched DAC deck
stopped on a timestep too small at node ibias where all nine pins rise to the full code, and
signoff counts a run that gives no value as an error, not as a caught fault. Edges of 100 ns on
the code pins stopped the unpatched deck at four corners, and a largest step of 0.1 us the patched
one at ss_cold. A first step of 1 ns in place of 10 ns let the patched deck read 19.49 to
20.28 uA at all five corners, and left the unpatched figures unchanged to five digits.
