hold_current: supply current of one sampling switch in hold
* ---------------------------------------------------------------------------
* hold_current.sp  supply current of one switch in hold
* ---------------------------------------------------------------------------

* supplies, the switch on its own
vdd    vdd     0  {vdd}
vsw    vdd     vdd_sw  0

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* One 714 ns track of 0.6 V, then hold with the pin at 0 V and the test pin
* at 1.2 V, in conversion mode. The current is averaged over the last
* microsecond of a 4 us hold, once the edges have settled.
.param ttrack = 714n
vsrc   vsrc   0  pwl(0 0.6 1800n 0.6 1801n 0)
rsrc   vsrc   vin    100
vtsrc  vtsrc  0      1.2
rtsrc  vtsrc  vtest  100

vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pwl(0 0 1000n 0 1001n {vdd} {1000n+ttrack} {vdd} {1001n+ttrack} 0)
xbsel   sel_in_src    0  0  vdd  vdd  sel_in    sky130_fd_sc_hd__buf_2
xbtest  sel_test_src  0  0  vdd  vdd  sel_test  sky130_fd_sc_hd__buf_2
xbsamp  sample_src    0  0  vdd  vdd  sample    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xdut   vin  vtest  top  sel_in  sel_test  sample  vdd_sw  0  sample_switch

* CDAC half and comparator input
cload  top  0  10p

.options method=gear

.control
set num_threads=1
save i(vsw) v(top)
tran 1n 5.8u 0 5n

* average over 4.8 to 5.8 us
let isw = 1e30
meas tran isw avg i(vsw) from=4.8u to=5.8u
if isw > 1e29
  echo "hold_current: measure failed"
else
  let supply_na = 1e9 * isw
  echo "supply_na = $&supply_na"
end
.endc

.end
