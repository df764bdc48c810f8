* ---------------------------------------------------------------------------
* sample_switch.spice  input select and bootstrapped sampling switch
* ---------------------------------------------------------------------------

.subckt switch_inverter a y vdd vss
* Twice the minimum width holds sample_b near the rails against the kicks
* of the bootstrap. At 1/2 um it rose 34 mV above the supply at ff_hot.
xmn   y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp   y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
.ends switch_inverter

* ---------------------------------------------------------------------------
* select driver
* ---------------------------------------------------------------------------
* sel_b and sel_on drive the pfet and nfet gates of one select TG. A TG that
* closes or opens within a nanosecond swings mid that fast, and the wiring
* of mid couples each swing into the idle pin (400 uA spikes through its
* 100 ohm source at ff_hot). Small edge stages therefore move both gates
* over a few ns while the holding devices are off. The holding devices come
* back once late, a delayed copy of sel_on, agrees with sel, so the gates of
* a TG that has switched, or stays off, are held as firmly as before. Every
* inner net is a port, so that the benches probe it by one name in the
* schematic and in the extraction.

.subckt select_driver sel sel_b sel_on late_b late on_hold on_hold_b
+ off_hold off_hold_b nand_stack nor_stack vdd vss

* edge stages
* These sizes set the gate ramps (10 to 90%) at 4 to 6 ns at ff_hot and 4 to
* 14 ns at ss_cold, against one 357 ns clock between the open and close
* edges.
xme1n  sel_b   sel    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
xme1p  sel_b   sel    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26
xme2n  sel_on  sel_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
xme2p  sel_on  sel_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26

* delay of sel_on
* l=1 adds about 1 ns a stage after sel_on has crossed mid supply.
xmd1n  late_b  sel_on  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmd1p  late_b  sel_on  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmd2n  late    late_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xmd2p  late    late_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.12  as=0.12  pd=1.42  ps=1.42

* hold enables
* on_hold_b = nand(sel, late) and off_hold = nor(sel, late), each with its
* complement. Every pfet is l=0.25, which leaks 5 pA/um at ff_hot against
* 34 nA/um at l=0.15.
xmna1  on_hold_b   sel        nand_stack  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmna2  nand_stack  late       vss         vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnp1  on_hold_b   sel        vdd         vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnp2  on_hold_b   late       vdd         vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmra1  off_hold    sel        vss         vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmra2  off_hold    late       vss         vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmrp1  off_hold    sel        nor_stack   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmrp2  nor_stack   late       vdd         vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmhn   on_hold     on_hold_b  vss         vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmhp   on_hold     on_hold_b  vdd         vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmfn   off_hold_b  off_hold   vss         vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmfp   off_hold_b  off_hold   vdd         vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58

* holding devices
* Once in, these hold the TG gates near the rails against the kicks of mid
* through the TG channels. The nfets at 24 um keep sel_b within 15 mV of
* ground against the pfet TG. The pfets are l=0.25 for leakage, and 54 um
* keeps the pull-up of l=0.15 and 32 um at ss_cold. Both are listed finger
* by finger as drawn, outer fingers on the supply.
xmbn1  sel_b   on_hold     vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=1.74  pd=6.29  ps=12.58
xmbn2  sel_b   on_hold     vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=0.87  pd=6.29  ps=6.29
xmbn3  sel_b   on_hold     vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=0.87  pd=6.29  ps=6.29
xmbn4  sel_b   on_hold     vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=1.74  pd=6.29  ps=12.58
xmbp1  sel_b   off_hold_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=2.61  pd=9.29  ps=18.58
xmbp2  sel_b   off_hold_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmbp3  sel_b   off_hold_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmbp4  sel_b   off_hold_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmbp5  sel_b   off_hold_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmbp6  sel_b   off_hold_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=2.61  pd=9.29  ps=18.58
xmon1  sel_on  off_hold    vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=1.74  pd=6.29  ps=12.58
xmon2  sel_on  off_hold    vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=0.87  pd=6.29  ps=6.29
xmon3  sel_on  off_hold    vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=0.87  pd=6.29  ps=6.29
xmon4  sel_on  off_hold    vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=0.87   as=1.74  pd=6.29  ps=12.58
xmop1  sel_on  on_hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=2.61  pd=9.29  ps=18.58
xmop2  sel_on  on_hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmop3  sel_on  on_hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmop4  sel_on  on_hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmop5  sel_on  on_hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=1.305  pd=9.29  ps=9.29
xmop6  sel_on  on_hold_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=9  l=0.25  ad=1.305  as=2.61  pd=9.29  ps=18.58

.ends select_driver

.subckt sample_switch vin vtest top sel_in sel_test sample vdd vss

* gate drivers
xdin    sel_in    sel_in_b    sel_in_on    sel_in_late_b    sel_in_late
+       sel_in_on_hold    sel_in_on_hold_b    sel_in_off_hold    sel_in_off_hold_b
+       sel_in_nand_stack    sel_in_nor_stack    vdd  vss  select_driver
xdtest  sel_test  sel_test_b  sel_test_on  sel_test_late_b  sel_test_late
+       sel_test_on_hold  sel_test_on_hold_b  sel_test_off_hold  sel_test_off_hold_b
+       sel_test_nand_stack  sel_test_nor_stack  vdd  vss  select_driver
xisamp  sample    sample_b    vdd  vss  switch_inverter

