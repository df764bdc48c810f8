cdac step bench: G8 settling and top-plate capacitance
* ---------------------------------------------------------------------------
* cdac_step.sp  G8 half settling and top-plate capacitance
* ---------------------------------------------------------------------------

* supplies
vdd    vdd      0        {vdd}
vrsrc  vref_in  0        {vref}
rref   vref_in  vref     10
cref   vref     0        10n

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* From the reset state, H of G8 falls to ground at 50 ns (the step of
* decision 2), then L of G8 rises to vref at 450 ns, which restores the
* midscale charge balance and exercises the LVT pull-up.
vh8    h8_src   0  pwl(0 {vdd} 50n {vdd} 51n 0)
vl8    l8_src   0  pwl(0 0 450n 0 451n {vdd})
xbh8   h8_src   0  0  vdd  vdd  ctl_h8  sky130_fd_sc_hd__buf_2
xbl8   l8_src   0  0  vdd  vdd  ctl_l8  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
* The trim units rest at ground and the bridge node floats, as in a
* conversion, so the top plate sees the trim as it does then.
xdac   top  ctl_h8  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+      ctl_l8  0  0  0  0  0  0  0  vdd
+      0  0  0  0  0  0  0  0  vref  vdd  0  cdac_half

* The top plate floats in use. The sampling switch in hold gives it its
* real junction load and leakage path, and .ic starts it at midscale.
vin    vin_src  0      0.6
rin    vin_src  vin    100
xsw    vin  vin  top  vdd  0  0  vdd  0  sample_switch
.ic v(top)=0.6

* next stage, the comparator core in its reset phase (clock low), as it is
* while the CDAC steps, with its bias. The other input sits at midscale.
xbias  vbn   vdd  0  bias
vclk   clk_src  0  0
rclk   clk_src  clk  100
vref2  other_src  0  0.6
rother other_src  other  100
xcore  top  other  clk  vbn  outp  outn  valid  vdd  0  comparator_core

* AC probe for the top-plate capacitance
iprobe 0  top  dc 0 ac 1

.options method=gear

.control
set num_threads=1
save v(top) v(xdac.bottom_h8) v(h8_src) v(l8_src) v(vdd)
tran 0.1n 850n 0 0.5n

* 0.25 LSB on one top plate, half of the differential step
let tol   = 0.25 * 2.344e-3 / 2
let vhalf = v(vdd)[0] / 2
let ok    = 1

let vstart = 1e30
let vdown  = 1e30
let vup    = 1e30
let bstart = 1e30
let bdown  = 1e30
meas tran vstart find v(top) at=45n
meas tran vdown  find v(top) at=445n
meas tran vup    find v(top) at=845n
meas tran bstart find v(xdac.bottom_h8) at=45n
meas tran bdown  find v(xdac.bottom_h8) at=445n
if vstart > 1e29 | vdown > 1e29 | vup > 1e29 | bstart > 1e29 | bdown > 1e29
  let ok = 0
end

* settling, falling step
let tedge = 1e30
let tfall = 1e30
if ok = 1
  let err = abs(v(top) - vdown)
  meas tran tedge when v(h8_src)=$&vhalf fall=1
  meas tran tfall when err=$&tol fall=last from=50n to=445n
end
if tedge > 1e29 | tfall > 1e29
  echo "settling: measure failed"
else
  let settle = (tfall - tedge) * 1e9
  echo "settle_ns = $&settle"
end

* settling, rising step
let tedge = 1e30
let trise = 1e30
if ok = 1
  let err = abs(v(top) - vup)
  meas tran tedge when v(l8_src)=$&vhalf rise=1
  meas tran trise when err=$&tol fall=last from=450n to=845n
end
if tedge > 1e29 | trise > 1e29
  echo "settling up: measure failed"
else
  let settle_up = (trise - tedge) * 1e9
  echo "settle_up_ns = $&settle_up"
end

* capacitance at 1 MHz, reset state
* The G8 step moves 128 of the 512 units, so C_T is four times the step
* ratio times the capacitance seen from the top plate.
set measured = $&ok
if ok = 1
  let ratio = (vstart - vdown) / (bstart - bdown)
  set ratio = $&ratio
end
ac lin 1 1meg 1meg
if $measured = 1 & length(v(top)) = 1
  let ctop = 1 / (2 * pi * 1e6 * abs(v(top)))
  let ct = 4 * ctop * $ratio
  let cp_ratio = ctop / ct - 1
  let ct_pf = ct * 1e12
  echo "ct_pf = $&ct_pf"
  echo "cp_ratio = $&cp_ratio"
else
  echo "capacitance: measure failed"
end
.endc

.end
