* ---------------------------------------------------------------------------
* cdac_half.spice  split binary CDAC half with bottom-plate drivers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* unit tree
* ---------------------------------------------------------------------------
* The top plate (c0) is the capm plate, contacted from met4 above the met3
* bottom plate (c1), which shields it from the substrate. The kit model
* carries no plate parasitic, so the substrate load of c1 appears only in
* extraction and falls on the drivers, not on the top plate.
.subckt cdac_unit1 top bottom
xc   top  bottom  sky130_fd_pr__cap_mim_m3_1  w=3  l=3
.ends cdac_unit1

.subckt cdac_unit2 top bottom
xa   top  bottom  cdac_unit1
xb   top  bottom  cdac_unit1
.ends cdac_unit2

.subckt cdac_unit4 top bottom
xa   top  bottom  cdac_unit2
xb   top  bottom  cdac_unit2
.ends cdac_unit4

.subckt cdac_unit8 top bottom
xa   top  bottom  cdac_unit4
xb   top  bottom  cdac_unit4
.ends cdac_unit8

.subckt cdac_unit16 top bottom
xa   top  bottom  cdac_unit8
xb   top  bottom  cdac_unit8
.ends cdac_unit16

.subckt cdac_unit32 top bottom
xa   top  bottom  cdac_unit16
xb   top  bottom  cdac_unit16
.ends cdac_unit32

.subckt cdac_unit64 top bottom
xa   top  bottom  cdac_unit32
xb   top  bottom  cdac_unit32
.ends cdac_unit64

.subckt cdac_unit128 top bottom
xa   top  bottom  cdac_unit64
xb   top  bottom  cdac_unit64
.ends cdac_unit128

* ---------------------------------------------------------------------------
* bottom-plate driver
* ---------------------------------------------------------------------------
* The output stage runs between vref and vss. Its pull-up is LVT because
* it sees only vref of gate drive, and a standard pfet is near cut-off
* there at ss_cold. With its gate at vdd it is off by vdd-vref.
.subckt cdac_driver ctl bottom vref vdd vss wn=0.42 wp=0.42
xmn1  ctl_b   ctl    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122      as=0.122      pd=1.42          ps=1.42
xmp1  ctl_b   ctl    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244      as=0.244      pd=2.26          ps=2.26
xmn2  bottom  ctl_b  vss   vss   sky130_fd_pr__nfet_01v8      w={wn}  l=0.15  ad={wn*0.29}  as={wn*0.29}  pd={2*wn+0.58}  ps={2*wn+0.58}
xmp2  bottom  ctl_b  vref  vdd   sky130_fd_pr__pfet_01v8_lvt  w={wp}  l=0.35  ad={wp*0.29}  as={wp*0.29}  pd={2*wp+0.58}  ps={2*wp+0.58}
.ends cdac_driver

* ---------------------------------------------------------------------------
* trim units
* ---------------------------------------------------------------------------
* A trim unit is a 2 x 2 um MIM, about 9.5 fF, half an array unit: 31 of
* them and the quarter unit t5 make the bridge node's 300 fF, which keeps
* its swing within 0 to 1.2 V (see below). Copies share one shape, so the
* binary ratios hold at every capacitance corner.
.subckt trim_unit1 top bottom
xc   top  bottom  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
.ends trim_unit1

.subckt trim_unit2 top bottom
xa   top  bottom  trim_unit1
xb   top  bottom  trim_unit1
.ends trim_unit2

.subckt trim_unit4 top bottom
xa   top  bottom  trim_unit2
xb   top  bottom  trim_unit2
.ends trim_unit4

.subckt trim_unit8 top bottom
xa   top  bottom  trim_unit4
xb   top  bottom  trim_unit4
.ends trim_unit8

.subckt trim_unit16 top bottom
xa   top  bottom  trim_unit8
xb   top  bottom  trim_unit8
.ends trim_unit16

* ---------------------------------------------------------------------------
* CDAC half
* ---------------------------------------------------------------------------
* The trim ports: ctl_t4 to ctl_t0 and ctl_t5 are the trim units' levels,
* ctl_tr the rest level of this side, and trk the sampling control, high
* while the switch tracks.
.subckt cdac_half top ctl_h8 ctl_h7 ctl_h6 ctl_h5 ctl_h4 ctl_h3 ctl_h2 ctl_h1
+ ctl_l8 ctl_l7 ctl_l6 ctl_l5 ctl_l4 ctl_l3 ctl_l2 ctl_l1 ctl_0
+ ctl_t5 ctl_t4 ctl_t3 ctl_t2 ctl_t1 ctl_t0 ctl_tr trk vref vdd vss

