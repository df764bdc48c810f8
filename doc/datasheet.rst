.. ---------------------------------------------------------------------------
.. datasheet.rst  thole-sar converter datasheet
.. ---------------------------------------------------------------------------

=========================================================
thole-sar 10-bit 200 kS/s differential SAR ADC datasheet
=========================================================

1. Description
==============

thole-sar is a 10-bit, 200 kS/s fully differential SAR ADC on SKY130 for the
housekeeping monitor of optical-link transceivers, where it converts laser
bias, received power, temperature and supply. Each input is sampled onto the
top plate of its half of a binary CDAC of 512 MIM units, whose common mode
stays at 0.6 V through the conversion. The comparator works in the time
domain. A current-starved voltage-to-time converter (VTC) pair discharges two
nodes at rates set by the two inputs, and a cross-coupled time-to-digital
latch decides which node crossed first. The input offset of this comparator
is the figure that matters most, so a test mode lets production test measure
it on every die.

The sampling path of each input is an LVT select transmission gate, which
chooses the signal or the test pin, in series with a sampling transmission
gate whose NMOS gate is bootstrapped. The conversion controller is
SystemVerilog. It drives the switch and the CDAC through kit
standard-cell buffers on the analog supply.

1.1 Block diagram
-----------------

::

   VINP ─┐                                                           ┌─ D[9:0], EOC, UNRES
   VTESTP┴─[select TG]─[sample TG, boosted]─┬─ TOPP ─┐               │  TM_BIT, TM_STROBE
                                            │ CDAC P │ ┌──────────┐  │  TM_DONE, ERR
                                     drivers┴(VREF/0)├─┤comparator├──┤ sar_ctrl
                                            ┌ CDAC N │ │VTC + TDC │  │  CLK, RST_N, SOC
   VTESTN┬─[select TG]─[sample TG, boosted]─┴─ TOPN ─┘ └────┬─────┘  │  TEST, TCOUNT[6:0]
   VINN ─┘                                             bias mirror   │

1.2 Blocks
----------

Every analog block is simulated as its extracted layout, with the
capacitance of its wiring and no wire resistance. The top level and the kit
buffers are schematics. The table lists each block with its netlist and the
form in which the benches of this datasheet simulate it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Block
     - Netlist
     - Simulated as
   * - Comparator core (VTC pair, TDC latch, hold latch)
     - cells/comparator_core.spice
     - Extracted layout (capacitance only), drawn by layout/comparator_core.tcl
   * - Comparator input gate (series and shunt TGs, control chain)
     - cells/comparator_gate.spice
     - Extracted layout (capacitance only), drawn by layout/comparator_gate.tcl
   * - Starve bias
     - cells/bias.spice
     - Extracted layout (capacitance only), drawn by layout/bias.tcl
   * - Input select and sampling switch
     - cells/sample_switch.spice
     - Extracted layout (capacitance only), drawn by layout/sample_switch.tcl
   * - CDAC half with bottom-plate drivers
     - cells/cdac_half.spice
     - Extracted layout (capacitance only), drawn by layout/cdac_half.tcl
   * - Trim timer (delay of the trim move after the hold edge)
     - cells/trim_timer.spice
     - Extracted layout (capacitance only), drawn by layout/trim_timer.tcl
   * - Top level and logic buffers
     - cells/thole_sar.spice
     - Schematic with kit standard-cell transistors
   * - Controller
     - rtl/sar_ctrl.sv
     - RTL in Icarus through ngspice d_cosim

2. Pins and timing
==================

2.1 Pins
--------

The pins of the converter are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - in
     - Signal, 0 to 1.2 V each about a 0.6 V common mode
   * - VTESTP, VTESTN
     - in
     - Test-mode DC, same range as the signal
   * - VREF
     - in
     - 1.2 V reference
   * - VDDA, VSSA
     - supply
     - Analog supply of the switch, CDAC, comparator, bias and logic buffers
   * - VDDD, VSSD
     - supply
     - Logic supply of the controller
   * - CLK
     - in
     - 2.8 MHz clock
   * - RST_N
     - in
     - Reset, active low, held low at power-up until VDDD and CLK are
       stable (Section 2.4)
   * - SOC
     - in
     - Start of a conversion or of a test burst
   * - TEST
     - in
     - Test mode when high, must be driven
   * - TCOUNT[6:0]
     - in
     - Test decisions a burst, 4 to 64, must be driven
   * - TRIM[5:0]
     - in
     - Offset trim code, two's complement, -32 to 31, must be driven
   * - D[9:0]
     - out
     - Result, offset binary, with the 511-to-512 transition at zero input
   * - EOC
     - out
     - High for one clock when a new result is on D
   * - UNRES
     - out
     - A decision of this result, or this test decision, was unresolved
   * - TM_BIT, TM_STROBE
     - out
     - Test decision and its strobe
   * - TM_DONE
     - out
     - High with the last strobe of a burst
   * - ERR
     - out
     - TCOUNT was out of range when a test burst was requested

2.2 Conversion frame
--------------------

