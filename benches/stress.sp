stress: device voltages of the sampling switch at full scale
* ---------------------------------------------------------------------------
* stress.sp  device voltages of the sampling switch at full scale
* ---------------------------------------------------------------------------

* supplies
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* Frames of 14 clocks at 2.8 MHz, tracking for two clocks (714 ns). Frame 1
* tracks 0 V and holds with the pin at 1.2 V, frame 2 tracks 1.2 V and holds
* with the pin at 0 V, frame 3 tracks 0 V again. The pin moves 50 ns after
* each hold edge, and the test pin sits at the other end.
.param ttrack = 714n   tframe = 5000n   tmove = 50n
vsrc   vsrc   0  pwl(0 0
+ {1000n+ttrack+tmove}           0    {1001n+ttrack+tmove}           1.2
+ {1000n+tframe+ttrack+tmove}    1.2  {1001n+tframe+ttrack+tmove}    0)
rsrc   vsrc   vin    100
vtsrc  vtsrc  0  pwl(0 1.2
+ {1000n+ttrack+tmove}           1.2  {1001n+ttrack+tmove}           0
+ {1000n+tframe+ttrack+tmove}    0    {1001n+tframe+ttrack+tmove}    1.2)
rtsrc  vtsrc  vtest  100

* logic through kit buffers
vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pulse(0 {vdd} 1000n 1n 1n {ttrack-1n} {tframe})
xbsel   sel_in_src    vss  vss  vdd  vdd  sel_in    sky130_fd_sc_hd__buf_2
xbtest  sel_test_src  vss  vss  vdd  vdd  sel_test  sky130_fd_sc_hd__buf_2
xbsamp  sample_src    vss  vss  vdd  vdd  sample    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
xdut   vin  vtest  top  sel_in  sel_test  sample  vdd  vss  sample_switch

* CDAC half and comparator input
cload  top  vss  10p

.options method=gear

.control
set num_threads=1
save v(vdd) v(vss) v(vin) v(vtest) v(top) v(sel_in) v(sel_test) v(sample)
+    v(xdut.mid) v(xdut.gate) v(xdut.boost_top) v(xdut.boost_bot)
+    v(xdut.stack) v(xdut.pass_gate) v(xdut.sel_in_b) v(xdut.sel_test_b)
+    v(xdut.sample_b) v(xdut.sel_in_on) v(xdut.sel_test_on)
tran 0.1n 11.5u 0 0.2n

* terminals of every device of the switch, drain gate source
* The fingers of one device share its terminals, so the first stands for
* all, and xmn2 and xmp2 share every terminal with xmn1 and xmp1.
set thin_devices = ( xisel.xmn1 xisel.xmp1 xisel2.xmn1 xisel2.xmp1
+                    xitest.xmn1 xitest.xmp1 xitest2.xmn1 xitest2.xmp1
+                    xisamp.xmn xisamp.xmp xmsn1 xmsp1 xmtn1 xmtp1
+                    xmn1 xmp1 xmbc xmgc xmbi )
set thin_drains  = ( xdut.sel_in_b xdut.sel_in_b xdut.sel_in_on xdut.sel_in_on
+                    xdut.sel_test_b xdut.sel_test_b xdut.sel_test_on xdut.sel_test_on
+                    xdut.sample_b xdut.sample_b vin vin vtest vtest
+                    xdut.mid xdut.mid xdut.boost_bot xdut.stack xdut.mid )
set thin_gates   = ( sel_in sel_in xdut.sel_in_b xdut.sel_in_b
+                    sel_test sel_test xdut.sel_test_b xdut.sel_test_b
+                    sample sample xdut.sel_in_on xdut.sel_in_b xdut.sel_test_on xdut.sel_test_b
+                    xdut.gate xdut.sample_b xdut.sample_b xdut.sample_b xdut.gate )
set thin_sources = ( vss vdd vss vdd
+                    vss vdd vss vdd
+                    vss vdd xdut.mid xdut.mid xdut.mid xdut.mid
+                    top top vss vss xdut.boost_bot )

set thick_devices = ( xmtc xmgs xmpd xmpu xmbg )
set thick_drains  = ( xdut.boost_top xdut.gate xdut.pass_gate vdd xdut.boost_top )
set thick_gates   = ( xdut.gate vdd sample sample xdut.pass_gate )
set thick_sources = ( vdd xdut.stack xdut.boost_bot xdut.pass_gate xdut.gate )

* largest drain-source and gate-channel voltage of the thin-oxide devices
let vds_max = 0
let vgc_max = 0
set vds_device = none
set vgc_device = none
let k = 1
foreach device $thin_devices
  set drain  = $thin_drains[$&k]
  set gate   = $thin_gates[$&k]
  set source = $thin_sources[$&k]
  let vds = vecmax(abs(v($drain) - v($source)))
  let vgs = vecmax(abs(v($gate) - v($source)))
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vgc = vgs
  if vgd > vgc
    let vgc = vgd
  end
  if vds > vds_max
    let vds_max = vds
    set vds_device = $device
  end
  if vgc > vgc_max
    let vgc_max = vgc
    set vgc_device = $device
  end
  let k = k + 1
end
let thin_count = k - 1

* largest terminal voltage of the thick-oxide devices
let thick_max = 0
set thick_device = none
let k = 1
foreach device $thick_devices
  set drain  = $thick_drains[$&k]
  set gate   = $thick_gates[$&k]
  set source = $thick_sources[$&k]
  let vds = vecmax(abs(v($drain) - v($source)))
  let vgs = vecmax(abs(v($gate) - v($source)))
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vmax = vds
  if vgs > vmax
    let vmax = vgs
  end
  if vgd > vmax
    let vmax = vgd
  end
  if vmax > thick_max
    let thick_max = vmax
    set thick_device = $device
  end
  let k = k + 1
end
let thick_count = k - 1

if thin_count = 19 & thick_count = 5 & length(v(top)) > 1000
  echo "vds_max_v = $&vds_max"
  echo "vgc_max_v = $&vgc_max"
  echo "largest thin-oxide drain-source voltage in $vds_device"
  echo "largest thin-oxide gate-channel voltage in $vgc_device"
  echo "thick oxide: largest terminal voltage $&thick_max V in $thick_device, gate rating 5.0 V"
else
  echo "stress: device sweep failed"
end
.endc

.end
