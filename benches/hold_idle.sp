hold_idle: boosted gate after a short and after a 1 ms hold
* ---------------------------------------------------------------------------
* hold_idle.sp  boosted gate after a short and after a 1 ms hold
* ---------------------------------------------------------------------------

* supplies
vdd   vdd  0  {vdd}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* Track 714 ns, hold 4.29 us (one frame), track again, hold 1 ms, track a
* third time. The input stays at 0.6 V.
.param ttrack = 714n   tshort = 4286n   tlong = 1m
.param t1 = 1000n   t2 = {t1+ttrack+tshort}   t3 = {t2+ttrack+tlong}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam ttrack = {ttrack}
vsrc   vsrc   0  0.6
rsrc   vsrc   vin    100
vtsrc  vtsrc  0      0.6
rtsrc  vtsrc  vtest  100

* logic through kit buffers
vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pwl(0 0
+ {t1} 0 {t1+1n} {vdd} {t1+ttrack} {vdd} {t1+ttrack+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+ttrack} {vdd} {t2+ttrack+1n} 0
+ {t3} 0 {t3+1n} {vdd} {t3+ttrack} {vdd} {t3+ttrack+1n} 0)
xbsel   sel_in_src    0  0  vdd  vdd  sel_in    sky130_fd_sc_hd__buf_2
xbtest  sel_test_src  0  0  vdd  vdd  sel_test  sky130_fd_sc_hd__buf_2
xbsamp  sample_src    0  0  vdd  vdd  sample    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xdut   vin  vtest  top  sel_in  sel_test  sample  vdd  0  sample_switch

* CDAC half and comparator input
cload  top  0  10p

.options method=gear

.control
set num_threads=1
save v(top) v(xdut.gate) v(xdut.mid)
let tstop = t3 + ttrack + 100e-9
tran 1n $&tstop 0 10n

* gate over mid 50 ns into the track and at its end, after each hold
let tearly2 = t2 + 50e-9
let tlate2  = t2 + ttrack - 10e-9
let tearly3 = t3 + 50e-9
let tlate3  = t3 + ttrack - 10e-9
let gate2 = 1e30
let mid2  = 1e30
let gate3 = 1e30
let mid3  = 1e30
let end2  = 1e30
let end3  = 1e30
meas tran gate2 find v(xdut.gate) at=$&tearly2
meas tran mid2  find v(xdut.mid)  at=$&tearly2
meas tran gate3 find v(xdut.gate) at=$&tearly3
meas tran mid3  find v(xdut.mid)  at=$&tearly3
meas tran end2  find v(xdut.gate) at=$&tlate2
meas tran end3  find v(xdut.gate) at=$&tlate3
if gate2 > 1e29 | mid2 > 1e29 | gate3 > 1e29 | mid3 > 1e29 | end2 > 1e29 | end3 > 1e29
  echo "hold_idle: measure failed"
else
  let boost_short = gate2 - mid2
  let boost_long  = gate3 - mid3
  let early = 1e3 * abs(gate3 - gate2)
  let late  = 1e3 * abs(end3 - end2)
  let boost_diff = early
  if late > boost_diff
    let boost_diff = late
  end
  echo "boost_short_v = $&boost_short"
  echo "boost_long_v = $&boost_long"
  echo "boost_diff_mv = $&boost_diff"
end
.endc

.end
