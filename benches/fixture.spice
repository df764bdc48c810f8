* ---------------------------------------------------------------------------
* fixture.spice  supplies, reference, clock and reset of the converter
* ---------------------------------------------------------------------------

.param   tclk      = {1/fclk}
.csparam tclk      = {1/fclk}
.csparam supply    = {vdd}
.csparam reference = {vref}

* supplies and reference, with a board decap on VREF
vdda   vdda   0  {vdd}
vddd   vddd   0  {vdd}
vrefs  vref_s 0  {vref}
rref   vref_s vref  10
cref   vref   0     10n

* Clock cycle n starts at (n + 1/2) tclk. The controller's own reset ends on
* the second rising edge after RST_N rises, so two short pulses follow the
* release and the first frame still starts in cycle 0.
.param   tpre      = {tclk/16}
vclk   clk_s  clk_pre  pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vpre   clk_pre  0      pwl(0 0
+      {3*tpre}  0       {3*tpre+1n}  {vdd}   {4*tpre}  {vdd}   {4*tpre+1n}  0
+      {6*tpre}  0       {6*tpre+1n}  {vdd}   {7*tpre}  {vdd}   {7*tpre+1n}  0)
rclk   clk_s  clk    100
vrst   rst_s  0  pwl(0 0 {tpre} 0 {tpre+1n} {vdd})
rrst   rst_s  rst_n  100
vhigh  high   0  {vdd}
vlow   low    0  0
