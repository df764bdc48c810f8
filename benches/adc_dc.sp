adc_dc: eight DC levels, one conversion each, and power
* ---------------------------------------------------------------------------
* adc_dc.sp  whole converter at eight DC levels
* ---------------------------------------------------------------------------
.include $ROOT/cells/thole_sar.spice
.include $ROOT/benches/fixture.spice

* inputs, 0.6 V common mode, level k applied in clock 8 of frame k-1
.param vd1=-1.14  vd2=1.12  vd3=-0.81  vd4=0.77  vd5=-0.46  vd6=0.43  vd7=-0.12  vd8=0.09
.param ta={8*tclk}   tstep={14*tclk}   te=1n
vinp_s  inp_s  0  pwl(0 0.6
+  {ta}          0.6           {ta+te}          {0.6+vd1/2}
+  {ta+tstep}    {0.6+vd1/2}   {ta+tstep+te}    {0.6+vd2/2}
+  {ta+2*tstep}  {0.6+vd2/2}   {ta+2*tstep+te}  {0.6+vd3/2}
+  {ta+3*tstep}  {0.6+vd3/2}   {ta+3*tstep+te}  {0.6+vd4/2}
+  {ta+4*tstep}  {0.6+vd4/2}   {ta+4*tstep+te}  {0.6+vd5/2}
+  {ta+5*tstep}  {0.6+vd5/2}   {ta+5*tstep+te}  {0.6+vd6/2}
+  {ta+6*tstep}  {0.6+vd6/2}   {ta+6*tstep+te}  {0.6+vd7/2}
+  {ta+7*tstep}  {0.6+vd7/2}   {ta+7*tstep+te}  {0.6+vd8/2})
vinn_s  inn_s  0  pwl(0 0.6
+  {ta}          0.6           {ta+te}          {0.6-vd1/2}
+  {ta+tstep}    {0.6-vd1/2}   {ta+tstep+te}    {0.6-vd2/2}
+  {ta+2*tstep}  {0.6-vd2/2}   {ta+2*tstep+te}  {0.6-vd3/2}
+  {ta+3*tstep}  {0.6-vd3/2}   {ta+3*tstep+te}  {0.6-vd4/2}
+  {ta+4*tstep}  {0.6-vd4/2}   {ta+4*tstep+te}  {0.6-vd5/2}
+  {ta+5*tstep}  {0.6-vd5/2}   {ta+5*tstep+te}  {0.6-vd6/2}
+  {ta+6*tstep}  {0.6-vd6/2}   {ta+6*tstep+te}  {0.6-vd7/2}
+  {ta+7*tstep}  {0.6-vd7/2}   {ta+7*tstep+te}  {0.6-vd8/2})
rinp    inp_s  vinp  100
rinn    inn_s  vinn  100
vtest   test_s 0     0.6
rtestp  test_s vtestp  100
rtestn  test_s vtestn  100

* controller clock lag, raised by the delayed_clock row
.param ctrl_delay = 0

xadc  vinp vinn vtestp vtestn vref vdda 0 vddd 0
+     clk rst_n high low low low low low low low low
+     low low low low low low
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc unres tm_bit tm_strobe tm_done err
+     thole_sar  clock_lag={ctrl_delay}

* Gear integration, because the trapezoidal rule rings on the floating clamp
* node of the bootstrap. KLU factors and solves the extracted blocks in half
* the time of the default solver, with the same codes.
.options method=gear klu

.control
set num_threads=1
save v(vinp) v(vinn) v(eoc) v(unres)
+    v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+    i(vdda) i(vrefs)
+    v(xadc.cmp_clk) v(xadc.valid) v(xadc.outp) v(xadc.outn) v(xadc.vbn)
+    v(xadc.topp) v(xadc.topn)
let tstop = 127*tclk

* The print step also bounds the time step, which only the quiet half
* periods reach. At 5 ns the adc_dc codes, residues (within 0.006 LSB),
* power and slowest VALID at tt and ss_cold matched a 1 ns bound, in 75 to
* 85% of the time.
tran 5n $&tstop

* Frame k samples until 14k+3 clocks and shows its code from 14k+13.5.
let k = 1
let good = 0
let rnines = vector(8)*0
let rtens  = vector(8)*0
let steps  = vector(8)*0
while k <= 8
  let nth = k + 1
  meas tran teoc when v(eoc)=0.9 rise=$&nth
  let expect = (14*k + 13.5)*tclk
  if abs(teoc - expect) < tclk/4
    let tread = teoc + tclk/2
    let tsamp = (14*k + 3)*tclk - 2e-9
    meas tran vp find v(vinp) at=$&tsamp
    meas tran vn find v(vinn) at=$&tsamp
    let code = 0
    let weight = 512
    foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
      meas tran bitlevel find v($bit) at=$&tread
      if bitlevel > supply/2
        let code = code + weight
      end
      let weight = weight/2
    end
    let vin = vp - vn
    echo "level $&k $&vin $&code"

    * Top-plate difference 2 ns before decisions 9 and 10. The G0 step
    * between them follows decision 9 (bit d1), and its size is the LSB.
    let tnine = (14*k + 11.5)*tclk - 2e-9
    let tten  = (14*k + 12.5)*tclk - 2e-9
    let pnine = 1e30
    let nnine = 1e30
    let pten  = 1e30
    let nten  = 1e30
    meas tran pnine find v(xadc.topp) at=$&tnine
    meas tran nnine find v(xadc.topn) at=$&tnine
    meas tran pten  find v(xadc.topp) at=$&tten
    meas tran nten  find v(xadc.topn) at=$&tten
    let index = k - 1
    let rnines[index] = pnine - nnine
    let rtens[index]  = pten - nten
    let bnine = floor(code/2) - 2*floor(code/4)
    let steps[index]  = (2*bnine - 1)*(rnines[index] - rtens[index])
    if (pnine < 1e29) & (nnine < 1e29) & (pten < 1e29) & (nten < 1e29)
      let good = good + 1
    else
      echo "adc_dc: level $&k has no top-plate read"
    end
  else
    echo "adc_dc: frame $&k has no EOC at the expected time"
  end
  let k = k + 1
