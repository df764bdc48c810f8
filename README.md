<!-- ------------------------------------------------------------------------
     README.md  thole-sar converter IP
     ------------------------------------------------------------------------ -->

# thole-sar

thole-sar is a 10-bit, 200 kS/s fully differential SAR ADC on SKY130 for the
housekeeping monitor of optical-link transceivers. Its comparator works in the
time domain: a current-starved voltage-to-time converter pair races into a
cross-coupled time-to-digital latch. The input offset of that comparator is the
figure that matters most, so a test mode lets production test measure it on
every die, and a six-bit trim on the top plates lets it null the offset.

Each input is sampled through an LVT select transmission gate and a sampling
transmission gate with a bootstrapped NMOS gate onto the top plate of its half
of a binary CDAC of 512 MIM units. The switch holds in reset and idle, which
keeps its boost capacitor charged, and tracks from the falling edge of clock 0
to that of clock 2 of every frame. The CDAC keeps its common mode at 0.6 V
through the conversion. The conversion controller is SystemVerilog, run in
ngspice through d_cosim, and drives the analog blocks through kit standard-cell
buffers. Every analog block (comparator core, CDAC half, input switch, bias,
the gate between the top plates and the comparator, and the trim timer) is
drawn by a short Magic script, and every bench simulates their extracted
netlists.

## 1. Block diagram

```
 VINP ─┐                                                           ┌─ D[9:0], EOC, UNRES
 VTESTP┴─[select TG]─[sample TG, boosted]─┬─ TOPP ─┐               │  TM_BIT, TM_STROBE
                                          │ CDAC P │ ┌──────────┐  │  TM_DONE, ERR
                                   drivers┴(VREF/0)├─┤comparator├──┤ sar_ctrl
                                          ┌ CDAC N │ │VTC + TDC │  │  CLK, RST_N, SOC
 VTESTN┬─[select TG]─[sample TG, boosted]─┴─ TOPN ─┘ └────┬─────┘  │  TEST, TCOUNT[6:0]
 VINN ─┘                                             bias mirror   │
```

The blocks are one SPICE subcircuit a file.

| Block | File |
|---|---|
| Input select and sampling switch | cells/sample_switch.spice, layout/sample_switch.tcl |
| CDAC half with bottom-plate drivers | cells/cdac_half.spice, layout/cdac_half.tcl |
| Comparator core (VTC pair, TDC latch, hold latch) | cells/comparator_core.spice, layout/comparator_core.tcl |
| Comparator input gate (series and shunt TGs, control chain) | cells/comparator_gate.spice, layout/comparator_gate.tcl |
| Starve bias | cells/bias.spice, layout/bias.tcl |
| Trim timer (delay of the trim move after the hold edge) | cells/trim_timer.spice, layout/trim_timer.tcl |
| Top level | cells/thole_sar.spice |
| Controller | rtl/sar_ctrl.sv, rtl/sar_ctrl_cosim.sv |

Every analog block is drawn. The core's four input
devices (two 6/2 a side, each folded into two 3/2 fingers) sit in one row
A A B B B B A A between dummies, inside a substrate tap ring, on one shared
source node. The channels, detectors, TDC latch and hold latches are mirrored
about the axis of the row, and the clock buffers and the valid path sit on
it. The layout measures 2628 um2 and is shown in
doc/comparator_core_layout.png.

The CDAC half places its 512 units on 22 by 24 sites inside a ring of dummy
units with both plates on vss, eleven columns either side of a middle column
that holds the offset trim. Each half of G8 to G3 is mirrored about both
axes of the array, so its centroid is the centre, where G2, G1, G0 and the
fixed unit sit among 16 dummies in a block of six by four sites, split by
the middle column. The top plate is joined by a metal4 strip over each
array column and a bus along the top edge. The bottom-plate lines run on
metal1 in a channel beside each column, never under the top plate's
routing, down to one metal2 bus a net and the row of 17 drivers along the
lower edge.

