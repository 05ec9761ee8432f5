* ldo_step.spice    LDO 16-LSB steps around code 32, carrier running
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param period    = {1/carrier}
.param t_up      = 250n
.param t_down    = 500n
.param edge      = 100p

* ----------------------------------------------------------------------------
* Supplies, enable and code
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vhigh   hi_src   0  {vdd}
vlow    lo_src   0  0
ren     hi_src   EN  50

* Code 24 (011000), up to 40 (101000) at t_up, back to 24 at t_down
v5      b5_src   0  pwl(0 0 {t_up} 0 {t_up+edge} {vdd} {t_down} {vdd} {t_down+edge} 0)
v4      b4_src   0  pwl(0 {vdd} {t_up} {vdd} {t_up+edge} 0 {t_down} 0 {t_down+edge} {vdd})
r5      b5_src   d5  50
r4      b4_src   d4  50
r3      hi_src   d3  50
r2      lo_src   d2  50
r1      lo_src   d1  50
r0      lo_src   d0  50

* ----------------------------------------------------------------------------
* Carrier path and PA supply
* ----------------------------------------------------------------------------
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50
xfront  RFIN a_hi a_lo VDD 0          drv_front
xlast   a_hi a_lo ph_hi ph_lo VDD 0   drv_last
xpa     ph_hi ph_lo VPA sw VDD 0      pa_nn
xmatch  sw RFOUT 0                    match
rant    RFOUT 0 50
xdac    d5 d4 d3 d2 d1 d0 vref VDD 0  dac6
xldo    EN vref VPA VDD_LDO 0         ldo

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_sw     sw     0 15f
cw_rfout  RFOUT  0 15f

.save v(VPA) v(d5)

.control
set wr_singlescale
set wr_vecnames
tran 5p 750n 0 20p
wrdata ldo_step.txt v(VPA) v(d5)
shell bash $ROOT/benches/cpu_time.sh cpu
.endc
.end
