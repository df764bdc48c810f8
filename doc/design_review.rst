.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the architecture and their tests
.. ---------------------------------------------------------------------------

=============================
thole-sar design review table
=============================

1. Findings
===========

The architecture was reviewed before design work by reviewers who had no part
in it. Each finding below is given with its failing case, its severity, the fix
taken into the design and the run that covers it. Where the covering test is
not built yet, the table names its row in signoff/pending. The figures of the
failing cases come from the hand analysis of the review, not from runs of
this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair passes 3 to 27 nA at ss_cold with its gate at
       0.6 V, so a decision takes microseconds.
     - fatal
     - nfet_01v8 input pair of 24 um2 a device, sources on ground through
       the clock switch only.
     - decide at every corner; vtc_op (current and sensitivity)
   * - R2
     - The offset budget used the pfet mismatch constant of the wrong size,
       so the 1.5 mV stretch row was missed by design.
     - serious
     - Budget rebuilt with 3.356 mV um for nfet_01v8, 0.97 mV for the pair.
     - offset, 30 samples at every corner
   * - R3
     - A starve-limited VTC has a relative sensitivity near 0.17 per volt, so
       every mismatch after the pair is multiplied into tens of mV.
     - serious
     - The input device sets the current; sensitivity at least 10 per volt.
     - vtc_op; noise; offset
   * - R4
     - A plain TG has a dead band between 0.75 and 1.0 V at ss_cold, up to
       111 kohm.
     - fatal
     - Standard-Vt sampling TG with a bootstrapped NMOS gate; LVT select TGs.
     - switch (resistance at every corner, droop); adc_dc levels in
       alternating order; tracking (99 kHz full-scale sine at ss_cold)
   * - R5
     - Top-plate parasitic shrinks the converted range, so levels near full
       scale clip.
     - serious
     - 3 um units, Cp at most 2.5% of C_T at the low-cap corner.
     - cdac_step (cp_ratio); fullscale at every corner
   * - R6
     - The comparator clears its outputs on the same falling edge that the
       controller captures them on.
     - serious
     - Output hold latch in the core, clears at the next rising edge.
     - decide (hold_ok); logic bench case with outputs dropping 0.1 ns after
       the falling edge. Delayed-clock adc_dc and hold slack: pending
   * - R7
     - An unresolved decision read as 0 walks a top plate beyond the rails
       with no flag.
     - minor
     - An unresolved decision takes the complement of the previous one and
       raises UNRES with EOC.
     - logic bench, VALID stuck low for a frame
   * - R8
     - TCOUNT checked in normal mode raises ERR on every SOC; a floating
       TEST turns conversions into bursts.
     - minor
     - TCOUNT checked only with TEST high; TEST and TCOUNT must be driven.
     - logic bench, TEST = 0 with TCOUNT = 0
   * - R9
     - SOC sampled after clock 13 gives 15-clock frames.
     - minor
     - SOC sampled in clock 13.
     - logic bench, SOC held high
   * - R10
     - The CI time budget left out faults and the core's own configuration.
     - minor
     - Searches seeded by one conversion at zero input; faults on short rows.
     - CPU minutes per bench in the README

2. Cases of the second review
=============================

Two further cases were found by reading the plan. Both held for the plan.
The first is a case of the controller testbench, which the logic_bench row
judges, and the second has a row of its own (offset_repeat).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Fix
     - Covered by
   * - In test mode an unresolved decision takes the complement of the
       previous one, so a comparator that never raises VALID streams
       alternate bits and reads as the 50% point at any input.
     - UNRES is raised with TM_STROBE for each test decision whose VALID was
       low. The tester must reject a burst that carries UNRES.
     - logic bench, VALID stuck low in a test burst
   * - An offset bisection that resets the circuit between steps can test
       a new mismatch draw at each step, which compresses the measured
       spread.
     - The offset and testmode benches step their inputs with alter on the
       DC sources inside one transient, with no reset.
     - offset (repeat_diff_mv, two bisections from different ranges on one
       draw)

3. Findings of the review of the first build
=============================================

