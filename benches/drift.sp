drift: offset of a trimmed die at the corners of temperature and supply
* ---------------------------------------------------------------------------
* drift.sp  trimmed offset against temperature and supply
* ---------------------------------------------------------------------------

.param tclk   = {1/fclk}
.param ttrack = 120n
.param tframe = {ttrack + tclk/2 + 130n}
.csparam tclk   = {tclk}
.csparam ttrack = {ttrack}
.csparam tframe = {tframe}
.csparam supply = {vdd}

* Near its threshold a decision is a race of a few fs, so the transient
* keeps the offset bench's reltol.
.options method=gear klu reltol=1e-4

* supplies
vdd    vdd   0  {vdd}
vrsrc  vref  0  {vref}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* The inputs and the TRIM bits are DC sources, set by alter between frames.
vinp_s  inp_s  0  dc 0.6
vinn_s  inn_s  0  dc 0.6
rinp    inp_s  vinp    100
rinn    inn_s  vinn    100
vtst_s  tst_s  0  0.6
rtstp   tst_s  vtestp  100
rtstn   tst_s  vtestn  100

* Each frame tracks for 120 ns. The comparator clock rises half a period
* after the hold edge, where the converter takes its first decision, and
* stays high for 130 ns, to the end of the frame.
vsel_in    sel_in_src    0  {vdd}
vsel_test  sel_test_src  0  0
vsample    sample_src    0  pulse(0 {vdd} 0.25n 1n 1n {ttrack-1n} {tframe})
vcmp_en    cmp_en_src    0  pulse(0 {vdd} {ttrack+0.25n} 1n 1n {tframe-ttrack-1n} {tframe})
vclk       clk           0  pulse(0 {vdd} {ttrack+tclk/2} 1n 1n {tframe-ttrack-tclk/2-1n} {tframe})
xbsel_p    sel_in_src    0  0  vdd  vdd  sel_in_p    sky130_fd_sc_hd__buf_2
xbsel_n    sel_in_src    0  0  vdd  vdd  sel_in_n    sky130_fd_sc_hd__buf_2
xbtst_p    sel_test_src  0  0  vdd  vdd  sel_test_p  sky130_fd_sc_hd__buf_2
xbtst_n    sel_test_src  0  0  vdd  vdd  sel_test_n  sky130_fd_sc_hd__buf_2
xbsamp_p   sample_src    0  0  vdd  vdd  sample_p    sky130_fd_sc_hd__buf_2
xbsamp_n   sample_src    0  0  vdd  vdd  sample_n    sky130_fd_sc_hd__buf_2
xbjoin     cmp_en_src    0  0  vdd  vdd  join        sky130_fd_sc_hd__buf_2
xgclk      clk  cmp_en_src  0  0  vdd  vdd  cmp_clk  sky130_fd_sc_hd__and2_4

* ---------------------------------------------------------------------------
* trim controls
* ---------------------------------------------------------------------------
* TRIM bits and the controller's unit levels, as in the trim bench
vtrim5  trim5  0  dc 0
vtrim4  trim4  0  dc 0
vtrim3  trim3  0  dc 0
vtrim2  trim2  0  dc 0
vtrim1  trim1  0  dc 0
vtrim0  trim0  0  dc 0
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
* sampling path, CDAC and comparator
* ---------------------------------------------------------------------------
xswp   vinp  vtestp  topp  sel_in_p  sel_test_p  sample_p  vdd  0  sample_switch
xswn   vinn  vtestn  topn  sel_in_n  sel_test_n  sample_n  vdd  0  sample_switch

* both halves in the controller's reset state, as at the first decision
xdacp  topp  vdd vdd vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0 0 0  vdd
+      tp5 tp4 tp3 tp2 tp1 tp0 tpr  sample_p  vref  vdd  0  cdac_half
xdacn  topn  vdd vdd vdd vdd vdd vdd vdd vdd  0 0 0 0 0 0 0 0  vdd
+      tn5 tn4 tn3 tn2 tn1 tn0 tnr  sample_n  vref  vdd  0  cdac_half

