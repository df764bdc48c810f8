* ---------------------------------------------------------------------------
* comparator_core.spice  time-domain comparator core
* ---------------------------------------------------------------------------

* ===========================================================================
* discharge channel
* ===========================================================================
* The stop input is the other side's latch node. It stays high until that
* side wins, then cuts this discharge and pulls x back to vdd, so a losing
* detector never idles at its trip point.
.subckt comparator_channel x in clk_v stop vbn src vdd vss
* precharge and restore
xmpre  x     clk_v  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmres  x     stop   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* stop switch
* Its threshold sets the precharge level of node top, which the channel must
* discharge first, so it is drawn at 2/0.5 for matching.
xmstp  x     stop   top  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58

* starve, mirrored from the bias diode
* Wide so that it runs far below its capacity near zero input and acts as a
* cascode, which keeps the input drain at 0.23 V or more. The 8/1 device is
* drawn as four 2 um fingers, which keeps the input row 3 um high.
xmstv1 top   vbn    drn  vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
xmstv2 top   vbn    drn  vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
xmstv3 top   vbn    drn  vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
xmstv4 top   vbn    drn  vss  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58

* input device, 2 x 6/2 for a common-centroid pair
* 24 um2 a side puts the pair's threshold mismatch near 0.97 mV sigma, and
* L = 2 keeps its sensitivity (1/I) dI/dVin well above 10 per volt. Each
* 6/2 device is drawn as two 3/2 fingers and written here as drawn, because
* the kit's models are binned by width.
xmin1a drn   in     src  vss  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58
xmin1b drn   in     src  vss  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58
xmin2a drn   in     src  vss  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58
xmin2b drn   in     src  vss  sky130_fd_pr__nfet_01v8  w=3     l=2     ad=0.87  as=0.87  pd=6.58   ps=6.58

* clock switch, wide for a drop of a few mV
* The two channels share one source strip, so the two clock switches are
* in parallel on it. Each is drawn as four 2 um fingers.
xmclk1 src   clk_v  vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmclk2 src   clk_v  vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmclk3 src   clk_v  vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmclk4 src   clk_v  vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
.ends comparator_channel

* ===========================================================================
* threshold detector
* ===========================================================================
* L = 1 um on both devices for trip-point matching.
.subckt comparator_detector a y vdd vss
xmp    y     a      vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
xmn    y     a      vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58
.ends comparator_detector

* ===========================================================================
* logic gates
* ===========================================================================
.subckt comparator_inv a y vdd vss
xmp    y     a      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmn    y     a      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88   ps=1.88
.ends comparator_inv

* a is the lower device of the nmos stack
.subckt comparator_nand2 a b y vdd vss
xmpa   y     a      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmpb   y     b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmnb   y     b      mid  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmna   mid   a      vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
.ends comparator_nand2

.subckt comparator_nor2 a b y vdd vss
xmpa   mid   a      vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmpb   y     b      mid  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xmna   y     a      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88   ps=1.88
xmnb   y     b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88   ps=1.88
.ends comparator_nor2

* ===========================================================================
* output hold latch
* ===========================================================================
* Transparent while clk_l is high, holding while it is low.
.subckt comparator_hold d q clk_l clk_b vdd vss
* pass gate
xmtn   d     clk_l  m    vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88   ps=1.88
xmtp   d     clk_b  m    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* storage inverter
xmsp   mb    m      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmsn   mb    m      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88   ps=1.88

* clocked keeper
xmkp1  kp    mb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xmkp2  m     clk_l  kp   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xmkn2  m     clk_b  kn   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xmkn1  kn    mb     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42

* output driver
xmop   q     mb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmon   q     mb     vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.19  as=0.19  pd=1.88   ps=1.88
.ends comparator_hold

* ===========================================================================
* comparator core
* ===========================================================================
.subckt comparator_core inp inn clk vbn outp outn valid vdd vss

* clock buffers
* The discharge clock trails the latch clock by two stages, so the hold
* latch is closed before the reset of the TDC reaches it.
xclk1  clk     clk_b  vdd  vss  comparator_inv
xclk2  clk_b   clk_l  vdd  vss  comparator_inv
xclk3  clk_l   clk_vb vdd  vss  comparator_inv
xclk4  clk_vb  clk_v  vdd  vss  comparator_inv

* discharge channels
xchp   xp  inp  clk_v  wonn_b  vbn  src  vdd  vss  comparator_channel
xchn   xn  inn  clk_v  wonp_b  vbn  src  vdd  vss  comparator_channel

* threshold detectors
xdetp  xp  detp  vdd  vss  comparator_detector
xdetn  xn  detn  vdd  vss  comparator_detector

* TDC latch
* The first detector to rise pulls its own node low and locks out the other.
xlatp  detp  wonn_b  wonp_b  vdd  vss  comparator_nand2
xlatn  detn  wonp_b  wonn_b  vdd  vss  comparator_nand2

* decision and valid
xdecp  wonp_b  decp   vdd  vss  comparator_inv
xdecn  wonn_b  decn   vdd  vss  comparator_inv
xdecv  decp    decn   decv_b  vdd  vss  comparator_nor2
xdecvi decv_b  decv   vdd  vss  comparator_inv

* hold latches
xholdp decp  outp   clk_l  clk_b  vdd  vss  comparator_hold
xholdn decn  outn   clk_l  clk_b  vdd  vss  comparator_hold
xholdv decv  valid  clk_l  clk_b  vdd  vss  comparator_hold

.ends comparator_core
