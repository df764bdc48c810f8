testmode: 511-to-512 transition by conversion against the test-mode 50% point
* ---------------------------------------------------------------------------
* testmode.sp  conversion and test-mode searches on one draw
* ---------------------------------------------------------------------------
.include $ROOT/cells/thole_sar.spice
.include $ROOT/benches/fixture.spice

* Inputs are DC sources stepped with alter between frames. There is no
* reset in the run, so the mismatch draw stays the same for both searches.
* Each step gets a 10 ns edge, so that the current of a source resistor
* shows the select TGs rather than the ideal step of alter.
vinp_s   inp_set   0       dc 0.6
vinn_s   inn_set   0       dc 0.6
vtstp_s  tstp_set  0       dc 0.6
vtstn_s  tstn_set  0       dc 0.6
rfinp    inp_set   inp_f   1k
rfinn    inn_set   inn_f   1k
rftstp   tstp_set  tstp_f  1k
rftstn   tstn_set  tstn_f  1k
cfinp    inp_f     0       10p
cfinn    inn_f     0       10p
cftstp   tstp_f    0       10p
cftstn   tstn_f    0       10p
einp     inp_s     0       inp_f   0  1
einn     inn_s     0       inn_f   0  1
etstp    tstp_s    0       tstp_f  0  1
etstn    tstn_s    0       tstn_f  0  1
rinp     inp_s     vinp    100
rinn     inn_s     vinn    100
rtstp    tstp_s    vtestp  100
rtstn    tstn_s    vtestn  100

* TEST and TRIM are stepped too, and read by the controller at SOC
vtest_s test_s   0  dc 0
rtest   test_s   test   100
vtrim5  trim5_s  0  dc 0
vtrim4  trim4_s  0  dc 0
vtrim3  trim3_s  0  dc 0
vtrim2  trim2_s  0  dc 0
vtrim1  trim1_s  0  dc 0
vtrim0  trim0_s  0  dc 0
rtrim5  trim5_s  trim5  100
rtrim4  trim4_s  trim4  100
rtrim3  trim3_s  trim3  100
rtrim2  trim2_s  trim2  100
rtrim1  trim1_s  trim1  100
rtrim0  trim0_s  trim0  100

* TCOUNT = 4
xadc  vinp vinn vtestp vtestn vref vdda 0 vddd 0
+     clk rst_n high test low low low low high low low
+     trim5 trim4 trim3 trim2 trim1 trim0
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc unres tm_bit tm_strobe tm_done err
+     thole_sar

* Gear integration, because the trapezoidal rule rings on the floating clamp
* node of the bootstrap. KLU gave the same codes, transitions and 50%
* points at tt and ss_cold as the default solver, with the current into the
* idle pins within 0.15%, in two thirds of the time.
.options method=gear klu

.control
set num_threads=1
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+    v(eoc) v(unres) v(tm_bit) v(tm_strobe) v(err)
+    v(inp_s) v(inn_s) v(tstp_s) v(tstn_s) v(vinp) v(vinn) v(vtestp) v(vtestn)
+    v(xadc.sel_in_p) v(xadc.sel_in_n) v(xadc.sel_test_p) v(xadc.sel_test_n)
+    v(xadc.xswp.sel_in_b) v(xadc.xswp.sel_test_b)
+    v(xadc.xswn.sel_in_b) v(xadc.xswn.sel_test_b)
+    v(xadc.xswp.sel_in_on) v(xadc.xswp.sel_test_on)
+    v(xadc.xswn.sel_in_on) v(xadc.xswn.sel_test_on)

* Frame k of the conversions is cycles 14k to 14k+13, and its code is
* read just after its EOC.
let lsb    = 1.2/512
let grid   = 0.25e-3
let steps  = 5
let span   = 28
let far    = 1.0
let failed = 0
let isolation_failed = 0
let trim_failed = 0
let tend   = 307*tclk

* The pin pair that is not selected sits 1 V differential away, so any
* leakage or overlap of the select TGs moves the reading.
let vp = 0.6 + far/2
let vn = 0.6 - far/2
alter vtstp_s dc = $&vp
alter vtstn_s dc = $&vn

