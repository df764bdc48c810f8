timer: trim move delay after the hold edge, three frames
* ---------------------------------------------------------------------------
* timer.sp  trim timer delay after the hold edge of SAMPLE
* ---------------------------------------------------------------------------

.param tclk   = {1/fclk}
.param tframe = {14*tclk}
.param ttrack = {2*tclk}
.param tfirst = 200n
.csparam tclk   = {tclk}
.csparam tframe = {tframe}
.csparam ttrack = {ttrack}
.csparam tfirst = {tfirst}

* supply and bias
vdd    vdd   0  {vdd}
xbias  vbn   vdd  0  bias

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* The sampling control rises at the start of each frame and holds after two
* clocks, as the controller drives it. The timer has a kit buffer of its
* own, as at the top level.
vsample  sample_src  0  pulse(0 {vdd} {tfirst} 0.2n 0.2n {ttrack-0.2n} {tframe})
xbtrk    sample_src  0  0  vdd  vdd  sample_t  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* device under test and its load
* ---------------------------------------------------------------------------
* GO drives one logic input of the controller, which sets the twelve trim
* units from their rest to their moved levels. Twelve kit mux selects,
* each switching with GO, load it more than that input does, so the
* delay here errs late.
xtimer  sample_t  go  vbn  vdd  0  trim_timer

xmp5  0  vdd  go  0  0  vdd  vdd  tp5  sky130_fd_sc_hd__mux2_1
xmp4  0  vdd  go  0  0  vdd  vdd  tp4  sky130_fd_sc_hd__mux2_1
xmp3  0  vdd  go  0  0  vdd  vdd  tp3  sky130_fd_sc_hd__mux2_1
xmp2  0  vdd  go  0  0  vdd  vdd  tp2  sky130_fd_sc_hd__mux2_1
xmp1  0  vdd  go  0  0  vdd  vdd  tp1  sky130_fd_sc_hd__mux2_1
xmp0  0  vdd  go  0  0  vdd  vdd  tp0  sky130_fd_sc_hd__mux2_1
xmn5  0  vdd  go  0  0  vdd  vdd  tn5  sky130_fd_sc_hd__mux2_1
xmn4  0  vdd  go  0  0  vdd  vdd  tn4  sky130_fd_sc_hd__mux2_1
xmn3  0  vdd  go  0  0  vdd  vdd  tn3  sky130_fd_sc_hd__mux2_1
xmn2  0  vdd  go  0  0  vdd  vdd  tn2  sky130_fd_sc_hd__mux2_1
xmn1  0  vdd  go  0  0  vdd  vdd  tn1  sky130_fd_sc_hd__mux2_1
xmn0  0  vdd  go  0  0  vdd  vdd  tn0  sky130_fd_sc_hd__mux2_1

.options method=gear

.control
set num_threads=1
save v(sample_src) v(go) v(vdd)
let tstop = tfirst + 2*tframe + ttrack + 400e-9
tran 0.2n $&tstop 0 1n

let vhalf = v(vdd)[0] / 2

* ---------------------------------------------------------------------------
* one delay pair a frame
* ---------------------------------------------------------------------------
* GO must fall after SAMPLE rises and rise after SAMPLE falls, within the
* frame. The delays are printed only if every frame has both.
let frames = 3
let gons   = vector(frames) * 0
let fallns = vector(frames) * 0
let frame  = 0
let failed = 0
while frame < frames
  let start = tfirst + frame*tframe - 20e-9
  let tsr = 1e30
  let tgf = 1e30
  let tsf = 1e30
  let tgr = 1e30
  meas tran tsr when v(sample_src)=$&vhalf rise=1 from=$&start
  if tsr < 1e29
    meas tran tgf when v(go)=$&vhalf fall=1 from=$&tsr
    meas tran tsf when v(sample_src)=$&vhalf fall=1 from=$&tsr
  end
  if tgf < tsf & tsf < 1e29
    meas tran tgr when v(go)=$&vhalf rise=1 from=$&tsf
  end
  if tgr < start + tframe
    let gons[frame]   = (tgr - tsf) * 1e9
    let fallns[frame] = (tgf - tsr) * 1e9
  else
    echo "frame $&frame: edge missing or out of order"
    let failed = failed + 1
  end
  let frame = frame + 1
end

if failed > 0
  echo "timer: $&failed frames failed"
else
  let frame = 0
  while frame < frames
    let value = gons[frame]
    echo "go_ns = $&value"
    let value = fallns[frame]
    echo "go_fall_ns = $&value"
    let frame = frame + 1
  end
end
.endc

.end