The bridge capacitor sits at the top of the middle column, with its MIM
contact on the top-plate bus, and the trim units stack below it, from t4 to
t5, each group on one metal3 plate whose line runs in the column's own
channel. The bridge is one metal4 strip over the trim MIMs, with a vss strip
on either side that keeps it clear of the top-plate strips of the
neighbouring columns, and it leaves through the bottom of the ring on
metal4 for the reset TG. The seven trim drivers and the reset TG with its
inverter form a second row below the first. The layout measures 21193 um2
(signoff run of signoff/cdac_half.toml, 2026-12-26) and is shown in
doc/cdac_half_layout.png.

The switch places the select TGs and the sampling pairs in one row with the
bootstrap, and the holding devices of the select drivers and the select pfets
in a second row. The edge stages and hold enables of each select driver,
which ramp the select gates over a few nanoseconds at a change of mode, have
a row of their own above. Each sampling pair is two fingers about one
0.29 um top-plate strip, and the two pairs join on one short metal2 line, so
the top plate carries 2.4 fF of wiring. The
thick-oxide devices and the 14 um boost MIM come from the kit's generators.
The bias is twelve straight 0.35 x 95 um res_high_po segments side by side,
the 0.5/8 diode and the two 23 um MIMs. The layouts measure 4197 um2 and
4078 um2 and are shown in doc/sample_switch_layout.png and
doc/bias_layout.png (signoff run of each configuration, 2026-12-25).

The comparator input gate places its series and shunt TGs in two short rows,
nfets below and pfets in an n-well above, each row one diffusion
(topp, series gate, inp, shunt gate, inn, series gate, topn) mirrored about
the shunt's gate. Each top-plate and input strip joins its partner in the
other row on one straight metal1 line, with the nfet gates leaving downwards
and the pfet gates upwards, so no control net runs beside those lines. Every
track spans the axis symmetrically, and join and series_b rise to the upper
channel on a pair of metal3 risers, one each side. The control chain sits
below the lower channel. In the extraction topp and topn each carry 0.87 fF
of wiring and see the same capacitance to every net, and so do inp and inn.
The layout measures 361 um2 and is shown in doc/comparator_gate_layout.png
(signoff run of signoff/comparator_gate.toml, 2026-12-25).

The trim timer is drawn like a standard cell, nfets below and pfets in an
n-well above, with its 0.5/8 current source in a row of its own underneath.
Each pfet lies over the nfet that shares its gate, on one poly line across the
gap between the rows, and their drains meet on one metal1 link in that gap.
Short local-interconnect lines at three heights in the gap join each link to
the gates it drives, so no net leaves the devices it serves. The 3.5 x 3.5 um
ramp MIM comes from the kit's generator and lies over the rows with its bottom
plate on vss, and substrate and well taps end the rows. The ramp node carries
3.8 fF of wiring, so the extracted timer raises GO 52.4 ns after the hold edge
at tt, against 44.8 to 45.0 ns for its schematic (timer bench, tt, extracted
and schematic timer, signoff sim of 2026-12-26). The layout measures 46.7 um2
and is shown in doc/trim_timer_layout.png (signoff run of
signoff/trim_timer.toml, 2026-12-26).

## 2. Results

The table below gives every figure from the CI run (`.ci/run` on a clean
clone of main) of 2026-12-26 on commit e93a6f1. The CI run on commit
6be1ca4, with the same design, printed the same worst figure for every row.
Every analog block is its extracted layout (capacitance only) in every
bench, and the top level and kit buffers are schematics. The model rows come from the real-number model
with this corner's parameters. Offset sigma is taken over 30 fixed-seed
mismatch samples a corner, and the offset before trim is the comparator
core's.