* seed: one conversion at zero input
let tstop = (13 + 0.65)*tclk
stop when time = $&tstop

* The print step also bounds the time step, which only the quiet half
* periods reach. At 5 ns two samples each at tt and ss_cold read the same
* codes, transitions and 50% points as at 1 ns, in two thirds of the time.
tran 5n $&tend
let code = 0
let weight = 512
foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  let level = v($bit)[length(v($bit)) - 1]
  if level > supply/2
    let code = code + weight
  end
  let weight = weight/2
end
echo "seed_code = $&code"

* A window of 3 LSB about the seeded transition, on the 0.25 mV grid
let center = -(code - 511.5)*lsb
let base   = grid*floor((center - 1.5*lsb)/grid + 0.5)

* transition by conversion, one frame a step
let low  = 0
let high = span
let k = 1
while k <= steps
  let probe = floor((low + high)/2)
  let vd = base + probe*grid
  let vp = 0.6 + vd/2
  let vn = 0.6 - vd/2
  alter vinp_s dc = $&vp
  alter vinn_s dc = $&vn
  delete all
  let tstop = (14*k + 13 + 0.65)*tclk
  stop when time = $&tstop
  resume
  let msb = v(d9)[length(v(d9)) - 1]
  if msb > supply/2
    let high = probe
  else
    let low = probe
  end
  let k = k + 1
end
if (low = 0) | (high = span) | (high - low > 1)
  echo "testmode: the conversion transition is outside the seeded window"
  let failed = 1
end
let transition = base + (low + high)/2*grid

* test-mode 50% point, one burst of four decisions a step
* TEST is taken with the SOC that ends frame 5, so the first burst starts
* in cycle 84 and each burst takes 16 cycles. TEST drops in the last burst,
* so a conversion follows it in cycles 164 to 177.
alter vtest_s dc = $&supply
let vp = 0.6 - far/2
let vn = 0.6 + far/2
alter vinp_s dc = $&vp
alter vinn_s dc = $&vn

* The test pins take their first level only once the signal TGs are open
delete all
let tstop = 84.65*tclk
stop when time = $&tstop
resume

let low  = 0
let high = span
let b = 0
while b < steps
  let probe = floor((low + high)/2)
  let vd = base + probe*grid
  let vp = 0.6 + vd/2
  let vn = 0.6 - vd/2
  alter vtstp_s dc = $&vp
  alter vtstn_s dc = $&vn
  let start = 84 + 16*b
  if b = steps - 1
    delete all
    let tstop = (start + 15)*tclk
    stop when time = $&tstop
    resume
    alter vtest_s dc = 0
  end
  delete all
  let tstop = (start + 16 + 0.65)*tclk
  stop when time = $&tstop
  resume
  let ones = 0
  let j = 0
  while j < 4
    let tread = (start + 4*j + 4 + 0.65)*tclk
    meas tran strobe find v(tm_strobe) at=$&tread
    meas tran value  find v(tm_bit)    at=$&tread
    meas tran flag   find v(unres)     at=$&tread
    if (strobe < supply/2) | (flag > supply/2)
      echo "testmode: burst $&b decision $&j has no valid strobe"
      let failed = 1
    end
    if value > supply/2
      let ones = ones + 1
    end
    let j = j + 1
  end
  if ones >= 2
    let high = probe
  else
    let low = probe
  end
  let b = b + 1
end
if (low = 0) | (high = span) | (high - low > 1)
  echo "testmode: the 50% point is outside the seeded window"
  let failed = 1
end
let fifty = base + (low + high)/2*grid

* conversion after the bursts, read 0.15 clock after its EOC
delete all
let tstop = 177.65*tclk
stop when time = $&tstop
resume
let tread = 177.65*tclk
meas tran eocfinal find v(eoc) at=$&tread
if eocfinal < supply/2
  echo "testmode: the conversion after the bursts has no EOC"
  let isolation_failed = 1
end
let code = 0
let weight = 512
foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  meas tran bitlevel find v($bit) at=$&tread
  if bitlevel > supply/2
    let code = code + weight
  end
  let weight = weight/2
end
echo "final_code = $&code"

