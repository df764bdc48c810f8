* ---------------------------------------------------------------------------
* thole_sar.spice  converter top level
* ---------------------------------------------------------------------------

.subckt thole_sar vinp vinn vtestp vtestn vref vdda vssa vddd vssd
+ clk rst_n soc test tcount6 tcount5 tcount4 tcount3 tcount2 tcount1 tcount0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc unres tm_bit tm_strobe tm_done err
+ params: clock_lag=0

* ---------------------------------------------------------------------------
* controller
* ---------------------------------------------------------------------------
* Bridge thresholds sit at mid supply, and every edge is set, because the
* XSPICE default of 1 ns would hide the kit buffers' own delay. clock_lag
* stands for the insertion delay of the controller's clock tree, which the
* comparator clock does not see.
.model ctrl_sim   d_cosim     simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"]
.model to_logic   adc_bridge  in_low={vdd/2}  in_high={vdd/2}  rise_delay=50p  fall_delay=50p
.model to_clock   adc_bridge  in_low={vdd/2}  in_high={vdd/2}  rise_delay={50p+clock_lag}  fall_delay={50p+clock_lag}
.model to_analog  dac_bridge  out_low=0       out_high={vdd}   t_rise=200p     t_fall=200p

aclk   [clk]  [l_clk]  to_clock
ain    [rst_n soc test tcount6 tcount5 tcount4 tcount3 tcount2 tcount1 tcount0
+       trim5 trim4 trim3 trim2 trim1 trim0 go
+       b_outp b_outn b_valid]
+      [l_rst_n l_soc l_test l_tc6 l_tc5 l_tc4 l_tc3 l_tc2 l_tc1 l_tc0
+       l_tr5 l_tr4 l_tr3 l_tr2 l_tr1 l_tr0 l_go
+       l_outp l_outn l_valid]  to_logic

actrl  [l_clk l_rst_n l_soc l_test l_tc6 l_tc5 l_tc4 l_tc3 l_tc2 l_tc1 l_tc0
+       l_tr5 l_tr4 l_tr3 l_tr2 l_tr1 l_tr0 l_go
+       l_outp l_outn l_valid]
+      [l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0
+       l_eoc l_unres l_tm_bit l_tm_strobe l_tm_done l_err
+       l_sample l_sel_in l_sel_test l_cmp_en
+       l_ph8 l_ph7 l_ph6 l_ph5 l_ph4 l_ph3 l_ph2 l_ph1
+       l_pl8 l_pl7 l_pl6 l_pl5 l_pl4 l_pl3 l_pl2 l_pl1 l_p0
+       l_nh8 l_nh7 l_nh6 l_nh5 l_nh4 l_nh3 l_nh2 l_nh1
+       l_nl8 l_nl7 l_nl6 l_nl5 l_nl4 l_nl3 l_nl2 l_nl1 l_n0
+       l_tp5 l_tp4 l_tp3 l_tp2 l_tp1 l_tp0 l_tpr
+       l_tn5 l_tn4 l_tn3 l_tn2 l_tn1 l_tn0 l_tnr]  ctrl_sim

* digital pins
aout   [l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0
+       l_eoc l_unres l_tm_bit l_tm_strobe l_tm_done l_err]
+      [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc unres tm_bit tm_strobe tm_done err]  to_analog

* controls of the analog blocks
actl   [l_sample l_sel_in l_sel_test l_cmp_en
+       l_ph8 l_ph7 l_ph6 l_ph5 l_ph4 l_ph3 l_ph2 l_ph1
+       l_pl8 l_pl7 l_pl6 l_pl5 l_pl4 l_pl3 l_pl2 l_pl1 l_p0
+       l_nh8 l_nh7 l_nh6 l_nh5 l_nh4 l_nh3 l_nh2 l_nh1
+       l_nl8 l_nl7 l_nl6 l_nl5 l_nl4 l_nl3 l_nl2 l_nl1 l_n0
+       l_tp5 l_tp4 l_tp3 l_tp2 l_tp1 l_tp0 l_tpr
+       l_tn5 l_tn4 l_tn3 l_tn2 l_tn1 l_tn0 l_tnr]
+      [r_sample r_sel_in r_sel_test r_cmp_en
+       r_ph8 r_ph7 r_ph6 r_ph5 r_ph4 r_ph3 r_ph2 r_ph1
+       r_pl8 r_pl7 r_pl6 r_pl5 r_pl4 r_pl3 r_pl2 r_pl1 r_p0
+       r_nh8 r_nh7 r_nh6 r_nh5 r_nh4 r_nh3 r_nh2 r_nh1
+       r_nl8 r_nl7 r_nl6 r_nl5 r_nl4 r_nl3 r_nl2 r_nl1 r_n0
+       r_tp5 r_tp4 r_tp3 r_tp2 r_tp1 r_tp0 r_tpr
+       r_tn5 r_tn4 r_tn3 r_tn2 r_tn1 r_tn0 r_tnr]  to_analog