| Figure | Bench | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Comparator offset sigma, before trim | offset | at most 3 (stretch 1.5) | 1.170 | 1.169 | 1.165 | mV |
| Comparator offset with no mismatch | offset | at most 0.5 | 0.068 | 0.049 | 0.088 | mV |
| Offset left by the tester's trim, two samples | testmode | at most 0.25 | 0.094, 0.094 | 0.094, 0.031 | 0.031, 0.031 | mV |
| Largest offset left by the trim over 1000 dies, with noise (model) | model | at most 0.25 | 0.239 | 0.222 | 0.244 | mV |
| Drift of a die trimmed at 27 C and 1.8 V, tt process, two samples | drift | at most 0.25 | 0.005, 0.055 | | | mV |
| Trim step, smallest / largest of the code pairs -32/-31, -1/0, 0/1, 30/31 | trim | 0.17 to 0.25 | 0.186 / 0.198 | 0.186 / 0.206 | 0.186 / 0.191 | mV |
| Trim range at codes 31 and -32 | trim | at least 5 each way | 5.71 | 5.74 | 5.66 | mV |
| Trim step at 0.1, 0.6 and 1.1 V against VREF C_eff/(C_T + Cp) | trim | at most 2 | 0.45 | 0.35 | 0.57 | % |
| Hold edge to the trim move (GO) | trim | at most 100 at ss_cold | | 80.8 | | ns |
| 1 mV decided correctly, both signs | decide | 1 | 1 | 1 | 1 | |
| Clock edge to valid at 1 mV | decide | at most 178.5 | 29.9 | 124.7 | 14.6 | ns |
| Code error, eight DC levels | adc_dc | at most 2 at tt, 3 at every corner | 0.51 | 0.43 | 0.50 | LSB |
| Unresolved decisions, all conversions | adc_dc | 0 | 0 | 0 | 0 | |
| Slowest clock edge to valid, all decisions | adc_dc | at most 178.5 | 30.6 | 128.3 | 15.1 | ns |
| Power, VDDA and VREF at 200 kS/s | adc_dc | at most 20 at tt | 9.35 | 8.19 | 14.25 | uW |
| Test-mode 50% point against the 511-to-512 transition, two samples | testmode | at most 1 | 0.25, 0.25 | 0, 0.25 | 0.25, 0 | mV |
| Current into the idle pin pair at a change of mode, two samples | testmode | at most 100 | 15.8, 16.1 | 10.7, 10.7 | 18.2, 17.8 | uA |
| Comparator input-referred noise (estimate from .noise) | noise | at most 0.3 | 0.168 | 0.121 | 0.206 | mV |
| Code at -1.164 V / +1.164 V | fullscale | not 0 / not 1023 | 9 / 1015 | 9 / 1014 | 8 / 1016 | |
| Top-plate parasitic over C_T, trim included | cdac_step | at most 0.025 | 0.0187 | 0.0164 | 0.0217 | |
| Tracking distortion, 99 kHz full-scale sine, 100 ohm source a pin | tracking | at most -70 | | -73.02 | | dBc |
| Third harmonic through the conversion, 87.5 kHz sine, 16 frames | sine | at most -72 | | -74.34 | | dBc |
| Largest drain-source / gate-channel voltage, thin oxide | stress | at most 1.98 (unmet) | 1.817 / 1.819 | 1.636 / 1.652 | 1.995 / 2.003 | V |
| Code error, controller clock 1.6 ns behind CLK | adc_dc_late | at most 3 at ff_hot | | | 0.50 | LSB |
| SNDR, 99.8 kHz sine at full scale minus 1 dB (model) | model | at least 56 (stretch 59) | 60.48 | 60.54 | 60.19 | dB |
| Model against transistors, DC code set | model | at most 1 | 1 | 0 | 1 | LSB |
| Levels whose codes differ more than 0.25 LSB from a transition | model | 0 | 0 | 0 | 0 | |
| Model SNDR against the transistors' on the 16-frame sine | sine | at most 0.5 | | 0.34 | | dB |
| DNL / INL of the model, ramp histogram | model | DNL at most 0.5 at tt | 0.28 / 0.34 | 0.28 / 0.33 | 0.31 / 0.37 | LSB |

