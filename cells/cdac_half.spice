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
* CDAC half
* ---------------------------------------------------------------------------
.subckt cdac_half top ctl_h8 ctl_h7 ctl_h6 ctl_h5 ctl_h4 ctl_h3 ctl_h2 ctl_h1
+ ctl_l8 ctl_l7 ctl_l6 ctl_l5 ctl_l4 ctl_l3 ctl_l2 ctl_l1 ctl_0 vref vdd vss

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

.ends cdac_half