The first whole converter was reviewed again once it met every locked row on
the schematic. Each finding is given below with its failing case, its
severity, the fix and the run that covers it. The figures of the failing
cases come from the review's own runs, and the figures of the fixes from the
runs named in Section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The switch tracked in reset and idle, so the first track after
       power-up came before any hold had charged the boost capacitor, and a
       long idle let the boosted gate leak away.
     - serious
     - The switch holds in reset and idle and tracks only from the falling
       edge of clock 0 to that of clock 2 of a frame.
     - powerup (boost nodes at 0 V by .ic, every corner); hold_idle (1 ms
       hold of the switch, every corner); idle (1 ms idle of the whole
       converter at ff_hot, outside CI); controller bench
   * - R12
     - Bootstrap devices saw up to 2.32 V drain to source at each hold edge.
     - serious
     - Thick-oxide devices (g5v0d10v5) where the boosted gate or a kicked
       node reaches them, a slow gate rise, and buffered select gates.
     - stress (largest thin-oxide drain-source and gate-channel voltage,
       every corner). Missed at ff_hot by 20 to 30 mV, listed in
       signoff/pending
   * - R13
     - cdac_step left the comparator off the top plate, so the parasitic
       read 1.78% at ff_hot against about 2.5% in the converter.
     - serious
     - cdac_step loads the top plate with the core in its reset phase and
       the bias. The drawn core keeps its input routing short.
     - cdac_step and fullscale on the extracted core, every corner
   * - R14
     - No converter bench read UNRES or the decision time, so a late
       comparator could pass code_error.
     - serious
     - adc_dc reads all 90 decisions of its run.
     - adc_dc (unresolved = 0, slowest clock edge to VALID at most
       178.5 ns, every corner)
   * - R15
     - The signal pins sat near the test level during the bursts, so a leak
       between the paths could not move the 50% point.
     - minor
     - The idle pin pair is driven 1 V differential away in each mode.
     - testmode, every corner
   * - R16
     - sel_in and sel_test changed on one edge, so each change of mode
       joined the two pin pairs.
     - serious
     - Break before make: the first edge of a change opens both selects and
       the next one closes the new select.
     - controller bench (four cases); testmode (current between the pin
       pairs, conversion, bursts, conversion)
   * - R17
     - The converter benches used trapezoidal integration, which rings on
       the floating clamp node of the switch.
     - minor
     - Gear integration in every converter bench.
     - adc_dc with gear against trapezoidal at every corner (Section 4)
   * - R18
     - RST_N released near a clock edge with SOC and TEST high can load part
       of a burst count.
     - minor
     - Asynchronous assertion and release through two flops on the rising
       edge, so the controller leaves reset on the second rising edge after
       RST_N rises. The converter fixture gives two clock pulses after the
       release, so the first frame still starts in cycle 0.
     - controller bench (reset held for two edges, release at a rising edge
       with SOC and TEST high and a full burst of nine); the flow's recovery
       and removal timing of the reset flops

4. Results of the own checks
============================

