* ---------------------------------------------------------------------------
* trim_timer.spice  delay of the trim move after the hold edge
* ---------------------------------------------------------------------------
* GO rises about 50 ns after SAMPLE falls, and falls a few ns after SAMPLE
* rises. The trim units move on GO, so they move only once the sampling
* gate has fallen, and settle well before the first decision, which comes
* 178 ns after the hold edge at 2.8 MHz.
*
* The delay is a copy of the bias current discharging cx: the bias current
* is set by the bias resistor, so the delay spreads less over the corners
* than that of a starved inverter, and cx is charged once a frame only.
.subckt trim_timer sample go vbn vdd vss

* input inverter
xmn0  sb    sample  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp0  sb    sample  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ramp: x is held high while the switch tracks and falls at the bias
* current after the hold edge. The source is a copy of the bias diode.
xmp1  x     sb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn1  x     sb      s1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn2  s1    vbn     vss   vss  sky130_fd_pr__nfet_01v8  w=0.5   l=8     ad=0.15   as=0.15   pd=1.58  ps=1.58
xcx   x     vss     sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5

* detector: long channels hold the crossover current of the slow ramp to a
* few uA, and mn4 pulls x down once y rises, so the ramp ends at once.
xmp3  y     x       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn3  y     x       vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn4  x     y       s4    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn5  s4    sb      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* output, to the controller's TRIM_GO input
xmp6  yb    y       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn6  yb    y       vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp7  go    yb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn7  go    yb      vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends trim_timer