* The signal pins sit 1 V below the test level, so a code near midscale
* means that the conversion read the test pins.
if code > 256
  echo "testmode: the conversion after the bursts did not read the signal pins"
  let isolation_failed = 1
end

* ---------------------------------------------------------------------------
* offset trim
* ---------------------------------------------------------------------------
* TRIM is bisected with the test pins at zero for the last code whose burst
* reads low, -32 being taken as low and 32 as high. The first probe is code
* 0 at zero input, which the search above has already answered. Zero lies on
* that search's grid, so the burst would read low at or below its low point
* and high at or above its high point.
let trim_low  = -32
let trim_high = 32
if failed = 0
  if floor(-base/grid + 0.5) <= low
    let trim_low = 0
  else
    let trim_high = 0
  end
else
  echo "testmode: no 50% point at code 0 to start the trim from"
  let trim_failed = 1
end

* TEST rises again in the conversion, so five trim bursts follow it from
* cycle 178. The controller takes TRIM with the SOC that ends a burst,
* where the burst's fourth strobe only comes out, so each next code is set
* from the first three decisions and the fourth must not turn the majority.
* One stop a burst reads the fourth strobe of the burst before and the
* first three of its own, which lie 4 cycles apart.
alter vtest_s dc = $&supply
let reads_high = 0
let ones = 0
let b = 0
while b < 6
  let trim_code = floor((trim_low + trim_high)/2)
  if b = 5
    let trim_code = trim_low
    if trim_low = -32
      let trim_code = trim_high
    end
  end
  let unsigned = trim_code + 64*(trim_code lt 0)
  foreach bit 5 4 3 2 1 0
    let level = supply*(floor(unsigned/2^$bit) - 2*floor(unsigned/2^($bit + 1)))
    alter vtrim$bit dc = $&level
  end

  * test pins to zero once the signal TGs are open
  let start = 178 + 16*b
  if b = 0
    delete all
    let tstop = 178.65*tclk
    stop when time = $&tstop
    resume
    let vp = 0.6
    alter vtstp_s dc = $&vp
    alter vtstn_s dc = $&vp
  end

  let last = 3
  if b = 5
    let last = 0
  end
  delete all
  let tstop = (start + 4*last + 0.65)*tclk
  stop when time = $&tstop
  resume
  let m = 0
  if b = 0
    let m = 1
  end
  while m <= last
    let tread  = (start + 4*m + 0.65)*tclk
    let strobe = -1
    let value  = -1
    let flag   = -1
    meas tran strobe find v(tm_strobe) at=$&tread
    meas tran value  find v(tm_bit)    at=$&tread
    meas tran flag   find v(unres)     at=$&tread
    if (strobe < supply/2) | (value < -0.5) | (flag < -0.5) | (flag > supply/2)
      let cycle = start + 4*m
      echo "testmode: no valid trim strobe in cycle $&cycle"
      let trim_failed = 1
    end
    if value > supply/2
      let ones = ones + 1
    end
    if m = 0
      let majority = ones ge 2
      if majority ne reads_high
        echo "testmode: the fourth decision of the trim burst before cycle $&start turned its majority"
        let trim_failed = 1
      end
      let ones = 0
    end
    let m = m + 1
  end
  if b < 5
    let reads_high = ones ge 2
    if reads_high
      let trim_high = trim_code
    else
      let trim_low = trim_code
    end
  end
  let b = b + 1
end

* The trimmed code's 50% point lies at or above zero, since its burst read
* low there. When every probe read high, code -31 is taken, whose point
* lies below zero. Three bursts from cycle 258 read the point over 0.5 mV
* on its side of zero in steps of 1/16 mV, a quarter of the 0.25 mV bound of
* its row, as the search above steps a quarter of its 1 mV.
let fine      = 1e-3/16
let fine_span = 8
let fine_base = 0
if trim_low = -32
  let fine_base = -fine_span*fine