* ---------------------------------------------------------------------------
* logic buffers on the analog supply
* ---------------------------------------------------------------------------
* Each half of the switch gets its own buffers, so both sides see the same
* edges and loads.
xbsamp_p  r_sample    vssa vssa vdda vdda sample_p    sky130_fd_sc_hd__buf_2
xbsamp_n  r_sample    vssa vssa vdda vdda sample_n    sky130_fd_sc_hd__buf_2
xbsel_p   r_sel_in    vssa vssa vdda vdda sel_in_p    sky130_fd_sc_hd__buf_2
xbsel_n   r_sel_in    vssa vssa vdda vdda sel_in_n    sky130_fd_sc_hd__buf_2
xbtst_p   r_sel_test  vssa vssa vdda vdda sel_test_p  sky130_fd_sc_hd__buf_2
xbtst_n   r_sel_test  vssa vssa vdda vdda sel_test_n  sky130_fd_sc_hd__buf_2

xbph8  r_ph8  vssa vssa vdda vdda ph8  sky130_fd_sc_hd__buf_2
xbph7  r_ph7  vssa vssa vdda vdda ph7  sky130_fd_sc_hd__buf_2
xbph6  r_ph6  vssa vssa vdda vdda ph6  sky130_fd_sc_hd__buf_2
xbph5  r_ph5  vssa vssa vdda vdda ph5  sky130_fd_sc_hd__buf_2
xbph4  r_ph4  vssa vssa vdda vdda ph4  sky130_fd_sc_hd__buf_2
xbph3  r_ph3  vssa vssa vdda vdda ph3  sky130_fd_sc_hd__buf_2
xbph2  r_ph2  vssa vssa vdda vdda ph2  sky130_fd_sc_hd__buf_2
xbph1  r_ph1  vssa vssa vdda vdda ph1  sky130_fd_sc_hd__buf_2
xbpl8  r_pl8  vssa vssa vdda vdda pl8  sky130_fd_sc_hd__buf_2
xbpl7  r_pl7  vssa vssa vdda vdda pl7  sky130_fd_sc_hd__buf_2
xbpl6  r_pl6  vssa vssa vdda vdda pl6  sky130_fd_sc_hd__buf_2
xbpl5  r_pl5  vssa vssa vdda vdda pl5  sky130_fd_sc_hd__buf_2
xbpl4  r_pl4  vssa vssa vdda vdda pl4  sky130_fd_sc_hd__buf_2
xbpl3  r_pl3  vssa vssa vdda vdda pl3  sky130_fd_sc_hd__buf_2
xbpl2  r_pl2  vssa vssa vdda vdda pl2  sky130_fd_sc_hd__buf_2
xbpl1  r_pl1  vssa vssa vdda vdda pl1  sky130_fd_sc_hd__buf_2
xbp0   r_p0   vssa vssa vdda vdda p0   sky130_fd_sc_hd__buf_2

