fullscale: conversions at the ends of the nominal range
* ---------------------------------------------------------------------------
* fullscale.sp  conversions at -1.164 V and +1.164 V
* ---------------------------------------------------------------------------
.include $ROOT/cells/thole_sar.spice
.include $ROOT/benches/fixture.spice

* Frame 0 converts zero, frames 1 and 2 the two ends, each applied in
* clock 8 of the frame before.
.param vneg=-1.164  vpos=1.164  ta={8*tclk}  tstep={14*tclk}  te=1n
vinp_s  inp_s  0  pwl(0 0.6  {ta} 0.6  {ta+te} {0.6+vneg/2}
+                   {ta+tstep} {0.6+vneg/2}  {ta+tstep+te} {0.6+vpos/2})
vinn_s  inn_s  0  pwl(0 0.6  {ta} 0.6  {ta+te} {0.6-vneg/2}
+                   {ta+tstep} {0.6-vneg/2}  {ta+tstep+te} {0.6-vpos/2})
rinp    inp_s  vinp  100
rinn    inn_s  vinn  100
vtest   test_s 0     0.6
rtestp  test_s vtestp  100
rtestn  test_s vtestn  100

xadc  vinp vinn vtestp vtestn vref vdda 0 vddd 0
+     clk rst_n high low low low low low low low low
+     low low low low low low
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc unres tm_bit tm_strobe tm_done err
+     thole_sar

* Gear integration, because the trapezoidal rule rings on the floating clamp
* node of the bootstrap. KLU factors and solves the extracted blocks in half
* the time of the default solver, with the same codes.
.options method=gear klu

.control
set num_threads=1
save v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let tstop = 43*tclk

* step bound as in adc_dc.sp, where 5 ns was compared with 1 ns
tran 5n $&tstop

foreach frame 1 2
  let nth = $frame + 1
  meas tran teoc when v(eoc)=0.9 rise=$&nth
  let expect = (14*$frame + 13.5)*tclk
  if abs(teoc - expect) < tclk/4
    let tread = teoc + tclk/2
    let code = 0
    let weight = 512
    foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
      meas tran bitlevel find v($bit) at=$&tread
      if bitlevel > supply/2
        let code = code + weight
      end
      let weight = weight/2
    end
    if $frame = 1
      echo "code_low = $&code"
    else
      echo "code_high = $&code"
    end
  else
    echo "fullscale: frame $frame has no EOC at the expected time"
  end
end
.endc
.end