A conversion takes a frame of 14 clocks (5.0 us), so SOC held high gives
exactly 200 kS/s. Clock k of a frame starts at its k-th rising edge, counted
from 0. The comparator evaluates while CLK is high and resets while it is low.
The controller captures each decision at the falling edge and steps the CDAC
at the same edge, so the CDAC settles during the low half period. The table
gives the clocks of a conversion frame.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Clock
     - Conversion frame
   * - 0
     - SOC, TEST, TCOUNT and TRIM were taken at the rising edge that starts
       it. The switch starts tracking at its falling edge.
   * - 1, 2
     - Tracking. The switch holds from the falling edge of clock 2, which
       gives 2 clocks (714 ns) of tracking. The trim units move about 50 ns
       after the hold edge (Section 9.3).
   * - 3
     - Decision 1 (MSB), on the sampled charge alone. The falling edge
       captures it and makes the G8 step.
   * - 4 to 12
     - Decisions 2 to 10, each after its CDAC step. Decision k is taken in
       clock k + 2. The falling edge of clock 12 captures decision 10 and
       returns the CDAC to midscale.
   * - 13
     - D and UNRES change and EOC rises at the rising edge that starts it.
       The rising edge that ends it takes SOC for the next frame, and EOC
       falls.

A test frame is clocks 0 to 3 of a conversion frame with the CDAC held at
midscale and the select TGs on the test pins, so each test decision is the
twin of an MSB decision. A burst of TCOUNT test frames follows an SOC taken
with TEST high.

2.3 Pin timing
--------------

SOC, TEST and TCOUNT are read, and every output changes, at a rising edge of
CLK. The table gives the edges.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Pin
     - Read or changed
   * - SOC
     - Read at every rising edge in idle, at the edge that ends clock 13 of a
       conversion, and at the edge that ends the last test frame of a burst.
       An SOC during a frame is ignored.
   * - TEST, TCOUNT, TRIM
     - Read with SOC only. TCOUNT is checked only when TEST is high.
   * - D, UNRES (conversion)
     - Change at the edge that starts clock 13 and hold until the same edge
       of the next conversion, 13 clocks after the SOC edge.
   * - EOC
     - High during clock 13.
   * - TM_BIT, TM_STROBE, UNRES (test)
     - Change at the edge that ends clock 3 of each test frame. TM_STROBE is
       high for one clock.
   * - TM_DONE
     - High with the last TM_STROBE of a burst.
   * - ERR
     - Set at an SOC taken with TEST high and TCOUNT outside 4 to 64, which
       starts no burst. It is cleared at the next SOC that is taken.

The controller's flow constrains SOC, TEST, TCOUNT, TRIM and RST_N to
arrive at most 71.4 ns (20% of the period) after a rising edge of CLK, and
every output to be taken at most 71.4 ns before the next rising edge, with a
5% derate at its slow and fast corners (Section 4.6). The comparator outputs
reach the controller from the hold latch within the high phase and are
captured at the falling edge.

2.4 Reset
---------

RST_N low resets the controller asynchronously. In reset the switch holds,
both select TGs are open, the CDAC is at midscale, the trim code is 0 and
every output is low. The switch also holds in idle, which keeps its boost
capacitor charged for the first frame.

RST_N must be held low while the supplies come up and released only once
VDDD and CLK are stable. The controller's flops can power up in a state that
only RST_N leaves, in which SOC starts nothing and no EOC or TM_STROBE comes.

RST_N is released through a two-flop synchroniser on the rising edge of
CLK, so the controller leaves reset on the second rising edge after RST_N
rises and takes its first SOC at the third. A release near an edge therefore
reaches every flop of the controller on the same edge, even with SOC and TEST
high.

2.5 Change of mode
------------------

At a change between conversion and test, the first rising edge opens both
select TGs and the next one closes the new select. The two pin pairs are
therefore never joined. The first frame after a change tracks the new pins
for 1.5 clocks (536 ns) rather than 2.

3. Operating conditions
=======================

The converter is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Unit
   * - VDDA, VDDD
     - 1.62 to 1.98
     - V
   * - Temperature
     - -40 to 85
     - C
   * - VREF
     - 1.2
     - V
   * - CLK
     - 2.8
     - MHz
   * - VINP, VINN, VTESTP, VTESTN
     - 0 to 1.2, common mode 0.6
     - V

Every figure is given at the three corners below, which the specification
sets. VREF and the clock come from the testbench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

4. Electrical characteristics
=============================

4.1 Source of the figures
-------------------------

Unless a table says otherwise, the figures come from the CI run of
2026-12-26 on commit 4724250 (``.ci/run`` on a clean clone of main), in which
every analog block is simulated as its extracted layout. The offset trim
came after that run. The CI run of 2026-12-26 on commit e93a6f1 simulates
it, and the README gives every figure of that run, the trim's in Section
4.8 here. The run ended
SIGNOFF OPEN for the converter, with only the rows of Section 11 unmet, and
SIGNOFF PASS for each of the five block configurations. The netlist column
names what was simulated:

- core: the extracted comparator core and bias,
- switch: the extracted input select and sampling switch with its kit
  buffers,
- path: the extracted switch, CDAC half, bias and core, without the
  comparator input gate and the controller,
- converter: every analog block extracted, the kit buffers from their SPICE
  netlists, and the controller RTL where the bench runs it,
- block: the own run of a block configuration, with that block extracted
  (Section 4.7),