xbnh8  r_nh8  vssa vssa vdda vdda nh8  sky130_fd_sc_hd__buf_2
xbnh7  r_nh7  vssa vssa vdda vdda nh7  sky130_fd_sc_hd__buf_2
xbnh6  r_nh6  vssa vssa vdda vdda nh6  sky130_fd_sc_hd__buf_2
xbnh5  r_nh5  vssa vssa vdda vdda nh5  sky130_fd_sc_hd__buf_2
xbnh4  r_nh4  vssa vssa vdda vdda nh4  sky130_fd_sc_hd__buf_2
xbnh3  r_nh3  vssa vssa vdda vdda nh3  sky130_fd_sc_hd__buf_2
xbnh2  r_nh2  vssa vssa vdda vdda nh2  sky130_fd_sc_hd__buf_2
xbnh1  r_nh1  vssa vssa vdda vdda nh1  sky130_fd_sc_hd__buf_2
xbnl8  r_nl8  vssa vssa vdda vdda nl8  sky130_fd_sc_hd__buf_2
xbnl7  r_nl7  vssa vssa vdda vdda nl7  sky130_fd_sc_hd__buf_2
xbnl6  r_nl6  vssa vssa vdda vdda nl6  sky130_fd_sc_hd__buf_2
xbnl5  r_nl5  vssa vssa vdda vdda nl5  sky130_fd_sc_hd__buf_2
xbnl4  r_nl4  vssa vssa vdda vdda nl4  sky130_fd_sc_hd__buf_2
xbnl3  r_nl3  vssa vssa vdda vdda nl3  sky130_fd_sc_hd__buf_2
xbnl2  r_nl2  vssa vssa vdda vdda nl2  sky130_fd_sc_hd__buf_2
xbnl1  r_nl1  vssa vssa vdda vdda nl1  sky130_fd_sc_hd__buf_2
xbn0   r_n0   vssa vssa vdda vdda n0   sky130_fd_sc_hd__buf_2

* offset trim
* GO rises about 50 ns after the hold edge (design notes, Section 1.13),
* and the controller then sets each trim unit from its rest level to its
* moved level. The trim lines join the drivers of the CDAC halves from the
* bridge, without kit buffers: the units move 100 ns before the first
* decision, so no buffer delay matters there. The timer has a buffer of
* its own, so the switch's halves keep equal loads.
xbtrk  r_sample  vssa vssa vdda vdda sample_t  sky130_fd_sc_hd__buf_2
xtimer sample_t  go  vbn  vdda  vssa  trim_timer

* comparator clock, gated while the controller samples
xgclk  clk r_cmp_en vssa vssa vdda vdda cmp_clk  sky130_fd_sc_hd__and2_4

* ---------------------------------------------------------------------------
* signal path
* ---------------------------------------------------------------------------
xswp  vinp  vtestp  topp  sel_in_p  sel_test_p  sample_p  vdda  vssa  sample_switch
xswn  vinn  vtestn  topn  sel_in_n  sel_test_n  sample_n  vdda  vssa  sample_switch

xdacp  topp  ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1  pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1  p0
+      r_tp5 r_tp4 r_tp3 r_tp2 r_tp1 r_tp0 r_tpr  sample_p  vref  vdda  vssa  cdac_half
xdacn  topn  nh8 nh7 nh6 nh5 nh4 nh3 nh2 nh1  nl8 nl7 nl6 nl5 nl4 nl3 nl2 nl1  n0
+      r_tn5 r_tn4 r_tn3 r_tn2 r_tn1 r_tn0 r_tnr  sample_n  vref  vdda  vssa  cdac_half

* ---------------------------------------------------------------------------
* comparator
* ---------------------------------------------------------------------------
xbias  vbn  vdda  vssa  bias

* The comparator's input pair joins the top plates only while CMP_EN is
* high, a few ns after the hold edge, and leaves them before the CDAC reset.
* Sampled with the input, its gate charge followed the source strip that
* the higher plate had charged, and made a third harmonic of -72 dBc at
* ss_cold (design notes, Section 1.12).
xbjoin r_cmp_en  vssa vssa vdda vdda  join  sky130_fd_sc_hd__buf_2
xgate  topp  topn  cmpp  cmpn  join  vdda  vssa  comparator_gate
xcmp   cmpp  cmpn  cmp_clk  vbn  outp  outn  valid  vdda  vssa  comparator_core

* The buffers are the core's own next stage and keep the bridge off its
* output latch.
xbop  outp   vssa vssa vdda vdda b_outp   sky130_fd_sc_hd__buf_2
xbon  outn   vssa vssa vdda vdda b_outn   sky130_fd_sc_hd__buf_2
xbva  valid  vssa vssa vdda vdda b_valid  sky130_fd_sc_hd__buf_2

* wire loads, estimated
* The long nets are the comparator clock and the shared buffer inputs.
cw_cmpclk  cmp_clk   vssa  20f
cw_vbn     vbn       vssa  10f

.ends thole_sar
