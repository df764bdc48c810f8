hold: differential sample left on the top plates after the hold edge
* ---------------------------------------------------------------------------
* hold.sp  top-plate difference after the hold edge against the input
* ---------------------------------------------------------------------------
* Both switches, both CDAC halves in their reset state and the comparator
* apart, as the converter holds a sample. Frame k (1 to 5) steps the input
* at 1000(k-1) ns, tracks from 10 ns for 714 ns and holds for 276 ns. The
* difference is read 100 ns after the hold edge, once the clamp and the
* boosted gate have settled, and printed with the input as
* hold_point INDEX INPUT_V ERROR_UV, the held difference less the input.
* The model scales its held sample by the gain of the line through them.

vdd    vdd   0  {vdd}
vrsrc  vref  0  {vref}

* inputs about 0.6 V, each pin from 100 ohm
.param d1=-1.10  d2=-0.55  d3=0  d4=0.55  d5=1.10
vinp_s  inp_s  0  pwl(0 {0.6+d1/2}
+  999n  {0.6+d1/2}  1000n {0.6+d2/2}  1999n {0.6+d2/2}  2000n {0.6+d3/2}
+  2999n {0.6+d3/2}  3000n {0.6+d4/2}  3999n {0.6+d4/2}  4000n {0.6+d5/2})
vinn_s  inn_s  0  pwl(0 {0.6-d1/2}
+  999n  {0.6-d1/2}  1000n {0.6-d2/2}  1999n {0.6-d2/2}  2000n {0.6-d3/2}
+  2999n {0.6-d3/2}  3000n {0.6-d4/2}  3999n {0.6-d4/2}  4000n {0.6-d5/2})
rinp    inp_s  vinp  100
rinn    inn_s  vinn  100
vtest   vtest  0     0.6

* controls through kit buffers, as the top level drives them
vsample  sample_src  0  pulse(0 {vdd} 10n 1n 1n 713n 1000n)
vsel     sel_src     0  {vdd}
xbsamp   sample_src  0  0  vdd  vdd  sample  sky130_fd_sc_hd__buf_2
xbsel    sel_src     0  0  vdd  vdd  sel_in  sky130_fd_sc_hd__buf_2
xswp  vinp  vtest  topp  sel_in  0  sample  vdd  0  sample_switch
xswn  vinn  vtest  topn  sel_in  0  sample  vdd  0  sample_switch

* CDAC halves in the controller's reset state: H lines and G0 up, L down.
* The trim units rest at the levels of code 0 and do not move here; the
* bridge nodes are reset while the switches track, as in the converter.
vhigh  high  0  {vdd}
xdacp  topp  high high high high high high high high  0 0 0 0 0 0 0 0  high
+      0 0 0 0 0 0 0  sample  vref vdd 0  cdac_half
xdacn  topn  high high high high high high high high  0 0 0 0 0 0 0 0  high
+      high high high high high high high  sample  vref vdd 0  cdac_half

* comparator apart, its core in reset, with its bias
xgate  topp  topn  cmpp  cmpn  0  vdd  0  comparator_gate
xcmp   cmpp  cmpn  0  vbn  outp  outn  valid  vdd  0  comparator_core
xbias  vbn  vdd  0  bias

.options method=gear klu

.control
set num_threads=1
save v(vinp) v(vinn) v(topp) v(topn)
tran 2n 5000n

let k = 1
let failed = 0
while k <= 5
  let thold = 1000e-9*(k - 1) + 724e-9
  let tin   = thold - 2e-9
  let tread = thold + 100e-9
  let vp = 1e30
  let vn = 1e30
  let tp = 1e30
  let tn = 1e30
  meas tran vp find v(vinp) at=$&tin
  meas tran vn find v(vinn) at=$&tin
  meas tran tp find v(topp) at=$&tread
  meas tran tn find v(topn) at=$&tread
  if vp > 1e29 | vn > 1e29 | tp > 1e29 | tn > 1e29
    let failed = failed + 1
  else
    let index = k - 1
    let vin = vp - vn
    let error_uv = 1e6*((tp - tn) - vin)
    echo "hold_point $&index $&vin $&error_uv"
  end
  let k = k + 1
end
if failed > 0
  echo "hold: $&failed points failed"
end
.endc
.end
