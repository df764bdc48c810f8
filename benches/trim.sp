trim: offset trim steps, range and step size on the held top plates
* ---------------------------------------------------------------------------
* trim.sp  offset trim steps and range after the hold edge
* ---------------------------------------------------------------------------

.param tframe = 550n
.csparam tframe = {tframe}
.csparam supply = {vdd}
.csparam reference = {vref}

* supplies, with the AC probe of the expected step on VREF
vdd    vdd   0  {vdd}
vrsrc  vref  0  dc {vref} ac 1

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* The inputs and the TRIM code are written frame by frame in the control
* section. Each pin is driven from 100 ohm.
vinp_s  inp_s  0  pwl(0 0.6)
vinn_s  inn_s  0  pwl(0 0.6)
rinp    inp_s  vinp    100
rinn    inn_s  vinn    100
vtst_s  tst_s  0  0.6
rtstp   tst_s  vtestp  100
rtstn   tst_s  vtestn  100

* Tracking for 300 ns from 20 ns into each frame, through kit buffers as at
* the top level
vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pulse(0 {vdd} 20n 1n 1n 299n {tframe})
xbsel_p    sel_in_src    0  0  vdd  vdd  sel_in_p    sky130_fd_sc_hd__buf_2
xbsel_n    sel_in_src    0  0  vdd  vdd  sel_in_n    sky130_fd_sc_hd__buf_2
xbtst_p    sel_test_src  0  0  vdd  vdd  sel_test_p  sky130_fd_sc_hd__buf_2
xbtst_n    sel_test_src  0  0  vdd  vdd  sel_test_n  sky130_fd_sc_hd__buf_2
xbsamp_p   sample_src    0  0  vdd  vdd  sample_p    sky130_fd_sc_hd__buf_2
xbsamp_n   sample_src    0  0  vdd  vdd  sample_n    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* trim controls
* ---------------------------------------------------------------------------
* TRIM bits and the controller's unit levels. The p side rests at the sign
* s and moves unit i to bit i and unit 5 to ~s, and the n side is the
* complement.
vtrim5  trim5  0  pwl(0 0)
vtrim4  trim4  0  pwl(0 0)
vtrim3  trim3  0  pwl(0 0)
vtrim2  trim2  0  pwl(0 0)
vtrim1  trim1  0  pwl(0 0)
vtrim0  trim0  0  pwl(0 0)
etp5    r_tp5  0  vdd  trim5  1
etn4    r_tn4  0  vdd  trim4  1
etn3    r_tn3  0  vdd  trim3  1
etn2    r_tn2  0  vdd  trim2  1
etn1    r_tn1  0  vdd  trim1  1
etn0    r_tn0  0  vdd  trim0  1

* The controller selects each unit's rest or moved level on GO. Kit muxes
* stand in for that logic here.
xbtrk  sample_src  0  0  vdd  vdd  sample_t  sky130_fd_sc_hd__buf_2
xtimer sample_t  go  vbn  vdd  0  trim_timer

xmtp5  trim5  r_tp5  go  0  0  vdd  vdd  tp5  sky130_fd_sc_hd__mux2_1
xmtp4  trim5  trim4  go  0  0  vdd  vdd  tp4  sky130_fd_sc_hd__mux2_1
xmtp3  trim5  trim3  go  0  0  vdd  vdd  tp3  sky130_fd_sc_hd__mux2_1
xmtp2  trim5  trim2  go  0  0  vdd  vdd  tp2  sky130_fd_sc_hd__mux2_1
xmtp1  trim5  trim1  go  0  0  vdd  vdd  tp1  sky130_fd_sc_hd__mux2_1
xmtp0  trim5  trim0  go  0  0  vdd  vdd  tp0  sky130_fd_sc_hd__mux2_1
xbtpr  trim5  0  0  vdd  vdd  tpr  sky130_fd_sc_hd__buf_2

xmtn5  r_tp5  trim5  go  0  0  vdd  vdd  tn5  sky130_fd_sc_hd__mux2_1
xmtn4  r_tp5  r_tn4  go  0  0  vdd  vdd  tn4  sky130_fd_sc_hd__mux2_1
xmtn3  r_tp5  r_tn3  go  0  0  vdd  vdd  tn3  sky130_fd_sc_hd__mux2_1
xmtn2  r_tp5  r_tn2  go  0  0  vdd  vdd  tn2  sky130_fd_sc_hd__mux2_1
xmtn1  r_tp5  r_tn1  go  0  0  vdd  vdd  tn1  sky130_fd_sc_hd__mux2_1
xmtn0  r_tp5  r_tn0  go  0  0  vdd  vdd  tn0  sky130_fd_sc_hd__mux2_1
xbtnr  r_tp5  0  0  vdd  vdd  tnr  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* sampling path and CDAC
* ---------------------------------------------------------------------------
xswp   vinp  vtestp  topp  sel_in_p  sel_test_p  sample_p  vdd  0  sample_switch
xswn   vinn  vtestn  topn  sel_in_n  sel_test_n  sample_n  vdd  0  sample_switch

