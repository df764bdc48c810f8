vtc_curve  comparator delays against differential input, 0.6 V common mode
* ---------------------------------------------------------------------------
* vtc_curve.sp  channel and valid delays from -20 mV to +20 mV
* ---------------------------------------------------------------------------

.param tclk   = {1/fclk}
.param vcm    = 0.6
.param tset   = {0.1*tclk}
.param te     = 1n
.csparam tclk = {tclk}

* The channel delays are a race of picoseconds near zero input.
.option reltol=1e-4

* differential inputs in volts, point k decided in clock cycle k+1
.param vd1  = -20m   vd2  = -10m   vd3  = -5m    vd4  = -2m    vd5  = -1m
.param vd6  = -0.5m  vd7  = -0.2m  vd8  = -0.1m  vd9  = 0      vd10 = 0.1m
.param vd11 = 0.2m   vd12 = 0.5m   vd13 = 1m     vd14 = 2m     vd15 = 5m
.param vd16 = 10m    vd17 = 20m

* supply, one bias for each core
vdd    vdd    0      {vdd}
xbias  vbn    vdd    0      bias
xbiaso vbno   vdd    0      bias

* clock, first rising edge after half a period of precharge
vclk   clks   0      pulse(0 {vdd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clks   clk    100

* inputs, zero for a first cycle from rest, then one point a cycle, each
* stepped early in the reset phase before its decision
vinp   inps   0      pwl(0 {vcm}
+  {1*tclk+tset}   {vcm}          {1*tclk+tset+te}   {vcm+vd1/2}
+  {2*tclk+tset}   {vcm+vd1/2}    {2*tclk+tset+te}   {vcm+vd2/2}
+  {3*tclk+tset}   {vcm+vd2/2}    {3*tclk+tset+te}   {vcm+vd3/2}
+  {4*tclk+tset}   {vcm+vd3/2}    {4*tclk+tset+te}   {vcm+vd4/2}
+  {5*tclk+tset}   {vcm+vd4/2}    {5*tclk+tset+te}   {vcm+vd5/2}
+  {6*tclk+tset}   {vcm+vd5/2}    {6*tclk+tset+te}   {vcm+vd6/2}
+  {7*tclk+tset}   {vcm+vd6/2}    {7*tclk+tset+te}   {vcm+vd7/2}
+  {8*tclk+tset}   {vcm+vd7/2}    {8*tclk+tset+te}   {vcm+vd8/2}
+  {9*tclk+tset}   {vcm+vd8/2}    {9*tclk+tset+te}   {vcm+vd9/2}
+  {10*tclk+tset}  {vcm+vd9/2}    {10*tclk+tset+te}  {vcm+vd10/2}
+  {11*tclk+tset}  {vcm+vd10/2}   {11*tclk+tset+te}  {vcm+vd11/2}
+  {12*tclk+tset}  {vcm+vd11/2}   {12*tclk+tset+te}  {vcm+vd12/2}
+  {13*tclk+tset}  {vcm+vd12/2}   {13*tclk+tset+te}  {vcm+vd13/2}
+  {14*tclk+tset}  {vcm+vd13/2}   {14*tclk+tset+te}  {vcm+vd14/2}
+  {15*tclk+tset}  {vcm+vd14/2}   {15*tclk+tset+te}  {vcm+vd15/2}
+  {16*tclk+tset}  {vcm+vd15/2}   {16*tclk+tset+te}  {vcm+vd16/2}
+  {17*tclk+tset}  {vcm+vd16/2}   {17*tclk+tset+te}  {vcm+vd17/2})
vinn   inns   0      pwl(0 {vcm}
+  {1*tclk+tset}   {vcm}          {1*tclk+tset+te}   {vcm-vd1/2}
+  {2*tclk+tset}   {vcm-vd1/2}    {2*tclk+tset+te}   {vcm-vd2/2}
+  {3*tclk+tset}   {vcm-vd2/2}    {3*tclk+tset+te}   {vcm-vd3/2}
+  {4*tclk+tset}   {vcm-vd3/2}    {4*tclk+tset+te}   {vcm-vd4/2}
+  {5*tclk+tset}   {vcm-vd4/2}    {5*tclk+tset+te}   {vcm-vd5/2}
+  {6*tclk+tset}   {vcm-vd5/2}    {6*tclk+tset+te}   {vcm-vd6/2}
+  {7*tclk+tset}   {vcm-vd6/2}    {7*tclk+tset+te}   {vcm-vd7/2}
+  {8*tclk+tset}   {vcm-vd7/2}    {8*tclk+tset+te}   {vcm-vd8/2}
+  {9*tclk+tset}   {vcm-vd8/2}    {9*tclk+tset+te}   {vcm-vd9/2}
+  {10*tclk+tset}  {vcm-vd9/2}    {10*tclk+tset+te}  {vcm-vd10/2}
+  {11*tclk+tset}  {vcm-vd10/2}   {11*tclk+tset+te}  {vcm-vd11/2}
+  {12*tclk+tset}  {vcm-vd11/2}   {12*tclk+tset+te}  {vcm-vd12/2}
+  {13*tclk+tset}  {vcm-vd12/2}   {13*tclk+tset+te}  {vcm-vd13/2}
+  {14*tclk+tset}  {vcm-vd13/2}   {14*tclk+tset+te}  {vcm-vd14/2}
+  {15*tclk+tset}  {vcm-vd14/2}   {15*tclk+tset+te}  {vcm-vd15/2}
+  {16*tclk+tset}  {vcm-vd15/2}   {16*tclk+tset+te}  {vcm-vd16/2}
+  {17*tclk+tset}  {vcm-vd16/2}   {17*tclk+tset+te}  {vcm-vd17/2})

* source impedance and top plate, one network for each core
rinp   inps   inp    100
rinn   inns   inn    100
ctopp  inp    0      10p
ctopn  inn    0      10p
rinpo  inps   inpo   100
rinno  inns   inno   100
ctoppo inpo   0      10p
ctopno inno   0      10p

* deciding core, as in the converter
xcore  inp  inn  clk  vbn  outp  outn  valid  vdd  0  comparator_core

* Open core: both stop nodes are held high, so the losing channel is never
* cut and each channel discharges to its own crossing.
xopen  inpo  inno  clk  vbno  outpo  outno  valido  vdd  0  comparator_core
vstpp  xopen.wonn_b  0  {vdd}
vstpn  xopen.wonp_b  0  {vdd}

* next-stage loads
xldp   outp   0  0  vdd  vdd  outp_load   sky130_fd_sc_hd__buf_2
xldn   outn   0  0  vdd  vdd  outn_load   sky130_fd_sc_hd__buf_2
xldv   valid  0  0  vdd  vdd  valid_load  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(valid) v(xopen.xp) v(xopen.xn)
let tstop = 18.5*tclk
tran 0.1n $&tstop

let vmid    = v(vdd)[0]/2
let points  = 17
let done    = 0
let failed  = 0
let slowest = 0
let skew_lo = 0
let skew_hi = 0
let vin_lo  = 0
let vin_hi  = 0

* Point k: clock edge to VALID of the deciding core, and clock edge to
* each X node of the open core at half supply. Cycle 0 is the first decision
* from the operating point, whose channel nodes start at their rest levels,
* so it is printed apart from the curve.
let k = 0
while k <= points
  let nth = k + 1

  * a failed meas keeps the value set here
  let tr = -1
  let tf = -1
  let tv = -1
  let tp = -1
  let tn = -1
  let vp = -1
  let vn = -1
  let pread = -1
  meas tran tr when v(clk)=$&vmid rise=$&nth
  meas tran tf when v(clk)=$&vmid fall=$&nth
  if tr > 0 & tf > tr
    meas tran tv when v(valid)=$&vmid rise=1 td=$&tr
    meas tran tp when v(xopen.xp)=$&vmid fall=1 td=$&tr
    meas tran tn when v(xopen.xn)=$&vmid fall=1 td=$&tr
    meas tran vp find v(inp) at=$&tr
    meas tran vn find v(inn) at=$&tr
    let tread = tf + 10n
    meas tran pread find v(outp) at=$&tread
  end

  if tv < tr | tv > tf | tp < tr | tp > tf | tn < tr | tn > tf | vp < 0 | vn < 0 | pread < -0.5
    echo "vtc_curve: point $&k has no edge within its high phase"
    let failed = failed + 1
  else
    let vin_mv   = 1e3*(vp - vn)
    let delay_p  = 1e9*(tp - tr)
    let delay_n  = 1e9*(tn - tr)
    let valid_ns = 1e9*(tv - tr)
    let outp_bit = pread gt vmid
    if k = 0
      set rest_p = "$&delay_p"
      set rest_n = "$&delay_n"
      set rest_valid = "$&valid_ns"
    else
      echo "point $&vin_mv $&delay_p $&delay_n $&valid_ns $&outp_bit"
      let done = done + 1
    end
    if k > 0 & tv - tr > slowest
      let slowest = tv - tr
    end
    if k = 5
      let skew_lo = delay_n - delay_p
      let vin_lo = vin_mv
    end
    if k = 13
      let skew_hi = delay_n - delay_p
      let vin_hi = vin_mv
    end
  end
  let k = k + 1
end

* gain from the points at -1 mV and +1 mV
if failed = 0
  let gain_ps_per_mv = 1e3*(skew_hi - skew_lo)/(vin_hi - vin_lo)
  let valid_max_ns = 1e9*slowest
  echo "points = $&done"
  echo "gain_ps_per_mv = $&gain_ps_per_mv"
  echo "valid_max_ns = $&valid_max_ns"
  echo "rest_delay_p_ns = $rest_p"
  echo "rest_delay_n_ns = $rest_n"
  echo "rest_valid_ns = $rest_valid"
end
.endc

.end
