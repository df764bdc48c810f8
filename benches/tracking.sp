tracking: 99 kHz full-scale sine through the sampling path, sampled coherently
* ---------------------------------------------------------------------------
* tracking.sp  tracking distortion of the sampling path
* ---------------------------------------------------------------------------

.param tclk   = {1/fclk}
.param tframe = {14*tclk}
.param nsamp  = 200
.param fin    = 99k
.param tstart = {tframe/2}
.csparam tclk   = {tclk}
.csparam tframe = {tframe}
.csparam nsamp  = {nsamp}
.csparam tstart = {tstart}

* supplies
vdd    vdd      0  {vdd}
vrsrc  vref_in  0  {vref}
rref   vref_in  vref  10
cref   vref     0     10n

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* 99 of 200 cycles in 200 frames of 14 clocks, so the held samples are
* coherent at 200 kS/s. Each pin swings 0 to 1.2 V through 100 ohm.
vinp_s  inp_s  0  sin(0.6  0.6 {fin})
vinn_s  inn_s  0  sin(0.6 -0.6 {fin})
rinp    inp_s  vinp  100
rinn    inn_s  vinn  100
vtst_s  tst_s  0  0.6
rtstp   tst_s  vtestp  100
rtstn   tst_s  vtestn  100

* Tracking from the falling edge of clock 0 to that of clock 2 of each
* frame, as the controller drives it, through kit buffers.
vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pulse(0 {vdd} {tstart} 1n 1n {2*tclk-1n} {tframe})
xbsel_p    sel_in_src    0  0  vdd  vdd  sel_in_p    sky130_fd_sc_hd__buf_2
xbsel_n    sel_in_src    0  0  vdd  vdd  sel_in_n    sky130_fd_sc_hd__buf_2
xbtst_p    sel_test_src  0  0  vdd  vdd  sel_test_p  sky130_fd_sc_hd__buf_2
xbtst_n    sel_test_src  0  0  vdd  vdd  sel_test_n  sky130_fd_sc_hd__buf_2
xbsamp_p   sample_src    0  0  vdd  vdd  sample_p    sky130_fd_sc_hd__buf_2
xbsamp_n   sample_src    0  0  vdd  vdd  sample_n    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* sampling path
* ---------------------------------------------------------------------------
xswp   vinp  vtestp  topp  sel_in_p  sel_test_p  sample_p  vdd  0  sample_switch
xswn   vinn  vtestn  topn  sel_in_n  sel_test_n  sample_n  vdd  0  sample_switch

* CDAC halves at midscale with the trim units at the rest levels of code 0,
* the comparator core in reset and its bias
xdacp  topp  vdd vdd vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0 0 0  vdd
+      0 0 0 0 0 0 0  sample_p  vref  vdd  0  cdac_half
xdacn  topn  vdd vdd vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0 0 0  vdd
+      vdd vdd vdd vdd vdd vdd vdd  sample_n  vref  vdd  0  cdac_half
xbias  vbn   vdd  0  bias
vclk   clk_src  0  0
rclk   clk_src  clk  100
xcore  topp  topn  clk  vbn  outp  outn  valid  vdd  0  comparator_core

* A held sample must be good to well below -70 dBc, so reltol is tightened
* and the step is bounded to 20 ns, 500 points a cycle of the sine.
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(sample_src)
let tstop = tstart + (nsamp + 1)*tframe
tran 20n $&tstop

* Frame 0 charges the boost capacitors and is dropped. Each held sample
* is read 30 ns after its hold edge.
let k = 1
let failed = 0
while k <= nsamp
  let tread = tstart + k*tframe + 2*tclk + 30n
  let vp = 1e30
  let vn = 1e30
  meas tran vp find v(topp) at=$&tread
  meas tran vn find v(topn) at=$&tread
  if vp > 1e29 | vn > 1e29
    let failed = failed + 1
  else
    let held = vp - vn
    let index = k - 1
    echo "held $&index $&held"
  end
  let k = k + 1
end
if failed > 0
  echo "tracking: $&failed held samples failed to measure"
end
.endc

.end
