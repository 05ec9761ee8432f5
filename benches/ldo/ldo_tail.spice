* ldo_tail.spice    VPA tail after a downward code step, carrier on
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier = 2.44e9
.param period  = {1/carrier}
.param vref_ideal = 0

vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vhigh   hi_src   0  {vdd}
vlow    lo_src   0  0
ren     hi_src   EN  50
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50

* ----------------------------------------------------------------------------
* Code 16, then 8 at 500 ns
* ----------------------------------------------------------------------------
v4      b4_src   0  pwl(0 {vdd} 500n {vdd} 500.1n 0)
v3      b3_src   0  pwl(0 0 500n 0 500.1n {vdd})
r5      lo_src   d5  50
r4      b4_src   d4  50
r3      b3_src   d3  50
r2      lo_src   d2  50
r1      lo_src   d1  50
r0      lo_src   d0  50

* ----------------------------------------------------------------------------
* DAC, LDO and PA chain into a 50 ohm port
* ----------------------------------------------------------------------------
xdac    d5 d4 d3 d2 d1 d0 vref VDD 0  dac6
xldo    EN vref VPA VDD_LDO 0         ldo
xfront  RFIN a_hi a_lo VDD 0          drv_front
xlast   a_hi a_lo ph_hi ph_lo VDD 0   drv_last
xpa     ph_hi ph_lo VPA sw VDD 0      pa_nn
xmatch  sw RFOUT 0                    match
rant    RFOUT 0 50

.save v(VPA) v(vref) v(d4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1000n 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata ldo_tail.txt v(VPA) v(vref) v(d4)
.endc
.end