end

* Residue at decision 10 in LSB, each level's G0 step within 10% of
* their mean
if good = 8
  let lsb = mean(steps)
  if (lsb > 0) & (vecmax(abs(steps - lsb)) < 0.1*lsb)
    let lsb_mv = lsb*1e3
    echo "lsb_mv = $&lsb_mv"
    let k = 1
    while k <= 8
      let index = k - 1
      let residue = rtens[index]/lsb
      echo "residue $&k $&residue"
      let k = k + 1
    end
  else
    echo "adc_dc: the G0 steps are not one size"
    print steps
  end
end

* Power over seven whole frames, between the EOCs of levels 1 and 8
meas tran tfirst when v(eoc)=0.9 rise=2
meas tran tlast  when v(eoc)=0.9 rise=9
meas tran idda avg i(vdda)  from=$&tfirst to=$&tlast
meas tran iref avg i(vrefs) from=$&tfirst to=$&tlast
let frames = (tlast - tfirst)/(14*tclk)
if (good = 8) & (abs(frames - 7) < 0.01)
  let power_uw = -(supply*idda + reference*iref)*1e6
  echo "power_uw = $&power_uw"
end

* ---------------------------------------------------------------------------
* decisions of the core inside the converter
* ---------------------------------------------------------------------------
* Decision j of frame k is clocked in cycle 14k+3+j. It is resolved when
* VALID and exactly one output are high at the falling clock edge, which is
* the controller's own rule. The bias dip is taken against vbn 2 ns before
* the rising edge.
let vh         = supply/2
let decisions  = 90
let failed     = 0
let unresolved = 0
let slowest    = 0
let dip        = 0
let bias_sum   = 0
let n = 1
while n <= decisions
  let frame  = floor((n - 1)/10)
  let expect = (14*frame + 3 + (n - 1 - 10*frame) + 0.5)*tclk

  * a failed meas keeps the value set here
  let tr = -1
  let tf = -1
  meas tran tr when v(xadc.cmp_clk)=$&vh rise=$&n
  meas tran tf when v(xadc.cmp_clk)=$&vh fall=$&n
  if (abs(tr - expect) > tclk/4) | (tf < tr) | (tf > tr + tclk/2 + 5e-9)
    echo "adc_dc: decision $&n has no comparator clock at the expected time"
    let failed = 1
  else
    let vlate = -1
    let plate = -1
    let nlate = -1
    meas tran vlate find v(xadc.valid) at=$&tf
    meas tran plate find v(xadc.outp)  at=$&tf
    meas tran nlate find v(xadc.outn)  at=$&tf
    if (vlate < -0.5) | (plate < -0.5) | (nlate < -0.5)
      echo "adc_dc: decision $&n has no output read"
      let failed = 1
    else
      let highs = (plate gt vh) + (nlate gt vh)
      if (vlate > vh) & (highs = 1)
        let tv = -1
        meas tran tv when v(xadc.valid)=$&vh rise=1 td=$&tr
        if (tv < tr) | (tv > tf)
          echo "adc_dc: decision $&n has no VALID edge in its clock"
          let failed = 1
        else
          if tv - tr > slowest
            let slowest = tv - tr
          end
        end
      else
        let unresolved = unresolved + 1
      end
    end

    let tpre = tr - 2e-9
    let vpre = -1
    let vlow = -1
    meas tran vpre find v(xadc.vbn) at=$&tpre
    meas tran vlow min  v(xadc.vbn) from=$&tr to=$&tf
    if (vpre < 0) | (vlow < 0)
      echo "adc_dc: decision $&n has no bias read"
      let failed = 1
    else
      let bias_sum = bias_sum + vpre
      if vpre - vlow > dip
        let dip = vpre - vlow
      end
    end
  end
  let n = n + 1
end

if failed = 0
  let valid_ns   = slowest*1e9
  let vbn_dip_mv = dip*1e3
  let vbn_v      = bias_sum/decisions
  echo "unresolved = $&unresolved"
  if unresolved = 0
    echo "valid_ns = $&valid_ns"
  else
    echo "adc_dc: $&unresolved decisions unresolved, so no clock-to-VALID figure"
  end
  echo "vbn_dip_mv = $&vbn_dip_mv"
  echo "vbn_v = $&vbn_v"
end
.endc
.end