xbias  vbn   vdd  0  bias
xgate  topp  topn  cmpp  cmpn  join  vdd  0  comparator_gate
xcmp   cmpp  cmpn  cmp_clk  vbn  outp  outn  valid  vdd  0  comparator_core

* next stage and wire loads, as at the top level
xbop   outp   0  0  vdd  vdd  outp_load   sky130_fd_sc_hd__buf_2
xbon   outn   0  0  vdd  vdd  outn_load   sky130_fd_sc_hd__buf_2
xbva   valid  0  0  vdd  vdd  valid_load  sky130_fd_sc_hd__buf_2
cw_cmpclk  cmp_clk  0  20f
cw_vbn     vbn      0  10f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* conditions
* ---------------------------------------------------------------------------
* The die is trimmed at 27 C and 1.8 V, read at the two corners with the
* same code, and checked again at 27 C. Mismatch is drawn once when the
* deck is parsed, so every transient sees the same draw, and option temp
* takes effect at the start of each one.
compose temps    values 27 (-40) 85 27
compose supplies values 1.8 1.62 1.98 1.8
let ncondition = length(temps)
let offsets = vector(ncondition)
let failed = 0

* Six code probes at zero input find the lowest code that decides high.
* Six input probes over 0.64 mV then find the offset to 0.01 mV, about
* zero at 27 C and about the 27 C offset at the corners. The last
* transient probes the two ends of the 27 C interval once more.
let ntrim = 6
let nread = 6
let span = 0.32e-3
let tread = ttrack + tclk/2 + 120n
let trimmed = 0
let bracket_low = 0
let bracket_high = 0

