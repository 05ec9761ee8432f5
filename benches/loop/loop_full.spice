* loop_full.spice   Whole search from enable into the port load
* ============================================================================
.include $ROOT/spice/igulo.spice
.include $ROOT/spice/igulo_sar.spice
.include $ROOT/benches/detect/detector_levels.spice
.model igulo_sar_logic d_cosim simulation="$ROOT/build/cosim/igulo_sar_cosim.so"

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param period    = {1/carrier}
.param clk_first = 10n
.param en_lead   = 20p

* ----------------------------------------------------------------------------
* Port load
* ----------------------------------------------------------------------------
* Reflection gamma at phase degrees, built as a resistor with a series
* inductor. 1 pH stands in for the plain resistor. Past 180 degrees
* loop_full.py puts a series capacitor in place of the inductor.
.param gamma     = 0
.param phase     = 0
.param angle     = {phase * 3.14159265 / 180}
.param denom     = {gamma * gamma - 2 * gamma * cos(angle) + 1}
.param rload     = {50 * (1 - gamma * gamma) / denom}
.param lload     = {max(100 * gamma * sin(angle) / denom / (2 * 3.14159265 * carrier), 1e-12)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}

* ----------------------------------------------------------------------------
* Carrier and search clock, through their source impedances
* ----------------------------------------------------------------------------
* The oscillator's limited sine has 30 ps edges and, unlike a pulse source,
* sets no breakpoint at every edge, which saves a third of the run time.
brf     rf_src   0  v = vdd * (0.5 + 0.5 * tanh(5 * sin(2 * pi * carrier * time)))
rrf     rf_src   RFIN 50
vclk    clk_src  0  pulse(0 {vdd} {clk_first-0.5n} 1n 1n 249n 500n)
rclk    clk_src  CLK 50

* EN rises 20 ps before the capture edge, which is the middle of its 1 ns ramp
ven     en_src   0  pwl(0 0 {clk_first-en_lead-0.5n} 0 {clk_first-en_lead+0.5n} {vdd})
ren     en_src   EN 50
vrst    rst_src  0  pwl(0 0 2n 0 3n {vdd})
rrst    rst_src  RST_N 50

* Test pins held low
vlow    low_src  0  0
rforce  low_src  FORCE 1k
rfc5    low_src  FC5 1k
rfc4    low_src  FC4 1k
rfc3    low_src  FC3 1k
rfc2    low_src  FC2 1k
rfc1    low_src  FC1 1k
rfc0    low_src  FC0 1k
rlsb    low_src  LSB_ONLY 1k

* Reference voltages from 10 kohm sources
vtgt    tgt_src  0  {vtarget_v}
rtgt    tgt_src  VTARGET 10k
vvcm    vcm_src  0  {vcm_v}
rvcm    vcm_src  VCM 10k

* ----------------------------------------------------------------------------
* Igulo into the port load
* ----------------------------------------------------------------------------
xdut VDD VDD_LDO 0 RFIN RFOUT CLK RST_N EN FORCE FC5 FC4 FC3 FC2 FC1 FC0
+ LSB_ONLY VTARGET VCM CMP_OUT DONE VPA igulo
lport   RFOUT port_l {lload}
rport   port_l 0     {rload}

* Hold nodes left charged by a previous packet
.ic v(xdut.vdet)=0.42 v(xdut.vrep)=0.42

.save v(RFOUT) v(VPA) v(DONE) i(vdd) i(vddldo) v(xdut.vdet) v(xdut.vrep)
+ v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
* XSPICE bridges make ngspice drop trtol to 1, which doubles the run time
* with no gain in accuracy on the analog nodes, so the usual 7 is restored.
option xtrtol=7
* The final code is applied by the edge that raises DONE at 3.01 us, and the
* port is read once the LDO has settled from that step (loop_full.py).
tran 5p 3.37u 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu

* Last 420 ns at full resolution, which hold DONE, the final code and the port
let early = time lt 2.95u
let first = floor(mean(early) * length(time) + 0.5)
let last = length(time) - 1
setplot new
let time_s = tran1.time[tran1.first,tran1.last]
let rfout = tran1.v(RFOUT)[tran1.first,tran1.last]
let vpa = tran1.v(VPA)[tran1.first,tran1.last]
let done = tran1.v(DONE)[tran1.first,tran1.last]
let idd = tran1.i(vdd)[tran1.first,tran1.last]
let idd_ldo = tran1.i(vddldo)[tran1.first,tran1.last]
let code5 = tran1.v(xdut.code5)[tran1.first,tran1.last]
let code4 = tran1.v(xdut.code4)[tran1.first,tran1.last]
let code3 = tran1.v(xdut.code3)[tran1.first,tran1.last]
let code2 = tran1.v(xdut.code2)[tran1.first,tran1.last]
let code1 = tran1.v(xdut.code1)[tran1.first,tran1.last]
let code0 = tran1.v(xdut.code0)[tran1.first,tran1.last]
setscale time_s
wrdata loop_full.txt rfout vpa done idd idd_ldo code5 code4 code3 code2 code1 code0

* Whole search on a 2 ns grid, for the datasheet's plot
setplot new
compose trace_time start=0 stop=3.37u step=2n
setscale trace_time
let vpa = interpolate(tran1.v(VPA))
let vdet = interpolate(tran1.v(xdut.vdet))
let vrep = interpolate(tran1.v(xdut.vrep))
let done = interpolate(tran1.v(DONE))
let code5 = interpolate(tran1.v(xdut.code5))
let code4 = interpolate(tran1.v(xdut.code4))
let code3 = interpolate(tran1.v(xdut.code3))
let code2 = interpolate(tran1.v(xdut.code2))
let code1 = interpolate(tran1.v(xdut.code1))
let code0 = interpolate(tran1.v(xdut.code0))
wrdata loop_full_trace.txt vpa vdet vrep done code5 code4 code3 code2 code1 code0

* Port in the 50 ns before each strobe, for the trip bracket of the decisions
foreach window 0 1 2 3 4 5
  setplot tran1
  let window_start = 2.05e-7 + $window * 5e-7
  let window_stop = window_start + 6e-8
  set start = "$&window_start"
  set stop = "$&window_stop"
  setplot new
  compose strobe_time start=$start stop=$stop step=2e-12
  setscale strobe_time
  let rfout = interpolate(tran1.v(RFOUT))
  set name = loop_full_strobe_{$window}.txt
  wrdata $name rfout
end
.endc
.end
