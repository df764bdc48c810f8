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
+    v(xdut.sel_in_late_b) v(xdut.sel_in_late) v(xdut.sel_in_nand_stack)
+    v(xdut.sel_in_nor_stack) v(xdut.sel_in_on_hold) v(xdut.sel_in_on_hold_b)
+    v(xdut.sel_in_off_hold) v(xdut.sel_in_off_hold_b)
+    v(xdut.sel_test_late_b) v(xdut.sel_test_late) v(xdut.sel_test_nand_stack)
+    v(xdut.sel_test_nor_stack) v(xdut.sel_test_on_hold) v(xdut.sel_test_on_hold_b)
+    v(xdut.sel_test_off_hold) v(xdut.sel_test_off_hold_b)
* At this 0.2 ns bound the figures follow the step pattern by a few mV, so
* two drawings are compared with a 0.02 ns bound.
tran 0.1n 11.5u 0 0.2n

* device, drain, gate and source of every thin-oxide device of the switch
* The fingers of one device share its terminals, so the first stands for
* all, and xmn2 and xmp2 share every terminal with xmn1 and xmp1.
set thin = ( xdin.xme1n    xdut.sel_in_b             sel_in                    vss
+            xdin.xme1p    xdut.sel_in_b             sel_in                    vdd
+            xdin.xme2n    xdut.sel_in_on            xdut.sel_in_b             vss
+            xdin.xme2p    xdut.sel_in_on            xdut.sel_in_b             vdd
+            xdin.xmd1n    xdut.sel_in_late_b        xdut.sel_in_on            vss
+            xdin.xmd1p    xdut.sel_in_late_b        xdut.sel_in_on            vdd
+            xdin.xmd2n    xdut.sel_in_late          xdut.sel_in_late_b        vss
+            xdin.xmd2p    xdut.sel_in_late          xdut.sel_in_late_b        vdd
+            xdin.xmna1    xdut.sel_in_on_hold_b     sel_in                    xdut.sel_in_nand_stack
+            xdin.xmna2    xdut.sel_in_nand_stack    xdut.sel_in_late          vss
+            xdin.xmnp1    xdut.sel_in_on_hold_b     sel_in                    vdd
+            xdin.xmnp2    xdut.sel_in_on_hold_b     xdut.sel_in_late          vdd
+            xdin.xmra1    xdut.sel_in_off_hold      sel_in                    vss
+            xdin.xmra2    xdut.sel_in_off_hold      xdut.sel_in_late          vss
+            xdin.xmrp1    xdut.sel_in_off_hold      sel_in                    xdut.sel_in_nor_stack
+            xdin.xmrp2    xdut.sel_in_nor_stack     xdut.sel_in_late          vdd
+            xdin.xmhn     xdut.sel_in_on_hold       xdut.sel_in_on_hold_b     vss
+            xdin.xmhp     xdut.sel_in_on_hold       xdut.sel_in_on_hold_b     vdd
+            xdin.xmfn     xdut.sel_in_off_hold_b    xdut.sel_in_off_hold      vss
+            xdin.xmfp     xdut.sel_in_off_hold_b    xdut.sel_in_off_hold      vdd
+            xdin.xmbn1    xdut.sel_in_b             xdut.sel_in_on_hold       vss
+            xdin.xmbp1    xdut.sel_in_b             xdut.sel_in_off_hold_b    vdd
+            xdin.xmon1    xdut.sel_in_on            xdut.sel_in_off_hold      vss
+            xdin.xmop1    xdut.sel_in_on            xdut.sel_in_on_hold_b     vdd
+            xdtest.xme1n  xdut.sel_test_b           sel_test                  vss
+            xdtest.xme1p  xdut.sel_test_b           sel_test                  vdd
+            xdtest.xme2n  xdut.sel_test_on          xdut.sel_test_b           vss
+            xdtest.xme2p  xdut.sel_test_on          xdut.sel_test_b           vdd
+            xdtest.xmd1n  xdut.sel_test_late_b      xdut.sel_test_on          vss
+            xdtest.xmd1p  xdut.sel_test_late_b      xdut.sel_test_on          vdd
+            xdtest.xmd2n  xdut.sel_test_late        xdut.sel_test_late_b      vss
+            xdtest.xmd2p  xdut.sel_test_late        xdut.sel_test_late_b      vdd
+            xdtest.xmna1  xdut.sel_test_on_hold_b   sel_test                  xdut.sel_test_nand_stack
+            xdtest.xmna2  xdut.sel_test_nand_stack  xdut.sel_test_late        vss
+            xdtest.xmnp1  xdut.sel_test_on_hold_b   sel_test                  vdd
+            xdtest.xmnp2  xdut.sel_test_on_hold_b   xdut.sel_test_late        vdd
+            xdtest.xmra1  xdut.sel_test_off_hold    sel_test                  vss
+            xdtest.xmra2  xdut.sel_test_off_hold    xdut.sel_test_late        vss
+            xdtest.xmrp1  xdut.sel_test_off_hold    sel_test                  xdut.sel_test_nor_stack
+            xdtest.xmrp2  xdut.sel_test_nor_stack   xdut.sel_test_late        vdd
+            xdtest.xmhn   xdut.sel_test_on_hold     xdut.sel_test_on_hold_b   vss
+            xdtest.xmhp   xdut.sel_test_on_hold     xdut.sel_test_on_hold_b   vdd
+            xdtest.xmfn   xdut.sel_test_off_hold_b  xdut.sel_test_off_hold    vss
+            xdtest.xmfp   xdut.sel_test_off_hold_b  xdut.sel_test_off_hold    vdd
+            xdtest.xmbn1  xdut.sel_test_b           xdut.sel_test_on_hold     vss
+            xdtest.xmbp1  xdut.sel_test_b           xdut.sel_test_off_hold_b  vdd
+            xdtest.xmon1  xdut.sel_test_on          xdut.sel_test_off_hold    vss
+            xdtest.xmop1  xdut.sel_test_on          xdut.sel_test_on_hold_b   vdd
+            xisamp.xmn    xdut.sample_b             sample                    vss
+            xisamp.xmp    xdut.sample_b             sample                    vdd
+            xmsn1         vin                       xdut.sel_in_on            xdut.mid
+            xmsp1         vin                       xdut.sel_in_b             xdut.mid
+            xmtn1         vtest                     xdut.sel_test_on          xdut.mid
+            xmtp1         vtest                     xdut.sel_test_b           xdut.mid
+            xmn1          xdut.mid                  xdut.gate                 top
+            xmp1          xdut.mid                  xdut.sample_b             top
+            xmbc          xdut.boost_bot            xdut.sample_b             vss
+            xmgc          xdut.stack                xdut.sample_b             vss
+            xmbi          xdut.mid                  xdut.gate                 xdut.boost_bot )

set thick_devices = ( xmtc xmgs xmpd xmpu xmbg )
set thick_drains  = ( xdut.boost_top xdut.gate xdut.pass_gate vdd xdut.boost_top )
set thick_gates   = ( xdut.gate vdd sample sample xdut.pass_gate )
set thick_sources = ( vdd xdut.stack xdut.boost_bot xdut.pass_gate xdut.gate )

* largest drain-source and gate-channel voltage of the thin-oxide devices
let vds_max = 0
let vgc_max = 0
set vds_device = none
set vgc_device = none
let entries = $#thin
let k = 1
let thin_count = 0
while k < entries
  let kd = k + 1
  let kg = k + 2
  let ks = k + 3
  set device = $thin[$&k]
  set drain  = $thin[$&kd]
  set gate   = $thin[$&kg]
  set source = $thin[$&ks]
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
  let thin_count = thin_count + 1
  let k = k + 4
end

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

if entries = 4*59 & thin_count = 59 & thick_count = 5 & length(v(top)) > 1000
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