The findings have benches of their own, which run in CI at every corner
unless the table says otherwise. The figures below are from the CI run
(``.ci/run`` on a clean clone of main) of 2026-12-26 on commit 4724250, in
which every analog block is its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 8 36 14 14 14 14

   * - Finding
     - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - R1
     - Channel current at 0.6 V, uA (vtc_op)
     - no limit
     - 2.72
     - 0.50
     - 6.76
   * - R1, R3
     - Relative sensitivity (1/I) dI/dVin, 1/V (vtc_op)
     - at least 10
     - 19.9
     - 28.1
     - 14.6
   * - R3
     - Starve capacity over the input device's current (vtc_op)
     - at least 2
     - 23.7
     - 106.6
     - 11.4
   * - R3
     - Input-referred noise, mV, an estimate from .noise (noise)
     - at most 0.3
     - 0.168
     - 0.121
     - 0.206
   * - R1
     - Clock edge to valid at 1 mV, ns (decide)
     - at most 178.5
     - 29.9
     - 124.7
     - 14.6
   * - R4
     - Select and sampling TG in series, 0 to 1.2 V, worst ohm (switch)
     - at most 300
     - 146.7
     - 290.2
     - 118.1
   * - R4
     - Top-plate droop over a 4.6 us hold, mV (switch)
     - at most 0.234
     - 0.108
     - 0.107
     - 0.136
   * - R4
     - Tracking distortion, 99 kHz full-scale sine, dBc (tracking)
     - at most -70
     - not in CI
     - -73.05
     - not in CI
   * - R5, R13
     - Top-plate parasitic over C_T (cdac_step)
     - at most 0.025
     - 0.0153
     - 0.0132
     - 0.0182
   * - R5, R13
     - Codes at -1.164 V and +1.164 V (fullscale)
     - not 0, not 1023
     - 10, 1013
     - 11, 1012
     - 10, 1014
   * - R11
     - First code after power-up against the same level later, LSB (powerup)
     - at most 1
     - 0
     - 0
     - 0
   * - R11
     - Boosted gate after a 1 ms hold against one frame, mV (hold_idle)
     - at most 10
     - 0.118
     - 0.692
     - 1.268
   * - R11
     - First code after 1 ms of idle against the next conversion, LSB
       (idle, outside CI)
     - at most 1
     - not run
     - not run
     - 0
   * - R12
     - Largest thin-oxide drain-source voltage, V (stress)
     - at most 1.98
     - 1.817
     - 1.636
     - 1.995 (missed)
   * - R12
     - Largest thin-oxide gate-channel voltage, V (stress)
     - at most 1.98
     - 1.819
     - 1.652
     - 2.003 (missed)
   * - R14
     - Unresolved decisions in 90 (adc_dc)
     - 0
     - 0
     - 0
     - 0
   * - R14
     - Slowest clock edge to VALID, ns (adc_dc)
     - at most 178.5
     - 30.6
     - 128.4
     - 15.2
   * - R16
     - Current into the idle pin pair at a change of mode, uA, two samples
       (testmode)
     - at most 100
     - 16.9, 16.6
     - 10.8, 11.4
     - 17.9, 17.9
   * - own
     - Systematic offset of the core, no mismatch, mV (offset)
     - at most 0.5
     - 0.068
     - 0.049
     - 0.088
   * - own
     - Dip of the bias node during evaluations, mV (adc_dc)
     - no limit
     - 20.9
     - 13.2
     - 27.6
   * - R18
     - Controller bench failures, reset released at an edge among them (logic)
     - 0
     - 0
     -
     -
   * - own
     - Code error, controller clock 1.6 ns behind CLK, LSB (adc_dc)
     - at most 3 at ff_hot
     -
     -
     - 0.43
   * - own
     - Unresolved decisions, controller clock 1.6 ns behind CLK (adc_dc)
     - 0 at ff_hot
     -
     -
     - 0
   * - own
     - Clock insertion delay of the controller, ns (flow, its ss corner)
     - at most 1.1
     - 1.02
     -
     -
   * - R25
     - Levels whose codes differ more than 0.25 LSB from a transition
       (model)
     - 0
     - 0
     - 0
     - 0
   * - R26
     - Third harmonic through the conversion, 87.5 kHz sine, dBc (sine)
     - at most -72
     -
     - -73.86
     -
   * - R26
     - Model SNDR against the transistors' on the same record, dB (sine)
     - at most 0.5
     -
     - 1.08 (missed)
     -

The noise figure integrates the input-referred density of the two discharge
channels from 100 Hz to 1/(2 t_d), with t_d the zero-input discharge time
(19.8 ns at tt). The detectors and the latch are left out, and ngspice has no
periodic noise analysis, so the figure is an estimate. The tracking bench
runs at ss_cold only in CI, where the sampling path has its highest
resistance. On the drawn switch the droop reads 0.11 to 0.14 mV, against
under 0.03 mV on the schematic, and the boosted gate after a 1 ms hold moves
by up to 1.3 mV against 0.16 mV. Both stay within their limits. The droop
on the drawn switch is almost all one step of 0.106 mV at tt, when the input
falls by 0.6 V 50 ns after the hold edge, which is a feedthrough of about
1.8 fF from the input pin to the top plate through the open switch and its
wiring (switch, tt, top plate written out, signoff sim of 2026-12-26). Over
the rest of the 4.6 us the top plate moves by under 1 uV.