end
let low  = 0
let high = fine_span
let b = 0
while b < 3
  let probe = floor((low + high)/2)
  let vd = fine_base + probe*fine
  let vp = 0.6 + vd/2
  let vn = 0.6 - vd/2
  alter vtstp_s dc = $&vp
  alter vtstn_s dc = $&vn
  let start = 258 + 16*b
  delete all
  let tstop = (start + 16 + 0.65)*tclk
  stop when time = $&tstop
  resume
  let ones = 0
  let j = 0
  while j < 4
    let tread  = (start + 4*j + 4 + 0.65)*tclk
    let strobe = -1
    let value  = -1
    let flag   = -1
    meas tran strobe find v(tm_strobe) at=$&tread
    meas tran value  find v(tm_bit)    at=$&tread
    meas tran flag   find v(unres)     at=$&tread
    if (strobe < supply/2) | (value < -0.5) | (flag < -0.5) | (flag > supply/2)
      echo "testmode: trimmed burst $&b decision $&j has no valid strobe"
      let trim_failed = 1
    end
    if value > supply/2
      let ones = ones + 1
    end
    let j = j + 1
  end
  if ones >= 2
    let high = probe
  else
    let low = probe
  end
  let b = b + 1
end
if ((fine_base = 0) & (high = fine_span)) | ((fine_base < 0) & (low = 0))
  echo "testmode: the trimmed 50% point lies more than 0.5 mV from zero"
  let trim_failed = 1
end
let trimmed = fine_base + (low + high)/2*fine
delete all
resume

* ---------------------------------------------------------------------------
* current between the pin pairs
* ---------------------------------------------------------------------------
* A select TG counts as on from 10% of its swing on either of its own gates,
* which trail the select port through the drivers of the switch. The current
* of each source resistor is taken while the other pair's TG is on.
let tmid_burst = 100*tclk
let tmid_final = 170*tclk
let selected = 1
foreach side p n
  meas tran inburst  find v(xadc.sel_in_$side)   at=$&tmid_burst
  meas tran tstburst find v(xadc.sel_test_$side) at=$&tmid_burst
  meas tran infinal  find v(xadc.sel_in_$side)   at=$&tmid_final
  meas tran tstfinal find v(xadc.sel_test_$side) at=$&tmid_final
  if (inburst > 0.1*supply) | (tstburst < 0.9*supply) | (infinal < 0.9*supply) | (tstfinal > 0.1*supply)
    let selected = 0
  end
end
if selected = 0
  echo "testmode: the selects did not follow the change of mode"
  let isolation_failed = 1
end

let on_in_p   = (v(xadc.xswp.sel_in_on)   gt 0.1*supply) or (v(xadc.xswp.sel_in_b)   lt 0.9*supply)
let on_in_n   = (v(xadc.xswn.sel_in_on)   gt 0.1*supply) or (v(xadc.xswn.sel_in_b)   lt 0.9*supply)
let on_test_p = (v(xadc.xswp.sel_test_on) gt 0.1*supply) or (v(xadc.xswp.sel_test_b) lt 0.9*supply)
let on_test_n = (v(xadc.xswn.sel_test_on) gt 0.1*supply) or (v(xadc.xswn.sel_test_b) lt 0.9*supply)
let cross_tp = vecmax(abs(on_in_p*(v(tstp_s) - v(vtestp))))/100
let cross_tn = vecmax(abs(on_in_n*(v(tstn_s) - v(vtestn))))/100
let cross_ip = vecmax(abs(on_test_p*(v(inp_s) - v(vinp))))/100
let cross_in = vecmax(abs(on_test_n*(v(inn_s) - v(vinn))))/100
let cross = cross_tp
foreach part cross_tn cross_ip cross_in
  if $part > cross
    let cross = $part
  end
end

if failed = 0
  let transition_mv = transition*1e3
  let fifty_mv      = fifty*1e3
  let agree_mv      = abs(transition - fifty)*1e3
  echo "transition_mv = $&transition_mv"
  echo "fifty_mv = $&fifty_mv"
  echo "agree_mv = $&agree_mv"
end
if isolation_failed = 0
  let cross_ua = cross*1e6
  echo "cross_ua = $&cross_ua"
end
if trim_failed = 0
  let trimmed_mv = abs(trimmed)*1e3
  echo "trim_code = $&trim_code"
  echo "trimmed_mv = $&trimmed_mv"
end
.endc
.end
