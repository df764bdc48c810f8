join bench: comparator inputs joined to the top plates after the hold edge
* ---------------------------------------------------------------------------
* join.sp  comparator inputs joined to the top plates after the hold edge
* ---------------------------------------------------------------------------

* supplies
vdd    vdd   0  {vdd}
vref   vref  0  {vref}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* Both switches track 0.9 V and 0.3 V from 100 ohm between 50 and 450 ns.
* At 450 ns the hold edge and the rising join leave the controller
* together, as CMP_EN and SAMPLE do in the converter.
vinp   vinp_src  0  0.9
rinp   vinp_src  vinp  100
vinn   vinn_src  0  0.3
rinn   vinn_src  vinn  100

vsample  sample_src  0  pwl(0 0 50n 0 50.2n {vdd} 450n {vdd} 450.2n 0)
vjoin    join_src    0  pwl(0 0 450n 0 450.2n {vdd})
xbsp   sample_src  0  0  vdd  vdd  sample_p  sky130_fd_sc_hd__buf_2
xbsn   sample_src  0  0  vdd  vdd  sample_n  sky130_fd_sc_hd__buf_2
xbjoin join_src    0  0  vdd  vdd  join      sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* top plates
* ---------------------------------------------------------------------------
* Each plate is its sampling switch and its CDAC half in the reset state,
* with the trim units at the rest levels of code 0.
xswp   vinp  vinp  topp  vdd  0  sample_p  vdd  0  sample_switch
xswn   vinn  vinn  topn  vdd  0  sample_n  vdd  0  sample_switch
xdacp  topp  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+      0  0  0  0  0  0  0  0  vdd
+      0  0  0  0  0  0  0  sample_p  vref  vdd  0  cdac_half
xdacn  topn  vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+      0  0  0  0  0  0  0  0  vdd
+      vdd  vdd  vdd  vdd  vdd  vdd  vdd  sample_n  vref  vdd  0  cdac_half

* ---------------------------------------------------------------------------
* device under test and comparator
* ---------------------------------------------------------------------------
xgate  topp  topn  inp  inn  join  vdd  0  comparator_gate

* comparator core in its reset phase (clock low) with its bias
xbias  vbn  vdd  0  bias
vclk   clk_src  0  0
rclk   clk_src  clk  100
xcore  inp  inn  clk  vbn  outp  outn  valid  vdd  0  comparator_core

.options method=gear

.control
set num_threads=1
save v(join) v(xgate.series) v(xgate.series_b) v(topp) v(topn) v(inp) v(inn) v(vdd)
tran 0.1n 640n 0 0.2n

let vhalf = v(vdd)[0] / 2
let vhigh = 0.9 * v(vdd)[0]
let vlow  = 0.1 * v(vdd)[0]

* both series gates closed, from join at mid supply
let tjoin   = 1e30
let tseries = 1e30
let tbar    = 1e30
meas tran tjoin   when v(join)=$&vhalf rise=1
meas tran tseries when v(xgate.series)=$&vhigh rise=1
meas tran tbar    when v(xgate.series_b)=$&vlow fall=1
if tjoin > 1e29 | tseries > 1e29 | tbar > 1e29
  echo "close: measure failed"
else
  let close = (max(tseries, tbar) - tjoin) * 1e9
  echo "close_ns = $&close"
end

* inputs settled to 0.1 LSB of their final difference
* One LSB is 2.344 mV of differential input.
let tol     = 0.1 * 2.344e-3
let dinputs = v(inp) - v(inn)
let dplates = v(topp) - v(topn)
let dfinal  = 1e30
let dstart  = 1e30
let tsettle = 1e30
meas tran dfinal find dinputs at=620n
meas tran dstart find dplates at=449n
if tjoin < 1e29 & dfinal < 1e29
  let err = abs(dinputs - dfinal)
  meas tran tsettle when err=$&tol fall=last from=$&tjoin to=620n
end
if tsettle > 1e29
  echo "settle: measure failed"
else
  let settle = (tsettle - tjoin) * 1e9
  echo "settle_ns = $&settle"
end

* top-plate difference kept through the hold edge and the join
let dend = 1e30
meas tran dend find dplates at=620n
if dend > 1e29 | dstart > 1e29
  echo "kept: measure failed"
else
  let kept = dend / dstart
  echo "kept_ratio = $&kept"
end
.endc

.end