* ---------------------------------------------------------------------------
* input select
* ---------------------------------------------------------------------------
* LVT so that both devices conduct near 0.9 V at ss_cold. The pfet is wide
* because it alone carries the top of the range there. The widths keep the
* select and sampling TGs in series under 300 ohm at ss_cold. Each nfet is
* 10 fingers of 6 um and each pfet 12 of 10 um, listed as drawn with the pin
* on the outer strips, because the kit's models are binned by width.
xmsn1   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=0.87  pd=12.58  ps=6.29
xmsn2   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn3   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn4   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn5   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn6   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn7   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn8   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn9   vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmsn10  vin    sel_in_on    mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=0.87  pd=12.58  ps=6.29
xmsp1   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=2.9  as=1.45  pd=20.58  ps=10.29
xmsp2   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp3   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp4   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp5   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp6   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp7   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp8   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp9   vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp10  vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp11  vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmsp12  vin    sel_in_b     mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=2.9  as=1.45  pd=20.58  ps=10.29
xmtn1   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=0.87  pd=12.58  ps=6.29
xmtn2   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn3   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn4   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn5   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn6   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn7   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn8   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn9   vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=0.87  as=0.87  pd=6.29  ps=6.29
xmtn10  vtest  sel_test_on  mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=0.87  pd=12.58  ps=6.29
xmtp1   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=2.9  as=1.45  pd=20.58  ps=10.29
xmtp2   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp3   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp4   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp5   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp6   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp7   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp8   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp9   vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp10  vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp11  vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=1.45  as=1.45  pd=10.29  ps=10.29
xmtp12  vtest  sel_test_b   mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.35  ad=2.9  as=1.45  pd=20.58  ps=10.29

* ---------------------------------------------------------------------------
* sampling gate
* ---------------------------------------------------------------------------
* Standard Vt and l=0.18 keep the off leakage into the top plate near
* 0.1 nA at ff_hot. While boosted, the gates of xmn1, xmn2 and xmbi sit up to
* vin+vdd (3.0 V at ff_hot) above their bulk. The inverted channel takes
* that voltage off the oxide, so only vdd appears across it. The pfet
* helps only near the top of the range and stays small to keep the
* top-plate junction load low.
* Each device is two fingers about one shared top-plate diffusion, which
* halves its junction load on the top plate. The outer (mid) strips are
* 1.0 um (nfet) and 0.4 um (pfet) wider than the contact needs, which keeps
* their metal away from the top strip's. At minimum width the strips'
* coupling put 3.1 fF between mid and top, and the hold droop at ff_hot
* rose from 0.03 to 0.21 mV as vin moved.
xmn1   mid  gate      top  vss  sky130_fd_pr__nfet_01v8  w=7   l=0.18  ad=9.03  as=1.015  pd=16.58  ps=0.29
xmn2   mid  gate      top  vss  sky130_fd_pr__nfet_01v8  w=7   l=0.18  ad=9.03  as=1.015  pd=16.58  ps=0.29
xmp1   mid  sample_b  top  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  ad=1.38  as=0.29   pd=5.38   ps=0.29
xmp2   mid  sample_b  top  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  ad=1.38  as=0.29   pd=5.38   ps=0.29

* ---------------------------------------------------------------------------
* bootstrap
* ---------------------------------------------------------------------------
* Boost cap about ten times the gate node, so the boosted gate keeps
* about 90% of vdd. The top plate (c0) is on the boost_top side because the
* bottom plate carries the substrate parasitic.
xcb    boost_top  boost_bot  sky130_fd_pr__cap_mim_m3_1  w=14  l=14

* xmtc, xmgs, xmpd, xmpu and xmbg are thick oxide (g5v0d10v5). The clamp
* grounds stack while the gate is still at vin+vdd, and pass_gate dips
* below ground at each track edge, so thin oxide there saw up to 2.2 V at
* ff_hot.

* hold phase: charge cap, clamp gate
* The clamp is 2 um wide so the gate falls fast at the hold edge. At 1 um
* the turn-off instant followed vin, and tracking distortion at ss_cold rose
* from -73 to -69 dBc.
xmbc   boost_bot  sample_b   vss        vss        sky130_fd_pr__nfet_01v8       w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmtc   boost_top  gate       vdd        boost_top  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmgs   gate       vdd        stack      vss        sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
xmgc   stack      sample_b   vss        vss        sky130_fd_pr__nfet_01v8       w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* track phase: cap across mid and gate
* xmbg is narrow so that the gate rises over about 5 ns. A faster gate
* reached vin+vdd while top still held the last sample, which put 2.25 V
* across the oxide of xmn1 and xmn2 at their top end.
xmbi   mid        gate       boost_bot  vss        sky130_fd_pr__nfet_01v8       w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmpd   pass_gate  sample     boost_bot  vss        sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpu   vdd        sample     pass_gate  vdd        sky130_fd_pr__pfet_g5v0d10v5  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbg   boost_top  pass_gate  gate       boost_top  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends sample_switch
