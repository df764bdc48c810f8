switch bench: sampling path resistance and hold droop
* ---------------------------------------------------------------------------
* switch.sp  sampling path resistance and hold droop
* ---------------------------------------------------------------------------

* supplies
vdd   vdd  0  {vdd}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* Frame 1 tracks a 25-step staircase (0 to 1.2 V, 32 ns a step) with a
* 10 uA test current into the top plate, then returns to 0.6 V and holds
* while vin falls to 0. Frame 2 samples 0.6 V and holds while vin rises to
* 1.2 V. Each window is high for 893 ns, as at 2.8 MHz.
vsrc   vsrc  0  pwl(0 0 300n 0
+ 332n 0    333n 0.05 364n 0.05 365n 0.10 396n 0.10 397n 0.15 428n 0.15 429n 0.20
+ 460n 0.20 461n 0.25 492n 0.25 493n 0.30 524n 0.30 525n 0.35 556n 0.35 557n 0.40
+ 588n 0.40 589n 0.45 620n 0.45 621n 0.50 652n 0.50 653n 0.55 684n 0.55 685n 0.60
+ 716n 0.60 717n 0.65 748n 0.65 749n 0.70 780n 0.70 781n 0.75 812n 0.75 813n 0.80
+ 844n 0.80 845n 0.85 876n 0.85 877n 0.90 908n 0.90 909n 0.95 940n 0.95 941n 1.00
+ 972n 1.00 973n 1.05 1004n 1.05 1005n 1.10 1036n 1.10 1037n 1.15 1068n 1.15 1069n 1.20
+ 1100n 1.20 1101n 0.6
+ 1243n 0.6  1244n 0
+ 5900n 0    5901n 0.6
+ 6943n 0.6  6944n 1.2)
rsrc   vsrc   vin    100
vtsrc  vtsrc  0      0.6
rtsrc  vtsrc  vtest  100

* test current, off before the window closes
itest  0  top  pwl(0 0 300n 0 301n 10u 1100n 10u 1101n 0)

* logic through kit buffers
vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pulse(0 {vdd} 300n 1n 1n 892n 5700n)
xbsel   sel_in_src    0  0  vdd  vdd  sel_in    sky130_fd_sc_hd__buf_2
xbtest  sel_test_src  0  0  vdd  vdd  sel_test  sky130_fd_sc_hd__buf_2
xbsamp  sample_src    0  0  vdd  vdd  sample    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xdut   vin  vtest  top  sel_in  sel_test  sample  vdd  0  sample_switch

* CDAC half and comparator input
cload  top  0  10p

* second copy held open, top and vin forced for the leakage sweep
vtforce  tforce  0       0
rtforce  tforce  top_off 100
viforce  iforce  0       0
riforce  iforce  vin_off 100
xoff   vin_off  vtest  top_off  vdd  0  0  vdd  0  sample_switch

.options method=gear

.control
set num_threads=1
save v(vin) v(top) v(xdut.gate) v(sample_src) v(vdd) i(vtforce)
tran 0.5n 11.6u 0 2n

* boost settling, gate within 1% of its level at vin = 0
let vhalf  = v(vdd)[0] / 2
let tedge  = 1e30
let vboost = 1e30
let tboost = 1e30
meas tran tedge  when v(sample_src)=$&vhalf rise=1
meas tran vboost find v(xdut.gate) at=330n
if tedge < 1e29 & vboost < 1e29
  let vlevel = 0.99 * vboost
  meas tran tboost when v(xdut.gate)=$&vlevel rise=1 from=$&tedge
end
if tboost > 1e29
  echo "boost: measure failed"
else
  let boost = (tboost - tedge) * 1e9
  echo "boost_ns = $&boost"
end

* resistance, vin to top, one point a step, listed for the model
let ron_max = 0
let ron_min = 1e30
let failed  = 0
let step    = 0
while step < 25
  let tpoint = 331e-9 + 32e-9 * step
  let vtop = 1e30
  let vpin = 1e30
  meas tran vtop find v(top) at=$&tpoint
  meas tran vpin find v(vin) at=$&tpoint
  if vtop > 1e29 | vpin > 1e29
    let failed = failed + 1
  else
    let ron = (vtop - vpin) / 10e-6
    echo "ron_point $&step $&vpin $&ron"
    if ron > ron_max
      let ron_max = ron
    end
    if ron < ron_min
      let ron_min = ron
    end
  end
  let step = step + 1
end
if failed = 0
  echo "ron_max_ohm = $&ron_max"
  echo "ron_min_ohm = $&ron_min"
else
  echo "resistance: $&failed points failed"
end

* droop over 4.6 us, both directions
let vfall0 = 1e30
let vfall1 = 1e30
let vrise0 = 1e30
let vrise1 = 1e30
meas tran vfall0 find v(top) at=1233n
meas tran vfall1 find v(top) at=5833n
meas tran vrise0 find v(top) at=6933n
meas tran vrise1 find v(top) at=11533n
if vfall0 > 1e29 | vfall1 > 1e29 | vrise0 > 1e29 | vrise1 > 1e29
  echo "droop: measure failed"
else
  let droop = 1e3 * abs(vfall1 - vfall0)
  let rise  = 1e3 * abs(vrise1 - vrise0)
  if rise > droop
    let droop = rise
  end
  echo "droop_mv = $&droop"
end

* off-state leakage into the top plate, top and vin over 0 to 1.2 V
dc vtforce 0 1.2 0.1 viforce 0 1.2 0.1
if length(i(vtforce)) = 169
  let leak = 1e12 * vecmax(abs(i(vtforce)))
  echo "leak_max_pa = $&leak"
else
  echo "leakage: sweep failed"
end
.endc

.end