- partial: the extracted core with the other blocks as schematics, in the
  older runs of 2026-12-25 that a table names,
- model: the real-number SystemVerilog model.

Offset sigma is taken over 30 fixed-seed mismatch samples a corner. A row
that the specification or the project sets at fewer corners leaves the others
blank.

4.2 Converter
-------------

The converter figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 9 9 9 6 11

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Code error, eight DC levels after gain and offset removal
     - adc_dc
     - 2 at tt, 3 at every corner
     - 0.52
     - 0.39
     - 0.43
     - LSB
     - converter
   * - Unresolved decisions in 90
     - adc_dc
     - 0
     - 0
     - 0
     - 0
     -
     - converter
   * - Slowest clock edge to VALID, all decisions
     - adc_dc
     - 178.5
     - 30.6
     - 128.4
     - 15.2
     - ns
     - converter
   * - Codes at -1.164 V and +1.164 V, CI run of 2026-12-26 on commit
       e93a6f1, with the trim
     - fullscale
     - not 0, not 1023
     - 9, 1015
     - 9, 1014
     - 8, 1016
     -
     - converter
   * - Tracking distortion, 99 kHz full-scale sine, 100 ohm source a pin
     - tracking
     - -70
     -
     - -73.05
     -
     - dBc
     - path
   * - Conversion distortion, third harmonic of a 16-frame 87.5 kHz sine at
       full scale minus 1 dB, read as code plus the residue at decision 10
     - sine
     - -72
     -
     - -73.86
     -
     - dBc
     - converter
   * - First code after power-up against the same level later
     - powerup
     - 1
     - 0
     - 0
     - 0
     - LSB
     - converter
   * - First code after 1 ms of idle against the next (``make idle``)
     - idle
     - 1
     -
     -
     - 0
     - LSB
     - converter
   * - SNDR, near-Nyquist sine (99.8 kHz, full scale minus 1 dB)
     - model
     - 56 (stretch 59)
     - 60.55
     - 60.46
     - 60.18
     - dB
     - model
   * - Model against transistors, DC code set
     - model
     - 1
     - 1
     - 0
     - 0
     - LSB
     - converter, model
   * - DC levels whose codes differ with the transistor residue more than
       0.25 LSB from a transition
     - model
     - 0
     - 0
     - 0
     - 0
     -
     - converter, model
   * - Model SNDR against the transistors' on the 16-frame sine record,
       CI run of 2026-12-26 on commit e93a6f1
     - sine
     - 0.5
     -
     - 0.34
     -
     - dB
     - converter, model
   * - Hold gain, held top-plate difference against the input, less 1
     - model
     -
     - -569
     - -476
     - -666
     - ppm
     - converter
   * - DNL, ramp histogram of 32 hits a code
     - model
     - 0.5 at tt
     - 0.28
     - 0.28
     - 0.31
     - LSB
     - model
   * - INL, ramp histogram of 32 hits a code
     - model
     -
     - 0.40
     - 0.29
     - 0.39
     - LSB
     - model

The idle figure is from its run of 2026-12-26 at ff_hot outside CI (signoff
sim of idle on commit 4724250, every analog block extracted).

The tracking row holds for the bench's source of 100 ohm a pin, and with
that source it is judged at ss_cold only, where the sampling path has its
highest resistance. With 1 kohm a pin the tracking distortion misses -70 dBc
at every corner and is worst at ff_hot, where it read -65.54 dBc (tracking
deck with 1 kohm a pin, path netlist, signoff sim at ff_hot of 2026-12-26 on
commit 37455b9, outside CI).

The third harmonic of the converter is largest at ss_cold, so the sine bench
runs there only. It runs the transistor record and the model's record of the
same 16 frames, both without device noise, and the SNDR of the two must agree
within 0.5 dB. They read 61.95 dB on transistors and 60.87 dB in the model,
which misses the limit (Section 11).