The idle bench runs the whole converter through 1 ms of idle with the clock
running and SOC low, then converts. Its figure is from ``make idle`` (signoff
sim of idle at ff_hot) on 2026-12-26 on commit 4724250, with every analog
block extracted, and took 109 CPU minutes. The boost capacitor held 1.98 V at
the end of the idle, and the first conversion read 252 like the one after
it.

The stress rows miss at ff_hot only, where the limit equals the supply. The
output of the sample inverter and of the select drivers overshoots the 1.98 V
rail by about 20 mV at each edge, boost_bot is kicked below ground at the
hold edge, and a pin tracked at 0 V dips 4 mV below ground through its 100 ohm
source, so a device whose gate sits at the supply sees a few mV more than it.
The thick-oxide devices of the bootstrap see at most 2.53 V against their
5.0 V gate rating. The rows stand in signoff/pending with these figures.

5. Comparisons and crossings
============================

5.1 Integration method
----------------------

adc_dc was run with gear and with trapezoidal integration at each corner on
the schematic, before the switch repairs of R12 and before the core was
drawn (signoff sim of adc_dc on 2026-12-25, the trapezoidal run from a copy
of the deck). The codes of the eight levels agree within 1 code, and the
power within 0.4%. The whole-converter benches use gear.

.. list-table::
   :header-rows: 1
   :widths: 12 44 14 15 15

   * - Corner
     - Codes, gear (trapezoidal where it differs)
     - Power gear, uW
     - Power trap, uW
     - Code error gear / trap, LSB
   * - tt
     - 16, 999 (998), 159, 846, 311 (312), 699, 459, 551
     - 5.858
     - 5.881
     - 0.49 / 0.58
   * - ss_cold
     - 17, 997, 160, 845, 312, 698, 459, 551
     - 5.306
     - 5.320
     - 0.59 / 0.59
   * - ff_hot
     - 14, 1000, 158, 848, 311, 699, 459, 551
     - 10.087
     - 10.126
     - 0.44 / 0.44

5.2 Bias dip
------------

The bias node dips by 13.6 to 28.7 mV during evaluations (Section 4). The dip
is common to both channels, and near zero input the starve devices run far
below their capacity. With a source of 26.5 mV in series with vbn in a copy
of the offset deck, the offsets of four mismatch draws at ff_hot moved by at
most 0.02 mV, the resolution of the search (signoff sim of offset, ff_hot,
four samples, extracted core, 2026-12-25).

5.3 Range crossings
-------------------

The block benches were run once at the crossings that the three corners
leave out, with ``make crossings`` on 2026-12-25 (crossings/crossings.toml,
extracted core, other blocks on the schematic). The first run read a
top-plate parasitic of 0.02511 of C_T at ss with low res and cap, against
0.025, and the sampling devices were then folded about a shared top-plate
diffusion (design notes, Section 1.10). The switch and cdac_step figures below
are from the run after that change, and every block meets its rows at every
crossing. With the drawn CDAC half, cdac_step reads 0.0181 at ss with low RC
(signoff sim of crossings/crossings.toml on 2026-12-25, extracted CDAC half
and core), where the schematic read 0.0247.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (bench)
     - ss, -40 C, 1.62 V
     - ff, 85 C, 1.62 V, low RC
     - ss, -40 C, 1.62 V, low RC
     - ff, 85 C, 1.98 V, high RC
   * - Worst TG resistance, ohm (switch)
     - 274.8
     - 166.0
     - 276.0
     - 111.8
   * - Droop over 4.6 us, mV (switch)
     - 0.0005
     - 0.0281
     - 0.0005
     - 0.0277
   * - Relative sensitivity, 1/V (vtc_op)
     - 28.1
     - 14.5
     - 28.1
     - 14.5
   * - Starve capacity ratio (vtc_op)
     - 118.1
     - 7.9
     - 133.4
     - 9.1
   * - 1 mV decided, clock edge to valid, ns (decide)
     - yes, 124.3
     - yes, 15.2
     - yes, 123.9
     - yes, 14.7
   * - G8 settling, ns (cdac_step)
     - 28.9
     - 19.2
     - 24.3
     - 26.7
   * - Top-plate parasitic over C_T (cdac_step)
     - 0.0207
     - 0.0245
     - 0.0247
     - 0.0174