The controller's own figures from the same run are below. The flow's figures
are the worse of its slow and fast corners, with a 5% derate.

| Figure | Bench | Limit | Value | Unit |
|---|---|---|---|---|
| Controller bench failures, unknown outputs | logic | 0 | 0, 0 | |
| Setup slack | flow | at least 0 | 6.28 | ns |
| Hold slack | flow | at least 0 | 0.13 | ns |
| Detailed-route violations | flow | 0 | 0 | |
| Logic power, ff corner, default activity | flow | reported | 39.8 | uW |
| Clock insertion delay, ss corner | flow | at most 1.1 | 1.01 | ns |

The tracking distortion holds for the bench's 100 ohm source a pin. With
1 kohm a pin it misses -70 dBc at every corner and is worst at ff_hot
(datasheet, Section 4.2).

The power at ss_cold and ff_hot is printed by the same run but judged only at
tt. At ff_hot it was 22.86 uW in the CI run of 2026-12-25 on commit 6c322c1,
when the select drivers' pfets leaked (design notes, Section 1.11). The
figures of the block benches and of the review findings are in Sections 4
and 6 of doc/design_review.rst.

Each drawn block has a configuration of its own, and each gave SIGNOFF PASS
in the same CI run: zero errors in the kit's KLayout deck and in Magic's
full rules, an LVS match in netgen, and the block's own row on its
extraction at all three corners. Its neighbours are schematics in those
runs. The table gives the row's worst figure and the block's area and
extracted wiring.

| Block | Own row | Limit | Worst figure | Area, um2 | Wiring, fF |
|---|---|---|---|---|---|
| comparator_core | 1 mV decided correctly, both signs | 1 | 1 | 2628 | 397 |
| cdac_half | top-plate parasitic over C_T | at most 0.025 | 0.0200 (ff_hot) | 21193 | 2374 |
| sample_switch | sampling path resistance | at most 300 ohm | 290.2 (ss_cold) | 4197 | 648 |
| bias | VTC relative sensitivity | at least 10 1/V | 14.6 (ff_hot) | 4078 | 119 |
| comparator_gate | series gates closed after join | at most 60 ns | 29.8 (ss_cold) | 361 | 37 |
| trim_timer | GO rising after the hold edge | 20 to 120 ns | 37.7 (ff_hot), 81.1 (ss_cold) | 47 | 13 |

## 3. Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | Signal, 0 to 1.2 V each about 0.6 V |
| VTESTP, VTESTN | in | Test-mode DC |
| VREF | in | 1.2 V reference |
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VDDD, VSSD | supply | Logic supply |
| CLK | in | 2.8 MHz |
| RST_N | in | Asynchronous reset, active low, held low at power-up until VDDD and CLK are stable |
| SOC | in | Start of conversion or test burst, sampled in clock 13 |
| TEST | in | Test mode, must be driven |
| TCOUNT[6:0] | in | Test decisions a burst, 4 to 64 |
| TRIM[5:0] | in | Offset trim code, two's complement, taken with SOC, 0 after reset |
| D[9:0], EOC | out | Result and its strobe |
| UNRES | out | A decision of this result or this test strobe was unresolved |
| TM_BIT, TM_STROBE, TM_DONE | out | Test decision stream |
| ERR | out | TCOUNT out of range in test mode |

A conversion takes 14 clocks: three of sampling, ten decisions and one of
output. The switch tracks from the falling edge of clock 0 to that of clock 2.
In test mode the CDAC is held at midscale, the test pins are sampled, and
TCOUNT frames of 4 clocks each give one comparator decision on TM_BIT with
TM_STROBE. The tester steps the DC on VTESTP and VTESTN to find the 50% point,
and must reject every burst in which UNRES came with a strobe. At a change
between conversion and test, both select TGs are open for one clock before
the new one closes, and both are open in reset, so the two pin pairs are
never joined.