The model figures come from the model bench of the same CI run. At each
corner it simulates the extracted blocks for the comparator core (VTC gain,
offset and regeneration), the sampling path (resistance against input
voltage), the held sample of both switches (hold gain), the top plate with
the comparator joined and apart (C_T, Cp and the comparator's share) and the
comparator noise (.noise). It writes these into the model and runs the
model's sine, ramp and DC records in Icarus with the controller RTL in the
loop. The hold gain is read 100 ns after each hold edge over five inputs from
-1.1 to +1.1 V, and the model scales its held sample by it, because the
charge that the switch takes at the hold edge grows with the sample (design
notes, Section 6.12). The noise of the model is the .noise estimate of
Section 8, drawn from a fixed seed. The DNL and INL of the ramp are dominated
by that noise. With the noise set to zero the DNL read 0.09 LSB (model bench,
tt, signoff sim of 2026-12-25). The agreement is the largest code
difference from the transistor DC set that the model bench runs itself at
the same corner, with both sides noiseless. A level that converts to another
code within 0.25 LSB of a transition on transistors counts there but not in
the row of far levels.

4.3 Comparator
--------------

The comparator figures are listed below. The VTC gain and channel delay rows
come from ``make plots`` of 2026-12-25 (signoff sim of vtc_curve at tt), and
the other rows from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 9 9 9 6 11

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Input offset sigma before trim
     - offset
     - 3 (stretch 1.5)
     - 1.170
     - 1.169
     - 1.165
     - mV
     - core
   * - Input offset with no mismatch
     - offset
     - 0.5
     - 0.068
     - 0.049
     - 0.088
     - mV
     - core
   * - 1 mV of either sign decided correctly
     - decide
     - 1
     - 1
     - 1
     - 1
     -
     - core
   * - Clock edge to VALID at 1 mV, first decision from rest
     - decide
     - 178.5
     - 29.9
     - 124.7
     - 14.6
     - ns
     - core
   * - Input-referred noise, an estimate from .noise
     - noise
     - 0.3
     - 0.168
     - 0.121
     - 0.206
     - mV rms
     - core
   * - Channel current at 0.6 V
     - vtc_op
     -
     - 2.72
     - 0.50
     - 6.76
     - uA
     - core
   * - Relative sensitivity (1/I) dI/dVin
     - vtc_op
     - at least 10
     - 19.9
     - 28.1
     - 14.6
     - 1/V
     - core
   * - Starve capacity over the input device current
     - vtc_op
     - at least 2
     - 23.7
     - 106.6
     - 11.4
     -
     - core
   * - VTC gain, channel time difference between -1 mV and +1 mV
     - vtc_curve
     -
     - 281
     -
     -
     - ps/mV
     - partial
   * - Channel delay at zero input, clock edge to X at VDD/2
     - vtc_curve
     -
     - 16.4
     -
     -
     - ns
     - partial
   * - Clock edge to VALID at zero input, steady clocking
     - vtc_curve
     -
     - 25.8
     -
     -
     - ns
     - partial
   * - Clock edge to VALID at zero input, first decision from rest
     - vtc_curve
     -
     - 30.4
     -
     -
     - ns
     - partial

The first decision from the operating point is slower than the decisions
that follow it, because the internal nodes of the discharge channels start
from their rest levels, which a reset phase of 178 ns does not restore. A
copy of the vtc_curve deck that probed the shared source of the channels
read 0.41 V before the first decision and 0.18 V before the later ones (tt,
2026-12-25). The MSB of a conversion and every test decision follow a stop
of the comparator clock (four clocks between conversions, three between test
decisions), and can be slower in the same way. The decide bench takes its
first decision from the operating point too, so its delay row covers this
case. The VTC curve of Section 10 shows steady clocking.

4.4 Sampling path and CDAC
--------------------------

The figures of the sampling path and the CDAC are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 9 9 9 6 11

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Select and sampling TG in series, worst over 0 to 1.2 V
     - switch
     - 300
     - 146.7
     - 290.2
     - 118.1
     - ohm
     - switch
   * - Top-plate droop over a 4.6 us hold
     - switch
     - 0.234
     - 0.1077
     - 0.1074
     - 0.1355
     - mV
     - switch
   * - Boosted gate after a 1 ms hold against one frame
     - hold_idle
     - 10
     - 0.118
     - 0.692
     - 1.268
     - mV
     - switch
   * - Total capacitance C_T of one CDAC half
     - cdac_step
     -
     - 10.71
     - 12.56
     - 9.06
     - pF
     - path
   * - Top-plate parasitic Cp over C_T, core as load
     - cdac_step
     - 0.025
     - 0.0153
     - 0.0132
     - 0.0182
     -
     - path
   * - G8 half step settled to 0.25 LSB
     - cdac_step
     - 178.5
     - 30.4
     - 40.8
     - 23.8
     - ns
     - path
   * - Largest thin-oxide drain-source voltage, full-scale input
     - stress
     - 1.98
     - 1.817
     - 1.636
     - 1.995
     - V
     - switch
   * - Largest thin-oxide gate-channel voltage, full-scale input
     - stress
     - 1.98
     - 1.819
     - 1.652
     - 2.003
     - V
     - switch

Both stress rows miss at ff_hot, where the limit equals the supply (Section
11).

4.5 Test mode
-------------

The test-mode figures are listed below, each over two mismatch samples a
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 9 9 9 6 11

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - 50% point against the 511-to-512 transition, 0.25 mV steps
     - testmode
     - 1
     - 0.25, 0.25
     - 0.25, 0
     - 0.25, 0.25
     - mV
     - converter
   * - Current through a source resistor of one pin pair while the other
       pair's select TG is on
     - testmode
     - 100
     - 16.9, 16.6
     - 10.8, 11.4
     - 17.9, 17.9
     - uA
     - converter

4.6 Controller
--------------

The controller is timed by its ORFS flow on sky130hd, at ss -40 C 1.60 V and
ff -40 C 1.95 V with a 5% derate, each corner alone on the routed design and
its parasitics. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 18 12 12

   * - Figure
     - Bench
     - Limit
     - Value
     - Unit
   * - Setup slack, worse of the two corners
     - flow
     - at least 0
     - 4.96
     - ns
   * - Hold slack, worse of the two corners
     - flow
     - at least 0
     - 0.12
     - ns
   * - Detailed-route violations
     - flow
     - 0
     - 0
     -
   * - Logic power, ff corner, 0.1 toggles a clock on every input
     - flow
     - reported
     - 29.9
     - uW
   * - Clock insertion delay, ss corner
     - flow
     - at most 1.1
     - 1.02
     - ns
   * - Code error, controller clock 1.6 ns behind CLK, ff_hot
     - adc_dc
     - 3
     - 0.43
     - LSB
   * - Unresolved decisions, controller clock 1.6 ns behind CLK, ff_hot
     - adc_dc
     - 0
     - 0
     -
   * - Controller bench failures and unknown outputs
     - logic
     - 0
     - 0, 0
     -

The clock of the controller reaches its flops through the tree, while the
comparator takes CLK ahead of it, so the delayed-clock run lags the
controller's clock in the converter by the insertion delay plus 0.5 ns. It
runs adc_dc on the converter netlist of Section 4.1. The controller bench
runs conversions and bursts in Icarus with the model's switches, CDAC and
comparator at nominal tt parameters, and checks every code against the
model's input.

4.7 Blocks alone
----------------

Each analog block has a sign-off configuration of its own, which checks its
layout by DRC, LVS and extraction and judges one row on the extracted block.
In the CI run every one of them ended SIGNOFF PASS. The table gives these
rows, each with the neighbours that the block's bench places around it.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 9 9 9 6 11

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - 1 mV of either sign decided correctly, comparator core alone
     - decide
     - 1
     - 1
     - 1
     - 1
     -
     - block
   * - Top-plate parasitic Cp over C_T, CDAC half with the switch, core and
       bias as schematics
     - cdac_step
     - 0.025
     - 0.0139
     - 0.0120
     - 0.0165
     -
     - block
   * - Select and sampling TG in series, worst over 0 to 1.2 V, switch alone
     - switch
     - 300
     - 146.7
     - 290.2
     - 118.1
     - ohm
     - block
   * - Relative sensitivity (1/I) dI/dVin of a VTC channel at 0.6 V, bias
       feeding the core's schematic
     - vtc_op
     - at least 10
     - 19.9
     - 28.1
     - 14.6
     - 1/V
     - block
   * - Join rising to both series gates closed, comparator input gate between
       the schematic top plates and core
     - join
     - 60
     - 19.7
     - 29.8
     - 15.1
     - ns
     - block
   * - Hold edge of SAMPLE to GO rising, trim timer with the bias as
       schematic and the select inputs of twelve kit muxes as load
     - timer
     - 20 to 120
     - 52.4
     - 81.1
     - 37.7
     - ns
     - block

The timer's row comes from the signoff run of signoff/trim_timer.toml of
2026-12-26, which ended SIGNOFF PASS. In the same run GO fell 1.29, 1.89
and 0.86 ns after SAMPLE rose at tt, ss_cold and ff_hot, and each delay
was the same in all three frames of the bench within 0.01 ns.

The layout area of each block and the capacitance of its extracted wiring are
given below, from the LVS and extraction steps of the same configurations.
The CDAC half's figures come from the signoff run of signoff/cdac_half.toml
of 2026-12-26, with the trim units, the bridge capacitor and their drivers
drawn, and the trim timer's from the signoff run of
signoff/trim_timer.toml of 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Area, um2
     - Wiring, fF
   * - Comparator core
     - 2628.0
     - 396.8
   * - Comparator input gate
     - 361.1
     - 37.3
   * - Starve bias
     - 4078.1
     - 118.6
   * - Input select and sampling switch
     - 4196.7
     - 647.6
   * - CDAC half with bottom-plate drivers and trim
     - 21193.2
     - 2373.9
   * - Trim timer
     - 46.7
     - 12.7

4.8 Offset trim
---------------

The trim figures are listed below. They come from the CI run of 2026-12-26
on commit e93a6f1, unlike the tables above. The trim bench holds the
sampling path, both CDAC halves with their trim, the drawn timer and the
comparator apart, and refers each move to the input by the hold gain of the
same run. The testmode bench runs the tester's bisection of Section 9.3 on
each of its two mismatch samples with bursts of 4 decisions, because the
transient carries no noise, and then reads the trimmed 50% point in steps
of 1/16 mV. The model runs the same bisection with bursts of 64 decisions
and its comparator noise on 1000 dies whose offsets spread evenly over
+-5 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 9 9 9 6 11

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Step, smallest of the code pairs -32/-31, -1/0, 0/1 and 30/31
     - trim
     - at least 0.17
     - 0.186
     - 0.186
     - 0.186
     - mV
     - path
   * - Step, largest of the same pairs
     - trim
     - 0.25
     - 0.198
     - 0.206
     - 0.191
     - mV
     - path
   * - Range at codes 31 and -32, each way
     - trim
     - at least 5
     - 5.71
     - 5.74
     - 5.66
     - mV
     - path
   * - Step at 0.1, 0.6 and 1.1 V against VREF C_eff/(C_T + Cp) from an AC
       run of the same netlist, worst
     - trim
     - 2
     - 0.45
     - 0.35
     - 0.57
     - %
     - path
   * - Largest error of the carry steps into bits 1 to 4
     - trim
     - 0.5
     - 0.074
     -
     -
     - step
     - path
   * - Hold edge to the trim move (GO), latest frame
     - trim
     - 100
     -
     - 80.8
     -
     - ns
     - path
   * - 50% point left by the tester's bisection, two samples
     - testmode
     - 0.25
     - 0.094, 0.094
     - 0.094, 0.031
     - 0.031, 0.031
     - mV
     - converter
   * - Largest 50% point left by the bisection over 1000 dies, with noise
     - model
     - 0.25
     - 0.239
     - 0.222
     - 0.244
     - mV
     - model
   * - Step of the model, from its netlist shares
     - model
     -
     - 0.185
     - 0.185
     - 0.185
     - mV
     - model

The drift of a trimmed die is taken on the tt process on two mismatch
samples. Each is trimmed at 27 C and 1.8 V by the same bisection on the
path with the comparator deciding, and its 50% point is read to 0.01 mV at
-40 C and 1.62 V and at 85 C and 1.98 V with the same code. The larger change
was 0.005 mV for the first sample and 0.055 mV for the second, against
0.25 mV (drift bench, same CI run). The trim adds about 26 fF to each top
plate. With it the top-plate parasitic read 0.0187, 0.0164 and 0.0217 of
C_T at tt, ss_cold and ff_hot in the same run (cdac_step, converter),
against 0.025.

5. Input range and gain error
=============================

The top-plate parasitic Cp is sampled with the signal but takes no part in
the CDAC steps. The comparator's input capacitance C_g joins the top plate
through the comparator input gate only after the hold, so it takes part in
the steps but not in the sample. With Cp measured with the comparator
joined, the converted differential range is

   range = 2.4 V * C_T / (C_T + Cp - C_g).

The gain error is range / 2.4 V - 1, and one LSB is range / 1024. Inputs
beyond the range read 0 or 1023.

The range of the design as it ships is taken from the two codes of the
fullscale bench, which span 2.328 V, in the CI run of 2026-12-26 on commit
e93a6f1, the first with the offset trim. With one code read at each end these
figures are good to about 0.1%. They are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Codes at -1.164 V and +1.164 V (fullscale)
     - 9, 1015
     - 9, 1014
     - 8, 1016
     -
   * - Range
     - 2.370
     - 2.372
     - 2.365
     - V
   * - Gain error
     - -1.27
     - -1.17
     - -1.46
     - percent
   * - LSB
     - 2.314
     - 2.316
     - 2.310
     - mV

The trim's bridge capacitor is sampled with the signal but takes no part in
the steps, so it adds to Cp. It lowers the range by 0.3 to 0.4%, from the
fullscale codes of the two tables. The top-plate figures of the model bench
(AC runs of C_T, Cp and C_g on the converter netlist) come from the CI run
of Section 4.1, before the trim. The table below gives them with the range
that the formula gives and, as a check, the range from the fullscale codes
of the same run, which agree within about one code in 1000.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, before the trim
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - C_T (model bench)
     - 10.71
     - 12.57
     - 9.06
     - pF
   * - Cp/C_T, comparator joined (model bench)
     - 0.0163
     - 0.0137
     - 0.0191
     -
   * - C_g (model bench)
     - 66.2
     - 63.6
     - 69.6
     - fF
   * - Range
     - 2.376
     - 2.380
     - 2.373
     - V
   * - Gain error
     - -1.00
     - -0.85
     - -1.13
     - percent
   * - Codes at -1.164 V and +1.164 V (fullscale)
     - 10, 1013
     - 11, 1012
     - 10, 1014
     -
   * - Range from the fullscale codes
     - 2.377
     - 2.382
     - 2.374
     - V

The least-squares line through the eight adc_dc levels at tt of the same run
(Figure 2) has a slope of 430.6 codes per volt, a range of 2.378 V.

6. Driving the inputs
=====================

While the switch holds, the top plate of each side keeps its sample, and the
CDAC returns it to that sample when it resets to midscale. Each pin therefore
supplies the charge (C_T + Cp) * dV at the start of tracking, where dV is the
change of that pin since the previous sample. A DC input draws almost no
charge. A full-scale step of one pin (1.2 V) draws 13.0 pC at tt, 15.3 pC at
ss_cold and 11.1 pC at ff_hot. Repeated at every sample, this is an average
current of 2.6, 3.1 and 2.2 uA.

The source must settle within the tracking time. For a single pole with time
constant tau = (Rs + Ron) * (C_T + Cp), a full-scale differential step settles
to 0.5 LSB after ln(2048) = 7.62 tau. With 714 ns of tracking, tau must be at
most 93.7 ns. The table gives the largest source resistance Rs a pin, worked
from C_T and Cp of cdac_step and the worst TG resistance Ron of the switch
bench in the CI run. It is a calculation from those figures, not a
simulation, and it leaves out the source's own capacitance and the kickback
of the comparator. The Cp of cdac_step includes the comparator's input,
which is joined only after the hold, so the limits err on the safe side.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - C_T + Cp (cdac_step)
     - 10.87
     - 12.73
     - 9.22
     - pF
   * - Ron, worst over 0 to 1.2 V (switch)
     - 147
     - 290
     - 118
     - ohm
   * - Largest Rs, 714 ns of tracking
     - 8.5
     - 7.1
     - 10.0
     - kohm
   * - Largest Rs, first frame after a change of mode (536 ns)
     - 6.3
     - 5.2
     - 7.5
     - kohm

The limits hold for a full-scale step between two samples. An input that
moves little between samples draws little charge, so a larger Rs still
settles to 0.5 LSB as long as the step times exp(-t/tau) stays below it.

These limits are for settling, not for distortion. The tracking distortion
of Section 4.2 is met with 100 ohm a pin and missed with 1 kohm a pin.

7. Power
========

The power drawn from VDDA and VREF at 200 kS/s with SOC held high is listed
below. It includes the logic buffers on the analog supply and is measured in
adc_dc of the CI run, on the converter netlist, over seven whole frames. The
controller on VDDD is reported by the flow.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 10 10 10 10

   * - Figure
     - Bench
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - VDDA and VREF, converter
     - adc_dc
     - 20 at tt
     - 9.25
     - 8.12
     - 13.49
     - uW
   * - VDDD, controller, flow's ff corner (1.95 V, -40 C), 0.1 toggles a clock
     - flow
     - reported
     - 29.9
     -
     -
     - uW

The specification sets power at tt only. At ff_hot the converter draws
13.49 uW, against 22.86 uW in the CI run of 2026-12-25 on commit 6c322c1
(adc_dc, partial), before the pfets of the select drivers were lengthened to
0.25 um (design notes, Section 1.11). At tt a conversion costs 46 pJ from
VDDA and VREF. The controller's figure is OpenSTA's estimate on the routed
design with a default activity, not a simulation, and is printed in the tt
column because the flow has its own corners.

8. Comparator noise
===================

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so no transient figure of this datasheet contains noise. The
comparator noise is an estimate from .noise. A second core is held in
evaluation with its X nodes at mid-swing, and the input-referred density of
the difference of the two discharge currents is integrated from 100 Hz to
1/(2 t_d), where t_d is the discharge time at zero input from a transient of
the same bench (19.8 ns at tt). The detectors and the TDC latch are left out.
On the core netlist of the CI run the estimate is 0.168 mV rms at tt,
0.121 mV at ss_cold and 0.206 mV at ff_hot, against 0.67 mV rms of
quantization noise.

9. Production test of the comparator offset
===========================================

9.1 Procedure
-------------

In test mode the CDAC is held at midscale and the test pins are sampled
through the same sampling TGs as the signal, so each test decision sees the
offset and the charge injection of an MSB decision. The 50% point of the
test decisions is the input-referred offset of the comparator, and the
specification requires it to agree within 1 mV with the 511-to-512
transition found by conversion. The offset of one die is found as follows:

1. Drive TEST high and TCOUNT to the number N of decisions a step (4 to 64).
2. With SOC low, apply the differential level V on the test pins about the
   common mode (VTESTP = 0.6 V + V/2, VTESTN = 0.6 V - V/2) and let it
   settle.
3. Raise SOC for one rising edge. The controller runs N test frames of
   4 clocks. Each gives one decision on TM_BIT with TM_STROBE, where 1 means
   that VTESTP was the higher, and TM_DONE comes with the last.
4. Count the ones. A burst in which UNRES is high with any TM_STROBE must be
   rejected and repeated.
5. Step V by 0.25 mV and repeat from step 2. The 50% point lies between the
   two steps where the fraction of ones crosses one half, and can be
   interpolated between them.

A conversion at zero input gives the transition to within an LSB, which
bounds the search to a window of about 3 LSB (28 steps). A bisection then
needs five bursts. A burst of N test frames takes 1.43 N us, 91 us at
N = 64.

9.2 Resolution
--------------

The step sets the resolution of a reading without interpolation, 0.25 mV
(0.072 mV rms). The comparator noise is 0.5 to 0.8 of a step (Section 8), so
the fraction of ones rises from 0 to 1 over two to three steps and the 50%
point can be interpolated between them. With N decisions a step, the
interpolated point scatters by about 1.25 sigma_n / sqrt(N), with sigma_n
the noise estimate. This follows from the slope of a Gaussian transition at
its 50% point and is a calculation, not a simulation. The table gives the
scatter.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Decisions a step
     - tt, mV rms
     - ss_cold, mV rms
     - ff_hot, mV rms
   * - 4
     - 0.105
     - 0.076
     - 0.129
   * - 16
     - 0.053
     - 0.038
     - 0.065
   * - 64
     - 0.026
     - 0.019
     - 0.032

From 16 decisions a step the noise scatter is below the step quantization.
The testmode bench runs bursts of 4 decisions with a majority rule in a
noiseless transient, so its agreement of 0 or 0.25 mV (Section 4.5) shows the
quantization only.

9.3 Offset trim
---------------

TRIM[5:0] nulls the comparator offset on each die by a capacitor ratio on
the top plates, so a die trimmed at test stays trimmed over temperature and
supply. Each CDAC half carries trim units of 2 x 2 um MIMs (t4 to t0 of 16,
8, 4, 2 and 1 units, and t5 of half a unit) on a bridge node, which reaches
the top plate through a 4 x 3.3 um MIM. While the switch tracks, the bridge
is held at the rest level of its side, so the sample does not see the trim.
About 50 ns after the hold edge the trim timer raises GO, and each unit that
the code uses moves between ground and VREF, on the two sides in opposite
directions. The units settle well before the first decision.

A code k acts as k + 1/2 steps, from -31.5 steps at -32 to +31.5 steps at
31, and every change of one code is one step. A positive code moves the
decisions as a positive input would, so the trimmed 50% point of a die
lies at its untrimmed offset less (k + 1/2) steps. Code 0, the reset
value, therefore leaves half a step of correction. The step is about
0.18 mV, which takes the range past +-5 mV, about four offset sigmas.

The tester finds the code by bisection of TRIM with the test pins at zero
difference, without using a step value:

1. Drive TEST high, TCOUNT to 64 and both test pins to 0.6 V.
2. Start from u = 0. For each bit b from 5 down to 0, drive TRIM to
   u + 2^b - 32, raise SOC for one rising edge in idle (TRIM is taken with
   SOC) and count the ones of the burst. If fewer than 32 of the 64
   decisions are ones, add 2^b to u.
3. The trimmed code is u - 31, the lowest code whose burst reads mostly
   ones, or 31 if u is 63. The host drives TRIM with it from then on.

The 50% point of a trimmed die lies between zero and one step below zero. A die whose offset falls close to a code's correction can take the
wrong majority at that probe and end one code off, which adds up to about
half a noise sigma. Six bursts of 64 test frames take 6 x 91.4 us, about
0.55 ms a die with a clock of idle between bursts, and a reading of the
trimmed offset by Section 9.1 can follow. The trimmed figures are given in
Section 4.8.

10. Plots
=========

Figure 1 shows the VTC delays at tt. The left panel gives the delay of each
channel of a core whose losing channel is not cut, from the rising clock edge
to its X node at VDD/2, and the clock edge to VALID of a deciding core. The
right panel gives the time difference of the two channels near zero input.
It crosses zero at -0.14 mV, while the deciding core changes its decision
between -0.1 and 0 mV (the offset bench of the CI run reads -0.068 mV). The
open core times its X nodes at VDD/2 rather than at the detectors' trip
points and leaves the latch out of the race, so its crossing is not the
offset.

.. figure:: vtc_curve.png

   Figure 1. VTC delays against differential input at tt, extracted core
   with the bias as schematic.
   Made by ``make plots PLOTS="vtc dc"`` on 2026-12-25, which ran signoff
   sim of vtc_curve at tt.

Figure 2 shows the codes of the eight adc_dc levels at the three corners
with their least-squares lines, and the code error left after each. The
lines give a range of 2.378 V at tt, 2.381 V at ss_cold and 2.373 V at
ff_hot, and the code error is 0.52, 0.39 and 0.43 LSB. These runs predate
the offset trim, which lowers the range (Section 5).

.. figure:: dc_transfer.png

   Figure 2. DC transfer and code error at tt, ss_cold and ff_hot, every
   analog block extracted, before the offset trim. From the adc_dc runs of
   the CI run of 2026-12-26 on commit 4724250, drawn by
   ``python3 doc/plots.py --plot dc`` on its build folder.

Figure 3 shows the offset of each of the 30 mismatch samples at tt, with
their mean of -0.180 mV and sigma of 1.170 mV, and the offset of -0.068 mV
of the core with no mismatch.

.. figure:: offset_samples.png

   Figure 3. Comparator offset over 30 fixed-seed mismatch samples at tt,
   extracted core and bias. From the offset runs of the CI run of 2026-12-26
   on commit 4724250, drawn by ``python3 doc/plots.py --plot offset`` on its
   build folder.

Figure 4 shows the spectrum of the model's 1024-point sine record at tt. The
harmonics sit under the noise floor, which is set by quantization and the
comparator noise estimate.

.. figure:: model_spectrum.png

   Figure 4. Output spectrum of the real-number model at tt, 99.8 kHz at full
   scale minus 1 dB, SNDR 60.55 dB. From the model bench of the CI run of
   2026-12-26 on commit 4724250, with the model's parameters taken from the
   extracted blocks, drawn by ``python3 doc/plots.py --plot model`` on its
   build folder.

The layouts of the five analog blocks are rendered by ``make plot`` from the
GDS that layout/NAME.tcl draws:

- comparator core, doc/comparator_core_layout.png,
- comparator input gate, doc/comparator_gate_layout.png,
- starve bias, doc/bias_layout.png,
- input select and sampling switch, doc/sample_switch_layout.png,
- CDAC half, doc/cdac_half_layout.png.

11. Figures not met
===================

The figures below are not met. Each stands in signoff/pending with its
reason, and the CI run printed each as unmet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - State
   * - Thin-oxide stress of the switch at ff_hot
     - Missed by 15 and 23 mV with the extracted switch (1.9954 V drain to
       source and 2.0027 V gate to channel, against 1.98 V). At each edge
       the sample_b node overshoots the rail, and the pfet TG kicks sel_in_b
       15 mV below ground. At the hold edge boost_bot is kicked below ground,
       and a pin tracked at 0 V dips 4 mV below ground through its 100 ohm
       source. Both rows
       are recorded as out of reach after three attempts ("Switch stress,
       attempt 1: thick oxide in the bootstrap", "attempt 2: a driver pair
       for each select TG and a slow boost" and "attempt 3: wider clamp
       devices").
