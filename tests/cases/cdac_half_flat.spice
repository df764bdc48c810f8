* cdac_half, flat in the manner of a Magic extraction, hand-written
* Reduced array: H8 and L8 of 4 units, H7 and L7 of 2, one unit on every
* other line, one fixed unit, three dummies. The bottom net of L7 is named
* bottom_h7, and the net of H7 carries no name of its line. Driver devices
* list drain and source in either order, and H8's output stage has two
* fingers.
.subckt cdac_half top ctl_h8 ctl_h7 ctl_h6 ctl_h5 ctl_h4 ctl_h3 ctl_h2 ctl_h1
+ ctl_l8 ctl_l7 ctl_l6 ctl_l5 ctl_l4 ctl_l3 ctl_l2 ctl_l1 ctl_0 vref vdd vss
X0 top bottom_h8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 top bottom_h8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 top bottom_h8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 top bottom_h8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 top bottom_l8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 top bottom_l8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 top bottom_l8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X7 top bottom_l8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 top a_n1210_340# sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X9 top a_n1210_340# sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X10 top bottom_h7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X11 top bottom_h7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X12 top bottom_h6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X13 top bottom_l6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X14 top bottom_h5 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X15 top bottom_l5 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X16 top bottom_h4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X17 top bottom_l4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X18 top bottom_h3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X19 top bottom_l3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X20 top bottom_h2 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X21 top bottom_l2 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X22 top bottom_h1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X23 top bottom_l1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X24 top bottom_0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X25 top vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X27 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X28 a_900_n75# vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X29 xdh8_ctl_b ctl_h8 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X30 vdd ctl_h8 xdh8_ctl_b vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X31 bottom_h8 xdh8_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X32 vss xdh8_ctl_b bottom_h8 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X33 bottom_h8 xdh8_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X34 vref xdh8_ctl_b bottom_h8 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X35 xdl8_ctl_b ctl_l8 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X36 xdl8_ctl_b ctl_l8 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X37 bottom_l8 xdl8_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X38 bottom_l8 xdl8_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X39 xdh7_ctl_b ctl_h7 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X40 xdh7_ctl_b ctl_h7 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X41 vss xdh7_ctl_b a_n1210_340# vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X42 a_n1210_340# xdh7_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X43 xdl7_ctl_b ctl_l7 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X44 xdl7_ctl_b ctl_l7 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X45 bottom_h7 xdl7_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X46 vref xdl7_ctl_b bottom_h7 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X47 xdh6_ctl_b ctl_h6 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X48 xdh6_ctl_b ctl_h6 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X49 bottom_h6 xdh6_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X50 bottom_h6 xdh6_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X51 xdl6_ctl_b ctl_l6 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X52 xdl6_ctl_b ctl_l6 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X53 bottom_l6 xdl6_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X54 bottom_l6 xdl6_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X55 xdh5_ctl_b ctl_h5 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X56 xdh5_ctl_b ctl_h5 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X57 bottom_h5 xdh5_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X58 bottom_h5 xdh5_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X59 xdl5_ctl_b ctl_l5 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X60 xdl5_ctl_b ctl_l5 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X61 bottom_l5 xdl5_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X62 bottom_l5 xdl5_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X63 xdh4_ctl_b ctl_h4 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X64 xdh4_ctl_b ctl_h4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X65 bottom_h4 xdh4_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X66 bottom_h4 xdh4_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X67 xdl4_ctl_b ctl_l4 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X68 xdl4_ctl_b ctl_l4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X69 bottom_l4 xdl4_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X70 bottom_l4 xdl4_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X71 xdh3_ctl_b ctl_h3 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X72 xdh3_ctl_b ctl_h3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X73 bottom_h3 xdh3_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X74 bottom_h3 xdh3_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X75 xdl3_ctl_b ctl_l3 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X76 xdl3_ctl_b ctl_l3 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X77 bottom_l3 xdl3_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X78 bottom_l3 xdl3_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X79 xdh2_ctl_b ctl_h2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X80 xdh2_ctl_b ctl_h2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X81 bottom_h2 xdh2_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X82 bottom_h2 xdh2_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X83 xdl2_ctl_b ctl_l2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X84 xdl2_ctl_b ctl_l2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X85 bottom_l2 xdl2_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X86 bottom_l2 xdl2_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X87 xdh1_ctl_b ctl_h1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X88 xdh1_ctl_b ctl_h1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X89 bottom_h1 xdh1_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X90 bottom_h1 xdh1_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X91 xdl1_ctl_b ctl_l1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X92 xdl1_ctl_b ctl_l1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X93 bottom_l1 xdl1_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X94 bottom_l1 xdl1_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X95 xd0_ctl_b ctl_0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X96 xd0_ctl_b ctl_0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X97 bottom_0 xd0_ctl_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X98 bottom_0 xd0_ctl_b vref vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X99 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 top vss 41.3f
C1 top bottom_h8 2.1f
C2 top a_n1210_340# 0.8f
C3 bottom_h8 vss 9.6f
C4 bottom_l8 vss 9.4f
C5 xdh8_ctl_b vss 1.2f
C6 bottom_0 top 0.35f
.ends