TRIM moves both top plates in opposite directions by a capacitor ratio,
about 50 ns after the hold edge, when the trim timer raises GO. A code k
corrects k + 1/2 steps of about 0.18 mV. The tester bisects TRIM over six
bursts of 64 decisions with the test pins at zero difference, keeping each
probe whose burst reads mostly 0, and takes the next code up. The datasheet
(Section 9.3) gives the procedure.

## 4. Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen,
KLayout, Python 3, the sky130A PDK under `$PDK_ROOT` and the `signoff`
command, which is the project's sign-off. `make plots` also needs matplotlib
(`python3 -m pip install matplotlib`). Only a last line of SIGNOFF PASS
from `signoff run` is signed off. The present verdict of the converter is
SIGNOFF OPEN, with the open rows in signoff/pending.

    make typ      # converts the eight DC levels at tt and prints the codes
    make check    # unit tests of the code fit, the spectrum, the flow reader and the controller testbench

The make targets are listed below.

| Target | What it prints | CPU minutes |
|---|---|---|
| all | nothing; builds the controller for d_cosim and draws the core, CDAC half, switch, bias, gate and trim timer into build/layout | under 0.5 |
| typ | adc_dc at tt: the codes of the eight levels, code error, power, unresolved decisions and slowest clock-to-VALID | 16.8 |
| corners | the same at tt, ss_cold and ff_hot | 50.5 |
| offset SEED=7 | offset sigma over 30 mismatch draws from seed 7 at tt, with the offset of each draw | 7.0 |
| core | DRC, LVS and extraction of the drawn core and its decide row at every corner (signoff run of signoff/comparator_core.toml) | under 0.5 |
| cdac | DRC, LVS and extraction of the drawn CDAC half, its top-plate row at every corner and its LVS fault (signoff run of signoff/cdac_half.toml) | under 0.5 |
| switch | the same for the switch with its resistance row (signoff/sample_switch.toml) | under 1 |
| bias | the same for the bias with its VTC sensitivity row, the core on its schematic (signoff/bias.toml) | under 0.5 |
| gate | the same for the comparator gate with its closing row, the top plates and core on their schematics (signoff/comparator_gate.toml) | under 1 |
| timer | the same for the trim timer with its two delay rows, the bias on its schematic (signoff/trim_timer.toml) | under 1 |
| testmode | test-mode 50% point against the 511-to-512 transition and the tester's trim at tt, two mismatch samples | 65.8 |
| model | the model bench at tt: sndr_db, agree_lsb, far_mismatches, inl_lsb, dnl_lsb and the trim residual over 1000 dies, with the block figures behind them | 17.1 |
| sine | the sine bench at ss_cold: third harmonic of the converter on transistors as code plus residue, SNDR of transistors and model on the same 16 frames | 33.0 |
| flow | the controller through ORFS on sky130hd from scratch in build/flow: setup and hold slack, route violations, logic power and clock insertion delay | 3.2 |
| layout, plot | draws every block, renders doc/NAME_layout.png for each | under 0.5 |
| plots PLOTS="vtc dc" | vtc_curve at tt, then the datasheet plots named in PLOTS (vtc, dc, offset, model) from the recorded runs; needs matplotlib | 2 and the runs it reads |
| crossings | block benches at the four range crossings, outside CI | not timed |
| idle | first conversion after 1 ms of idle at ff_hot, outside CI | 109 |
| logic, check | the controller bench around the model in Icarus; check adds the unit tests | under 0.5 |

The CPU minutes of idle are from its run of 2026-12-26, and the others from
the run times of the last CI run (Section 5), one ngspice thread a run.

The controller's flow (flow/config.mk and flow/constraint.sdc) takes its
Liberty at two corners, ss at -40 C and 1.60 V and ff at -40 C and 1.95 V.
At 1.60 V the cells are slower cold than hot. Every port budget counts from
the CLK pin, because the comparator is clocked from that pin ahead of the
controller's clock tree. After routing, each corner is timed alone in
OpenSTA on the extracted parasitics with a 5% derate. The figures are given
in the table below.