6. Findings of the review of the built specification
====================================================

The converter was reviewed a third time once every part of the
specification was built and met with the comparator core extracted. Each
finding is given below with its failing case, its severity, the fix and the
run that covers it. R19 to R21 concern the offset trim, and R23 also sets
power budgets that belong to the power-down mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A trim switched on the hold edge moves while the boosted gate is
       still falling, so its step is neither a capacitor ratio nor
       independent of the input.
     - serious
     - The trim units move on GO, which the drawn trim timer raises from a
       copy of the bias current about 50 ns after the hold edge, and the
       bridge of the units is held at its rest level while the switch
       tracks (design notes, Section 1.13).
     - trim (step at 0.1, 0.6 and 1.1 V against the AC capacitance ratio,
       every corner; GO time at ss_cold); trim_timer (GO at 20 to 120 ns,
       every corner)
   * - R20
     - A one-sided trim array adds 0.5% of C_T to the top-plate parasitic.
     - serious
     - Both top plates move, in opposite directions, from a rest level that
       the code sends them away from. The units sit behind a bridge
       capacitor of 4 x 3.3 um, which adds about 26 fF to a top plate, in a
       middle column of the drawn CDAC half (design notes, Sections 4.16 to
       4.19).
     - cdac_step and fullscale on the drawn CDAC, every corner
   * - R21
     - A trim step of 0.1 mV reaches only 3.1 mV, and a tester that rounds
       from a nominal step is left 0.45 mV off.
     - serious
     - A step of 0.17 to 0.25 mV, bisected by the tester with no step value.
       The step is about 0.18 mV, low in its window, because a noisy
       majority at the decisive probe can leave a die one code off
       (design notes, Section 4.19).
     - trim (steps, range); testmode_trimmed (the tester's bisection on
       each sample, every corner); model_trim_residual (1000 dies with the
       comparator noise, every corner); trim_drift
   * - R22
     - CI cost about 232 CPU minutes, near the limit of a 2-core machine, and
       the delayed-clock adc_dc started last and ran alone.
     - fatal for the CI budget
     - Benches made cheaper with every check and sample kept. The
       delayed-clock rows run on a bench entry of their own, queued first
       among the own rows, and make typ runs adc_dc once.
     - the run-time table of the README
   * - R23
     - The select drivers leaked 2.69 uA a switch at ff_hot, which took the
       converter to 22.86 uW there.
     - serious
     - Select driver pfets lengthened to 0.25 um, which cuts their leakage
       from 34 nA to 5 pA a micron at ff_hot (design notes, Section 1.11).
       Small edge stages ramp the select gates over a few ns, and the
       holding devices come in once a gate has switched, because the drawn
       switch coupled each change of mode into the idle pin (Section 4.12).
     - hold_current (outside CI); adc_dc power at ff_hot; stress; testmode
       isolation
   * - R24
     - switch_stress_vds and switch_stress_gate miss at ff_hot by a few tens
       of mV, where the limit equals the supply.
     - minor
     - Both rows carry out_of_reach with the three attempts of design notes
       Sections 1.6 to 1.9, each recorded in doc/attempts, and stay printed
       as unmet.
     - stress, every corner; signoff/pending
   * - R25
     - The model agrees with the transistors to exactly 1 LSB, and no bench
       tells a near-tie from a model error.
     - minor
     - adc_dc prints the residue at decision 10. The model runs its DC set
       without noise and prints its own residues, and a code difference
       counts only more than 0.25 LSB from a transition (design notes,
       Section 3.18). The model scales its held sample by the share that
       the switch's charge leaves at the hold edge, measured in a block run
       of both switches (Section 6.12).
     - model_far_agreement, every corner
   * - R26
     - A near-Nyquist sine through the converter read its third harmonic at
       -65.2 dBc at ss_cold, and no bench measures distortion through the
       conversion.
     - serious
     - The comparator's input pair joins the top plates only while
       converting (comparator_gate), because its gate charge, set by its
       floating source strip, made -71.8 dBc (design notes, Section 1.12).
       The model joins its comparator after the hold in the same way.
     - conversion_distortion and model_sine_agreement at ss_cold, the
       latter met at 0.34 dB in the CI run of 2026-12-26 on commit e93a6f1
       after four attempts (design notes, Sections 6.10 and 6.12)