* switched halves
xh8   top  bottom_h8  cdac_unit128
xl8   top  bottom_l8  cdac_unit128
xh7   top  bottom_h7  cdac_unit64
xl7   top  bottom_l7  cdac_unit64
xh6   top  bottom_h6  cdac_unit32
xl6   top  bottom_l6  cdac_unit32
xh5   top  bottom_h5  cdac_unit16
xl5   top  bottom_l5  cdac_unit16
xh4   top  bottom_h4  cdac_unit8
xl4   top  bottom_l4  cdac_unit8
xh3   top  bottom_h3  cdac_unit4
xl3   top  bottom_l3  cdac_unit4
xh2   top  bottom_h2  cdac_unit2
xl2   top  bottom_l2  cdac_unit2
xh1   top  bottom_h1  cdac_unit1
xl1   top  bottom_l1  cdac_unit1
x0    top  bottom_0   cdac_unit1

* fixed unit
xfix  top  vss        cdac_unit1

* drivers
* Pull-up width scales with the group (1/32 um a unit) down to minimum.
* The slowest group sets the settling tail, because every bottom plate
* takes a kick from the top-plate step.
xdh8  ctl_h8  bottom_h8  vref  vdd  vss  cdac_driver  wn=1     wp=4
xdl8  ctl_l8  bottom_l8  vref  vdd  vss  cdac_driver  wn=1     wp=4
xdh7  ctl_h7  bottom_h7  vref  vdd  vss  cdac_driver  wn=0.5   wp=2
xdl7  ctl_l7  bottom_l7  vref  vdd  vss  cdac_driver  wn=0.5   wp=2
xdh6  ctl_h6  bottom_h6  vref  vdd  vss  cdac_driver  wn=0.42  wp=1
xdl6  ctl_l6  bottom_l6  vref  vdd  vss  cdac_driver  wn=0.42  wp=1
xdh5  ctl_h5  bottom_h5  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.5
xdl5  ctl_l5  bottom_l5  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.5
xdh4  ctl_h4  bottom_h4  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdl4  ctl_l4  bottom_l4  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdh3  ctl_h3  bottom_h3  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdl3  ctl_l3  bottom_l3  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdh2  ctl_h2  bottom_h2  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdl2  ctl_l2  bottom_l2  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdh1  ctl_h1  bottom_h1  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xdl1  ctl_l1  bottom_l1  vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42
xd0   ctl_0   bottom_0   vref  vdd  vss  cdac_driver  wn=0.42  wp=0.42

* ---------------------------------------------------------------------------
* offset trim
* ---------------------------------------------------------------------------
* The trim units hang on the bridge node, which reaches the top plate
* through cb. A unit of c moves the top plate by
*   vref * c * cb / (cb + c_bridge) / (C_T + Cp),  c_bridge = 300 fF + wiring,
* about 0.08 of its own size, so t0 moves it by 0.09 mV and the two sides,
* moving in opposite directions, make a step of 0.18 mV. The step sits low
* in its 0.17 to 0.25 mV window because the tester's bisection can land a
* noisy die one code off, by up to half a noise sigma past the step. cb is
* 4 x 3.3 um for the drawn bridge, whose wiring and shields add to
* c_bridge. The top plate sees cb in series with the bridge node, about
* 26 fF, 0.25% of C_T.
*
* The bridge node is joined to the rest level of this side while the switch
* tracks, so the sampled charge does not depend on the trim. Every unit
* then moves away from the rest level (the controller sets the direction)
* and the node follows by 0.9 of the move, from 0 up to 1.08 V or from
* vref down to 0.12 V, never past a junction.
xcb   top     bridge     sky130_fd_pr__cap_mim_m3_1  w=4  l=3.3
xt4   bridge  bottom_t4  trim_unit16
xt3   bridge  bottom_t3  trim_unit8
xt2   bridge  bottom_t2  trim_unit4
xt1   bridge  bottom_t1  trim_unit2
xt0   bridge  bottom_t0  trim_unit1
* quarter step, half of t0 with its perimeter share
xt5   bridge  bottom_t5  sky130_fd_pr__cap_mim_m3_1  w=2  l=1

* Unit drivers, minimum: the units move about 50 ns after the hold edge and
* have over 100 ns to settle before the first decision.
xdt4  ctl_t4  bottom_t4  vref  vdd  vss  cdac_driver
xdt3  ctl_t3  bottom_t3  vref  vdd  vss  cdac_driver
xdt2  ctl_t2  bottom_t2  vref  vdd  vss  cdac_driver
xdt1  ctl_t1  bottom_t1  vref  vdd  vss  cdac_driver
xdt0  ctl_t0  bottom_t0  vref  vdd  vss  cdac_driver
xdt5  ctl_t5  bottom_t5  vref  vdd  vss  cdac_driver
xdtr  ctl_tr  rest       vref  vdd  vss  cdac_driver

* bridge reset, a minimum TG: it opens at the hold edge with the bridge at
* a rail of vref, so its charge does not depend on the input.
xmti  trk_b   trk    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmtj  trk_b   trk    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmtn  bridge  trk    rest    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmtp  bridge  trk_b  rest    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends cdac_half