let condition = 0
while condition < ncondition
  let celsius = temps[condition]
  let supply = supplies[condition]
  option temp = $&celsius
  alter vdd dc = $&supply
  alter vsel_in dc = $&supply
  let delay = 0.25n
  let width = ttrack - 1n
  alter vsample pulse = [ 0 $&supply $&delay 1n 1n $&width $&tframe ]
  let delay = ttrack + 0.25n
  let width = tframe - ttrack - 1n
  alter vcmp_en pulse = [ 0 $&supply $&delay 1n 1n $&width $&tframe ]
  let delay = ttrack + tclk/2
  let width = tframe - ttrack - tclk/2 - 1n
  alter vclk pulse = [ 0 $&supply $&delay 1n 1n $&width $&tframe ]

  let ncode = 0
  let nprobe = nread
  let center = 1e-3*offsets[0]
  if condition = 0
    let ncode = ntrim
    let nprobe = ntrim + nread
    let center = 0
  end
  let check = 0
  if condition = ncondition - 1
    let check = 1
    let nprobe = 2
  end
  let nframe = 1 + nprobe
  let code_low = -32
  let code_high = 32
  let input_low = center - span
  let input_high = center + span

  * frame 0 settles the boost capacitors and the core, and its decision
  * is not used
  let code = trimmed
  let input = 0
  let frame = 0
  * ngspice checks this stop against the end of the last transient and
  * warns that it sets no breakpoint, but the stop still takes the first
  * time point past it.
  let tstop = (nframe - 1)*tframe + tread + 2n
  let tnext = tread
  stop when time > $&tnext

  while frame < nframe
    * TRIM bits and inputs of this frame
    let u = code
    if u < 0
      let u = u + 64
    end
    foreach bit 0 1 2 3 4 5
      let level = supply*(floor(u/2^$bit) - 2*floor(u/2^($bit + 1)))
      alter vtrim$bit dc = $&level
    end
    let vp = 0.6 + input/2
    let vn = 0.6 - input/2
    alter vinp_s dc = $&vp
    alter vinn_s dc = $&vn

    * A 1 ns bound read the same offsets of sample 2, to the 0.01 mV of
    * the search, in 10% more CPU time.
    if frame = 0
      save v(outp) v(outn) v(valid) v(go)
      tran 5n $&tstop
    else
      resume
    end
    delete all

    * decision, 120 ns after the clock edge
    let last = length(v(outp)) - 1
    let vmid = supply/2
    if v(valid)[last] < vmid
      echo "drift: decision $&frame at condition $&condition unresolved"
      let failed = 1
    end
    let high = 0
    if v(outp)[last] > vmid & v(outn)[last] < vmid
      let high = 1
    end

    if frame >= 1 & frame <= ncode
      if high = 1
        let code_high = code
      else
        let code_low = code
      end
    end
    if frame > ncode & check = 0
      if high = 1
        let input_high = input
      else
        let input_low = input
      end
    end
    if frame > 0 & check = 1
      if high <> frame - 1
        echo "drift: the 27 C interval did not repeat at probe $&frame"
        let failed = 1
      end
    end

    * next probe
    let frame = frame + 1
    if frame <= ncode
      let code = floor((code_low + code_high)/2)
    else
      if condition = 0 & frame = ncode + 1
        let trimmed = code_high
        if trimmed > 31
          let trimmed = 31
        end
        let code = trimmed
      end
      let input = (input_low + input_high)/2
      if check = 1
        let input = bracket_low
        if frame = 2
          let input = bracket_high
        end
      end
    end
    if frame < nframe
      let tnext = frame*tframe + tread
      stop when time > $&tnext
    end
  end
  resume

  * GO and the decision after the last hold edge, which show that the
  * devices follow the temperature
  let vmid = supply/2
  let thold = (nframe - 1)*tframe + ttrack
  let tclock = thold + tclk/2
  let tgo = 1e30
  let tvalid = 1e30
  let go_ns = -1
  let decide_ns = -1
  meas tran tgo when v(go)=$&vmid rise=1 td=$&thold
  meas tran tvalid when v(valid)=$&vmid rise=1 td=$&tclock
  if tgo > 1e29 | tvalid > 1e29
    echo "drift: GO or VALID missing at condition $&condition"
    let failed = 1
  else
    let go_ns = 1e9*(tgo - thold)
    let decide_ns = 1e9*(tvalid - tclock)
  end

  if check = 0
    if input_low = center - span | input_high = center + span
      echo "drift: the offset at condition $&condition is outside the search"
      let failed = 1
    end
    let offsets[condition] = 1e3*(input_low + input_high)/2
    * The repeat widens the interval by two probe steps, because a fresh
    * transient with fewer frames before it can move a decision within a
    * few uV of its threshold. Another draw would move it by millivolts.
    if condition = 0
      let bracket_low = input_low - 0.02e-3
      let bracket_high = input_high + 0.02e-3
    end
  end
  if check = 0
    let offset_mv = offsets[condition]
    echo "drift_condition $&celsius C $&supply V offset_mv $&offset_mv go_ns $&go_ns decide_ns $&decide_ns"
  else
    echo "drift_check $&celsius C $&supply V go_ns $&go_ns decide_ns $&decide_ns"
  end
  let condition = condition + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
if failed = 0
  let cold_mv = offsets[1] - offsets[0]
  let hot_mv = offsets[2] - offsets[0]
  let drift_mv = abs(cold_mv)
  if abs(hot_mv) > drift_mv
    let drift_mv = abs(hot_mv)
  end
  let trimmed_mv = offsets[0]
  echo "trim_code = $&trimmed"
  echo "trimmed_mv = $&trimmed_mv"
  echo "cold_drift_mv = $&cold_mv"
  echo "hot_drift_mv = $&hot_mv"
  echo "drift_mv = $&drift_mv"
else
  echo "drift: no figures, a decision or a read failed"
end
.endc

.end
