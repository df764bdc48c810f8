powerup: first conversions with the boost capacitors empty
* ---------------------------------------------------------------------------
* powerup.sp  first conversions with the boost capacitors empty
* ---------------------------------------------------------------------------
.include $ROOT/cells/thole_sar.spice
.include $ROOT/benches/fixture.spice

* Frame 1 starts at the first clock after reset at -0.6 V, frame 2 converts
* +0.6 V and frame 3 -0.6 V again. Each change comes in clock 8.
.param ta={8*tclk}   tstep={14*tclk}   te=1n
vinp_s  inp_s  0  pwl(0 0.3  {ta} 0.3  {ta+te} 0.9  {ta+tstep} 0.9  {ta+tstep+te} 0.3)
vinn_s  inn_s  0  pwl(0 0.9  {ta} 0.9  {ta+te} 0.3  {ta+tstep} 0.3  {ta+tstep+te} 0.9)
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

* boost capacitors of both switches empty at power-up
.ic v(xadc.xswp.boost_top)=0  v(xadc.xswp.boost_bot)=0  v(xadc.xswp.gate)=0
.ic v(xadc.xswn.boost_top)=0  v(xadc.xswn.boost_bot)=0  v(xadc.xswn.gate)=0

* KLU factors and solves the extracted blocks in half the time of the
* default solver, with the same codes.
.options method=gear klu

.control
set num_threads=1
save v(vinp) v(vinn) v(eoc) v(xadc.xswp.gate) v(xadc.xswn.gate)
+    v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let tstop = 43*tclk

* step bound as in adc_dc.sp, where 5 ns was compared with 1 ns
tran 5n $&tstop

* boost gates at the start, to show that the run began empty
let gate_start = 1e30
meas tran gate_start find v(xadc.xswp.gate) at=1n

* Frame k (1 to 3) samples until 14(k-1)+3 clocks and shows its code from
* 14(k-1)+13.5.
let codes = vector(3)
let k = 1
let good = 0
while k <= 3
  let teoc = 1e30
  meas tran teoc when v(eoc)=$&supply/2 rise=$&k
  let expect = (14*(k-1) + 13.5)*tclk
  if abs(teoc - expect) < tclk/4
    let tread = teoc + tclk/2
    let code = 0
    let weight = 512
    let missing = 0
    foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
      let bitlevel = 1e30
      meas tran bitlevel find v($bit) at=$&tread
      if bitlevel > 1e29
        let missing = missing + 1
      end
      if bitlevel > supply/2
        let code = code + weight
      end
      let weight = weight/2
    end
    if missing = 0
      let codes[k-1] = code
      let good = good + 1
    else
      echo "powerup: frame $&k has an unread bit"
    end
  else
    echo "powerup: frame $&k has no EOC at the expected time"
  end
  let k = k + 1
end

if good = 3 & gate_start < 1e29
  let code1 = codes[0]
  let code2 = codes[1]
  let code3 = codes[2]
  let first_diff = abs(code1 - code3)
  echo "gate_start_v = $&gate_start"
  echo "frame1_code = $&code1"
  echo "frame2_code = $&code2"
  echo "frame3_code = $&code3"
  echo "first_diff_lsb = $&first_diff"
else
  echo "powerup: first_diff_lsb not measured"
end
.endc
.end