* both halves in the controller's reset state, as at the first decision
xdacp  topp  vdd vdd vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0 0 0  vdd
+      tp5 tp4 tp3 tp2 tp1 tp0 tpr  sample_p  vref  vdd  0  cdac_half
xdacn  topn  vdd vdd vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0 0 0  vdd
+      tn5 tn4 tn3 tn2 tn1 tn0 tnr  sample_n  vref  vdd  0  cdac_half

* comparator apart, its core in reset, with its bias
xbias  vbn   vdd  0  bias
xgate  topp  topn  cmpp  cmpn  0  vdd  0  comparator_gate
xcmp   cmpp  cmpn  0  vbn  outp  outn  valid  vdd  0  comparator_core

.options method=gear klu reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(sample_p) v(go)

* ---------------------------------------------------------------------------
* frames
* ---------------------------------------------------------------------------
* Frame 0 settles the boost capacitors. Frames 1 to 7 step through the
* code pairs at zero input, 8 to 11 add the single bits, and 12 to 17 take
* the ends of the range at three inputs.
compose codes  values 0 (-32) (-31) (-1) 0 1 30 31  2 4 8 16  31 (-32) 31 (-32) 31 (-32)
compose inputs values 0 0 0 0 0 0 0 0  0 0 0 0  0.1 0.1 0.6 0.6 1.1 1.1
let nframe = length(codes)

* Each level moves in the first ns of its frame, 20 ns ahead of tracking.
let wave = vector(4*nframe)
let level = vector(nframe)
foreach bit 0 1 2 3 4 5
  let f = 0
  while f < nframe
    let u = codes[f]
    if u < 0
      let u = u + 64
    end
    let level[f] = supply*(floor(u/2^$bit) - 2*floor(u/2^($bit + 1)))
    let f = f + 1
  end
  let wave[0] = 0
  let wave[1] = level[0]
  let wave[2] = tframe
  let wave[3] = level[0]
  let f = 1
  while f < nframe
    let wave[4*f] = f*tframe + 1n
    let wave[4*f + 1] = level[f]
    let wave[4*f + 2] = (f + 1)*tframe
    let wave[4*f + 3] = level[f]
    let f = f + 1
  end
  alter vtrim$bit pwl = [ $&wave ]
end

let wave_p = vector(4*nframe)
let wave_n = vector(4*nframe)
let f = 0
while f < nframe
  let wave_p[4*f] = f*tframe + 1n
  let wave_p[4*f + 1] = 0.6 + inputs[f]/2
  let wave_p[4*f + 2] = (f + 1)*tframe
  let wave_p[4*f + 3] = 0.6 + inputs[f]/2
  let wave_n[4*f] = f*tframe + 1n
  let wave_n[4*f + 1] = 0.6 - inputs[f]/2
  let wave_n[4*f + 2] = (f + 1)*tframe
  let wave_n[4*f + 3] = 0.6 - inputs[f]/2
  let f = f + 1
end
let wave_p[0] = 0
let wave_n[0] = 0
alter vinp_s pwl = [ $&wave_p ]
alter vinn_s pwl = [ $&wave_n ]

* The print step bounds the time step. Against a 1 ns bound at reltol 1e-5,
* the 5 ns bound at reltol 1e-4 moved the steps and the range by at most
* 1.2 uV at ff_hot, where trim_step_min has its smallest margin, in 40% of
* the CPU time, and GO at ss_cold by 0.3 ns. At ff_hot it reads GO up to
* 5 ns early in some frames, which matters only to the bounds on GO below.
let tstop = nframe*tframe
tran 5n $&tstop

* ---------------------------------------------------------------------------
* plate difference before and after the move
* ---------------------------------------------------------------------------
* Read 15 ns after the hold edge, ahead of GO, and 170 ns after it, where
* the first decision is taken. A read 40 ns later shows whether the move
* has settled.
let diff = v(topp) - v(topn)
let vmid = supply/2
let before = vector(nframe)
let after = vector(nframe)
let failed = 0
let settle_uv = 0
let go_min_ns = 1e3
let go_max_ns = 0
let f = 1
while f < nframe
  let count = f + 1
  let thold = 1e30
  let tgo = 1e30
  let early = 1e30
  let late = 1e30
  let later = 1e30
  meas tran thold when v(sample_p)=$&vmid fall=$&count
  if thold < 1e29
    let tread = thold + 15n
    let tlate = thold + 170n
    let tlater = thold + 210n
    meas tran tgo when v(go)=$&vmid rise=1 td=$&thold
    meas tran early find diff at=$&tread
    meas tran late find diff at=$&tlate
    meas tran later find diff at=$&tlater
  end
  if thold > 1e29 | tgo > 1e29 | early > 1e29 | late > 1e29 | later > 1e29
    echo "trim: a measure of frame $&f failed"
    let failed = 1
  else
    * GO between the two reads, or the frame reads no move
    let go_ns = 1e9*(tgo - thold)
    if go_ns < 20 | go_ns > 150
      echo "trim: GO rose $&go_ns ns after the hold edge in frame $&f"
      let failed = 1
    end
    if go_ns < go_min_ns
      let go_min_ns = go_ns
    end
    if go_ns > go_max_ns
      let go_max_ns = go_ns
    end
    let drift = 1e6*abs(later - late)
    if drift > settle_uv
      let settle_uv = drift
    end
    let before[f] = early
    let after[f] = late
    let code = codes[f]
    let input = inputs[f]
    let early_uv = 1e6*early
    let move_uv = 1e6*(late - early)
    echo "trim_frame $&f code $&code input $&input before_uv $&early_uv move_uv $&move_uv go_ns $&go_ns"
  end
  let f = f + 1
