* The cells of bench adc_dc, excerpt
* comparator_core, extracted by Magic
.subckt comparator_core inp inn clk vbn outp outn valid vdd vss
X0 vss xholdn_mb xholdn_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends

* sample_switch
.subckt select_driver a y vdd vss
.ends select_driver
.subckt sample_switch vin vtest top sel_in sel_test sample vdd vss
.ends sample_switch

* bias
.subckt bias vbn vdd vss
.ends bias
