offset  comparator input offset by bisection in one transient
* ---------------------------------------------------------------------------
* offset.sp  input-referred offset, two bisections on one draw
* ---------------------------------------------------------------------------

.param tclk   = {1/fclk}
.param vcm    = 0.6
.csparam tclk = {tclk}
.csparam vcm  = {vcm}

* Near its threshold a decision is a race of a few fs, and at the default
* reltol the step pattern of the transient moves the threshold by 0.1 mV
* at ff_hot.
.option reltol=1e-4

* supply and bias
vdd    vdd    0      {vdd}
xbias  vbn    vdd    0      bias

* clock, first rising edge after half a period of precharge
vclk   clks   0      pulse(0 {vdd} {0.5*tclk} 1n 1n {0.5*tclk-1n} {tclk})
rclk   clks   clk    100

* inputs, stepped between decisions by alter
vinp   inps   0      dc {vcm}
vinn   inns   0      dc {vcm}
rinp   inps   inp    100
rinn   inns   inn    100
ctopp  inp    0      10p
ctopn  inn    0      10p

* device under test
xcore  inp  inn  clk  vbn  outp  outn  valid  vdd  0  comparator_core

* next-stage loads
xldp   outp   0  0  vdd  vdd  outp_load   sky130_fd_sc_hd__buf_2
xldn   outn   0  0  vdd  vdd  outn_load   sky130_fd_sc_hd__buf_2
xldv   valid  0  0  vdd  vdd  valid_load  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(valid)

* search ranges in volts, steps per search
let lower = vector(2)
let upper = vector(2)
let lower[0] = -20m
let upper[0] = 20m
let lower[1] = -13m
let upper[1] = 27m
let nstep = 11

* Mismatch is drawn once when the deck is parsed. Every decision of both
* searches therefore runs in this one transient, with no reset or
* alterparam, and the input is changed only by alter on the sources.
let ncycle = 1 + 2*nstep
let tstop  = (ncycle + 1)*tclk
let vfound = vector(2)
let fail   = 0

* read each decision a quarter period into its hold phase
let cycle = 0
let tread = 1.25*tclk
stop when time > $&tread

* The print step also bounds the time step. At 1 ns five samples each at
* ss_cold and ff_hot read the offsets of a 0.1 ns bound within one search
* step (0.02 mV), in a fifth of the CPU time.
tran 1n $&tstop

* first decision at zero input, discarded, settles the reset-phase nodes
delete all

let search = 0
while search < 2
  let lo = lower[search]
  let hi = upper[search]
  let step = 0
  while step < nstep
    let vd = (lo + hi)/2
    let vp = vcm + vd/2
    let vn = vcm - vd/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let cycle = cycle + 1
    let tread = (1.25 + cycle)*tclk
    stop when time > $&tread
    resume
    delete all

    let npt  = length(v(outp))
    let lastp = v(outp)[npt-1]
    let lastn = v(outn)[npt-1]
    let lastv = v(valid)[npt-1]
    let vmid  = v(vdd)[npt-1]/2
    if lastv < vmid
      let fail = 1
    end
    if lastp > vmid & lastn < vmid
      let hi = vd
    else
      let lo = vd
    end
    let step = step + 1
  end
  let vfound[search] = (lo + hi)/2
  let search = search + 1
end

if fail = 0
  let vos_mv = 1e3*vfound[0]
  let repeat_diff_mv = 1e3*abs(vfound[0] - vfound[1])
  let vos_abs_mv = abs(vos_mv)
  echo "vos_mv = $&vos_mv"
  echo "vos_abs_mv = $&vos_abs_mv"
  echo "repeat_diff_mv = $&repeat_diff_mv"
else
  echo "offset: a decision was unresolved at its read time"
end
.endc

.end