end

* ---------------------------------------------------------------------------
* expected step, from the capacitances at each input
* ---------------------------------------------------------------------------
* With GO high in hold, the units of code 31 sit at VREF on the p side and
* those of -32 on the n side. The AC transfer from VREF to the plate
* difference, taken in both states, gives the move between them that the
* capacitor ratios predict, and the main array drops out of the difference.
* Codes 31 and -32 each move from one of these states to the other, so the
* range of 63 steps is twice that move.
set mainplot = $curplot
let levels = vector(3)
let expected = vector(3)
compose levels values 0.1 0.6 1.1
let k = 0
while k < 3
  let vp = 0.6 + levels[k]/2
  let vn = 0.6 - levels[k]/2
  alter vinp_s pwl = [ 0 $&vp ]
  alter vinn_s pwl = [ 0 $&vn ]
  let transfer = vector(2)
  let state = 0
  foreach sign 0 1
    let high = supply*(1 - $sign)
    let low = supply*$sign
    alter vtrim5 pwl = [ 0 $&low ]
    foreach bit 0 1 2 3 4
      alter vtrim$bit pwl = [ 0 $&high ]
    end
    ac lin 1 1meg 1meg
    let plates = real(v(topp) - v(topn))
    set plates = $&plates
    setplot $mainplot
    let transfer[state] = $plates
    let state = state + 1
  end
  let expected[k] = 2*reference*(transfer[0] - transfer[1])
  let k = k + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
* The hold gain takes the inputs to the plates, so that the steps and the
* range are referred to the input. It comes from the reads before the move
* at 0.1 and 1.1 V, which hold the same two codes.
if failed = 0
  let gain = (before[16] + before[17] - before[12] - before[13])/2
  let gain = gain/(inputs[16] - inputs[12])
  let steps = vector(4)
  let steps[0] = after[2] - after[1]
  let steps[1] = after[4] - after[3]
  let steps[2] = after[5] - after[4]
  let steps[3] = after[7] - after[6]
  let steps = 1e3*steps/gain
  let step_m32_mv = steps[0]
  let step_m1_mv = steps[1]
  let step_0_mv = steps[2]
  let step_30_mv = steps[3]
  let step_min_mv = vecmin(steps)
  let step_max_mv = vecmax(steps)
  let range_pos_mv = 1e3*(after[7] - before[7])/gain
  let range_neg_mv = -1e3*(after[1] - before[1])/gain
  echo "hold_gain = $&gain"
  echo "step_m32_mv = $&step_m32_mv"
  echo "step_m1_mv = $&step_m1_mv"
  echo "step_0_mv = $&step_0_mv"
  echo "step_30_mv = $&step_30_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "range_pos_mv = $&range_pos_mv"
  echo "range_neg_mv = $&range_neg_mv"

  * carries into bits 1 to 4, from the single-bit moves against code 0,
  * in steps of the range over 63
  let move = after - before
  let step = (move[7] - move[1])/63
  let weight = vector(5)
  let weight[0] = move[5] - move[4]
  let weight[1] = move[8] - move[4]
  let weight[2] = move[9] - move[4]
  let weight[3] = move[10] - move[4]
  let weight[4] = move[11] - move[4]
  let dnl_steps = 0
  let lower = weight[0]
  let bit = 1
  while bit < 5
    let carry = (weight[bit] - lower)/step - 1
    echo "trim_carry $&bit $&carry"
    if abs(carry) > dnl_steps
      let dnl_steps = abs(carry)
    end
    let lower = lower + weight[bit]
    let bit = bit + 1
  end
  echo "dnl_steps = $&dnl_steps"

  * one step at each input, the range over 63
  let worst = 0
  let k = 0
  while k < 3
    let f = 12 + 2*k
    let measured = (after[f] - before[f]) - (after[f + 1] - before[f + 1])
    let error_pct = 100*abs(measured/expected[k] - 1)
    if error_pct > worst
      let worst = error_pct
    end
    let step_uv = 1e6*measured/63
    let expected_uv = 1e6*expected[k]/63
    let input = levels[k]
    echo "trim_step_input $&input measured_uv $&step_uv expected_uv $&expected_uv"
    let k = k + 1
  end
  echo "step_input_error_pct = $&worst"
  echo "settle_uv = $&settle_uv"
  echo "go_min_ns = $&go_min_ns"
  echo "go_max_ns = $&go_max_ns"
else
  echo "trim: no figures, a frame failed"
end
.endc

.end
