idle: first conversion after a long idle
* ---------------------------------------------------------------------------
* idle.sp  first conversion after a long idle
* ---------------------------------------------------------------------------
.include $ROOT/cells/thole_sar.spice
.include $ROOT/benches/fixture.spice

* The clock runs with SOC low for tidle after reset. SOC then rises for two
* back-to-back frames at -0.6 V, and the second is the reference. The SOC
* edge sits a quarter clock after tidle, because at 1 ms an edge on a clock
* edge collapsed the time step.
.param   tidle = 1m
.csparam tidle = {tidle}
vsoc_s  soc_s  0  pwl(0 0  {tidle+tclk/4} 0  {tidle+tclk/4+1n} {vdd})
rsoc    soc_s  soc   100
vinp_s  inp_s  0  0.3
vinn_s  inn_s  0  0.9
rinp    inp_s  vinp  100
rinn    inn_s  vinn  100
vtest   test_s 0     0.6
rtestp  test_s vtestp  100
rtestn  test_s vtestn  100

xadc  vinp vinn vtestp vtestn vref vdda 0 vddd 0
+     clk rst_n soc low low low low low low low low
+     low low low low low low
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc unres tm_bit tm_strobe tm_done err
+     thole_sar

.options method=gear

.control
set num_threads=1
save v(eoc) v(xadc.xswp.boost_top) v(xadc.xswp.boost_bot)
+    v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let tstop = tidle + 33*tclk
tran 1n $&tstop

* boost capacitor voltage at the end of the idle, just before the first track
let top_idle = 1e30
let bottom_idle = 1e30
meas tran top_idle    find v(xadc.xswp.boost_top) at=$&tidle
meas tran bottom_idle find v(xadc.xswp.boost_bot) at=$&tidle

* the two EOCs after the idle, and their codes
let codes = vector(2)
let k = 1
let good = 0
while k <= 2
  let teoc = 1e30
  meas tran teoc when v(eoc)=$&supply/2 rise=$&k
  if teoc > tidle & teoc < tstop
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
      echo "idle: frame $&k has an unread bit"
    end
  else
    echo "idle: frame $&k has no EOC after the idle"
  end
  let k = k + 1
end

if good = 2 & top_idle < 1e29 & bottom_idle < 1e29
  let code1 = codes[0]
  let code2 = codes[1]
  let idle_diff = abs(code1 - code2)
  let boost_idle = top_idle - bottom_idle
  echo "boost_idle_v = $&boost_idle"
  echo "idle_code = $&code1"
  echo "next_code = $&code2"
  echo "idle_diff_lsb = $&idle_diff"
else
  echo "idle: idle_diff_lsb not measured"
end
.endc
.end