| Figure | What it is |
|---|---|
| setup_slack_ns, hold_slack_ns | worse of the two corners, recovery and removal included |
| route_violations | violations left by the detailed router |
| power_uw | total at the ff corner with OpenSTA's default activity (0.1 toggles a clock period on every input) |
| clock_insertion_ns | largest clock latency from the CLK pin to a register clock pin at the ss corner |

The delayed-clock rows run adc_dc with the controller's clock 1.6 ns behind
CLK, the 1.1 ns bound of clock_insertion_ns plus 0.5 ns.

CI runs `.ci/run`, which builds from source, runs `make check`, runs
`signoff run` on every configuration in signoff/ and prints signoff/pending.

## 5. Run time

The table gives the time of each bench in the CI run of 2026-12-26 on
commit 6be1ca4, the last clean-clone run, summed over its runs from the
first and last file of each run's folder. Every ngspice run is one thread,
and signoff ran about eight at once on 8 cores, so the figures are close to
CPU minutes. The model and sine commands run their transistor set beside
their block runs, so for part of their time they use two threads. The runs
sum to 524.0 minutes, longest first below. The CPU time of the whole run,
from time(1) around `.ci/run` with builds, unit tests and signoff itself,
was 528.7 minutes (31524 s user and 195 s system) in 103.5 minutes of wall
time. On a 2-core machine this comes to about 264 minutes, over the 120
minutes of CI, and the run is over its budget of 200 CPU minutes (Section
6). The same design took 302.7 CPU minutes in the CI run on commit e93a6f1
on a faster machine.

| Bench | Runs | Minutes |
|---|---|---|
| testmode | 6 (2 samples a corner) | 196.9 |
| model | 3 | 51.7 |
| adc_dc | 3 (one a corner) | 50.5 |
| sine | 1 (ss_cold) | 33.0 |
| fault gate_join_select (sine at ss_cold) | 1 | 32.8 |
| tracking | 1 (ss_cold) | 24.9 |
| offset | 93 (nominal and 30 samples a corner) | 20.9 |
| drift | 2 (samples at tt) | 18.0 |
| fullscale | 3 | 16.6 |
| powerup | 3 | 16.3 |
| adc_dc_late (delayed clock at ff_hot) | 1 | 16.1 |
| fault cdac_group_units (model at tt) | 1 | 15.8 |
| trim | 3 | 10.4 |
| hold_idle | 3 | 4.1 |
| block configurations (core, CDAC half, switch, bias, gate, timer) | 18 | 4.1 together |
| flow (two threads) | 1 | 3.2 |
| fault trim_timer_capacitor (trim at ss_cold) | 1 | 3.2 |
| switch, noise, decide, cdac_step, vtc_op, logic and the faults on vtc_op and logic | | 2.8 together |
| stress | 3 | 2.5 |

## 6. Open items

Every part of the specification is built, and every locked row is met. Two
own rows are measured misses and stand in signoff/pending. The drain-source
and gate-channel stress of the switch's thin-oxide devices at ff_hot read
1.995 V and 2.003 V against 1.98 V, which equals the supply there. Both rows
are out of reach with their three recorded attempts in doc/attempts.

The CI run is over its budget of 200 CPU minutes (Section 5). The trim added
about a third to the cost of every converter bench and 60% to a testmode
run, whose samples now run the tester's bisection (design notes, Sections
1.14 and 3.27). Run times also differ by up to a factor of two between
machines, so signoff/thole_sar.toml doubles every bench's time-out.

The first conversion after 1 ms of idle is run by `make idle` outside CI. In
its run of 2026-12-26 at ff_hot, with every analog block extracted, it read
252 like the conversion after it, as recorded in Section 4 of doc/design_review.rst. Design failures met so
far are in doc/design_notes.rst, and the findings of the design review with
the runs that cover them in doc/design_review.rst.
