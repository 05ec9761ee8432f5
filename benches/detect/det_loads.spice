* det_loads.spice   Detector reading against fundamental on row-1 loads
* ============================================================================
.include $ROOT/benches/detect/detector_levels.spice

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Port load of reflection gamma at phase degrees (0 to 180), built as a
* resistor with a series inductor. 1 pH stands in for the plain resistor.
* The forced code gives about 100 mV into the load.
.param carrier = 2.44e9
.param gamma   = 0
.param phase   = 0
.param angle   = {phase * 3.14159265 / 180}
.param denom   = {gamma * gamma - 2 * gamma * cos(angle) + 1}
.param rload   = {50 * (1 - gamma * gamma) / denom}
.param lload   = {max(100 * gamma * sin(angle) / denom / (2 * 3.14159265 * carrier), 1e-12)}
.param code    = 11
.param b5      = {floor(code / 32) - 2 * floor(code / 64)}
.param b4      = {floor(code / 16) - 2 * floor(code / 32)}
.param b3      = {floor(code / 8) - 2 * floor(code / 16)}
.param b2      = {floor(code / 4) - 2 * floor(code / 8)}
.param b1      = {floor(code / 2) - 2 * floor(code / 4)}
.param b0      = {code - 2 * floor(code / 2)}

vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}

* EN and the detector enable as the logic drives them
ven     en_src   0  pwl(0 0 4.5n 0 5.5n {vdd})
ren     en_src   EN 50
rdet    en_src   DET_EN 50

* Carrier from the oscillator's limited sine
brf     rf_src   0  v = vdd * (0.5 + 0.5 * tanh(5 * sin(2 * pi * carrier * time)))
rrf     rf_src   RFIN 50

* Reference pins from 10 kohm sources
vvcm    vcm_src  0  {vcm_v}
rvcm    vcm_src  VCM 10k
vtgt    tgt_src  0  {vtarget_v}
rtgt    tgt_src  VTARGET 10k

* ----------------------------------------------------------------------------
* PA chain at a forced code into the port load
* ----------------------------------------------------------------------------
v5      d5_src   0  {vdd * b5}
v4      d4_src   0  {vdd * b4}
v3      d3_src   0  {vdd * b3}
v2      d2_src   0  {vdd * b2}
v1      d1_src   0  {vdd * b1}
v0      d0_src   0  {vdd * b0}
r5      d5_src   d5  1k
r4      d4_src   d4  1k
r3      d3_src   d3  1k
r2      d2_src   d2  1k
r1      d1_src   d1  1k
r0      d0_src   d0  1k

xfront  RFIN a_hi a_lo VDD 0                  drv_front
xlast   a_hi a_lo ph_hi ph_lo VDD 0           drv_last
xpa     ph_hi ph_lo VPA sw VDD 0              pa_nn
xmatch  sw RFOUT 0                            match
xdac    d5 d4 d3 d2 d1 d0 vref VDD 0          dac6
xldo    EN vref VPA VDD_LDO 0                 ldo
xdet    RFOUT VCM EN DET_EN VDET VDD 0        envdet
lport   RFOUT port_l  {lload}
rport   port_l 0      {rload}
cw_sw     sw     0 15f
cw_vpa    VPA    0 20f
cw_rfout  RFOUT  0 15f
cw_ph_hi  ph_hi  0 10f
cw_ph_lo  ph_lo  0 10f

* ----------------------------------------------------------------------------
* Detector law on a sine, and the replica at VTARGET
* ----------------------------------------------------------------------------
* Each sine port is driven through 1 ohm, so the detector sees the port
* voltage as given, as it does at the PA's port.
.subckt sine_port PORT VCM EN DET_EN VDET VDD VSS amplitude=0.1
bemf    emf   VSS  v = amplitude * sin(2 * pi * carrier * time)
rsource emf   PORT 1
xdet    PORT VCM EN DET_EN VDET VDD VSS       envdet
.ends
xsine80   S80  VCM EN DET_EN VDET_S80  VDD 0 sine_port amplitude=0.08
xsine100  S100 VCM EN DET_EN VDET_S100 VDD 0 sine_port amplitude=0.10
xsine120  S120 VCM EN DET_EN VDET_S120 VDD 0 sine_port amplitude=0.12
xsine140  S140 VCM EN DET_EN VDET_S140 VDD 0 sine_port amplitude=0.14
xrep      VTARGET EN DET_EN VREP VDD 0        replica

.save v(RFOUT) v(VDET) v(S80) v(S100) v(S120) v(S140)
+ v(VDET_S80) v(VDET_S100) v(VDET_S120) v(VDET_S140) v(VREP)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 5p 500n 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata det_loads.txt v(RFOUT) v(VDET) v(S80) v(S100) v(S120) v(S140) v(VDET_S80) v(VDET_S100) v(VDET_S120) v(VDET_S140) v(VREP)
.endc
.end
