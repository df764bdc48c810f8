* ---------------------------------------------------------------------------
* comparator_gate.spice  comparator inputs joined to the top plates
* ---------------------------------------------------------------------------

.subckt comparator_gate topp topn inp inn join vdd vss

* ---------------------------------------------------------------------------
* controls
* ---------------------------------------------------------------------------
* The shunt opens one gate delay after join rises. The series gates follow
* through a weak pull-up, so they close well after the sampling switch has
* opened and after the shunt. Both open at once when join falls.
xmjn   join_b    join    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmjp   join_b    join    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
* 0.42/8 closes the series gates 15 ns after join at ff_hot and 30 ns at
* ss_cold as drawn, where the wiring of series doubles its load
xmsn   series    join_b  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsp   series    join_b  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=8     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmbn   series_b  series  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmbp   series_b  series  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ---------------------------------------------------------------------------
* series gates
* ---------------------------------------------------------------------------
* LVT so that both devices conduct over the whole input range at ss_cold.
* They carry only the comparator's gate charge, so the top-plate junction
* stays near 2 fF.
xmtpn  topp      series    inp  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmtpp  topp      series_b  inp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmtnn  topn      series    inn  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmtnp  topn      series_b  inn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* shunt
* ---------------------------------------------------------------------------
* While the inputs are away from the top plates they are joined, so that
* leakage can move their common level only, never their difference.
xmshn  inp       join_b    inn  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmshp  inp       join      inn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends comparator_gate