The table below gives the figures behind each fix. After is the CI run of
2026-12-26 on commit 4724250 with every analog block extracted, and before
is named in each row.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Finding
     - Figure (bench)
     - Before
     - After
   * - R22
     - CPU minutes of a clean-clone CI run (all benches, faults, builds)
     - about 232 (CI run of 2026-12-25 on commit 7a56d09, schematic switch,
       CDAC and bias)
     - 182.0 from time(1) around the whole run, and 178.9 summed over its
       runs (CI run of 2026-12-26 on commit 01cedba, every block drawn)
   * - R22
     - adc_dc at tt, the run of make typ
     - 729 s (clean clone, 2026-12-25)
     - 355 s (CI run on commit 01cedba)
   * - R23
     - Converter power at ff_hot (adc_dc)
     - 22.86 uW (CI run of 2026-12-25 on commit 6c322c1)
     - 13.49 uW
   * - R23
     - Current of one switch in hold at ff_hot (hold_current, outside CI)
     - 2.67 uA (schematic, signoff sim of 2026-12-25)
     - 1.2 nA (extracted switch before the ramped select gates, signoff
       sim of 2026-12-25)
   * - R23
     - Largest current into the idle pin pair at a change of mode
       (testmode, two samples a corner)
     - 414 uA at ff_hot (drawn switch before the ramped select gates,
       signoff sim of 2026-12-25)
     - 17.9 uA at ff_hot, 16.9 at tt, 11.4 at ss_cold
   * - R23, R24
     - Largest drain-source and gate-channel voltage of a thin-oxide device
       at ff_hot (stress)
     - 2.0004 and 2.007 V (schematic switch, 2026-12-25)
     - 1.9954 and 2.0027 V, unmet and out of reach
   * - R25
     - Levels whose codes differ away from a transition (model)
     - 1 at ss_cold (CI run of 2026-12-25, before the hold gain)
     - 0 at every corner, codes equal at ss_cold and ff_hot
   * - R26
     - Third harmonic through the conversion at ss_cold (sine)
     - -65.2 dBc (the review's run, 64 points)
     - -73.86 dBc
   * - R26
     - Model SNDR against the transistors' on the same record (sine)
     - 1.79 dB (signoff sim of 2026-12-25, before the hold gain)
     - 1.08 dB, unmet
   * - drawn
     - Top-plate parasitic over C_T at tt, ss_cold, ff_hot (cdac_step)
     - 0.0151, 0.0130, 0.0179 (extracted CDAC, schematic switch, signoff
       sim of 2026-12-25)
     - 0.0153, 0.0132, 0.0182
   * - drawn
     - Codes at -1.164 V and +1.164 V at ff_hot (fullscale)
     - 6 and 1017 (extracted CDAC, signoff sim of 2026-12-25)
     - 10 and 1014
   * - drawn
     - Sampling path resistance at ss_cold (switch), tracking distortion at
       ss_cold (tracking)
     - 273.8 ohm, -73.2 dBc (schematic switch, CI run of 2026-12-25)
     - 290.2 ohm, -73.05 dBc
   * - drawn
     - Model DNL and INL at tt (model)
     - 0.19 and 0.16 LSB (schematic CDAC, CI run of 2026-12-25)
     - 0.28 and 0.40 LSB
