* ldo_start.spice   LDO start-up at mid-scale with the carrier running
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param period    = {1/carrier}
.param clk_edge  = 40n
.param en_lead   = 1n

* ----------------------------------------------------------------------------
* Supplies and code
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vlow    lo_src   0  0

* The idle code 100000 holds until the first decision, 500 ns after the capture
* edge, so the logic is left out and the code pins are tied.
v5      b5_src   0  {vdd}
v0      b0_src   0  0
r5      b5_src   d5  1k
r4      lo_src   d4  1k
r3      lo_src   d3  1k
r2      lo_src   d2  1k
r1      lo_src   d1  1k
r0      b0_src   d0  1k

* EN rises 1 ns before the capture edge, the middle of its 1 ns ramp
ven     en_src   0  pwl(0 0 {clk_edge-en_lead-0.5n} 0 {clk_edge-en_lead+0.5n} {vdd})
ren     en_src   EN  50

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

.save v(VPA) v(EN) v(vref) v(VDD)

.control
set wr_singlescale
set wr_vecnames

* One LSB of VPA is twice the DAC step from code 32 to 33
op
set vddv = "$&v(VDD)"
set vref_32 = "$&v(vref)"
alter v0 dc = $vddv
op
let lsb = 2 * (v(vref) - $vref_32)
echo "lsb_v" > ldo_start_lsb.txt
echo "$&lsb" >> ldo_start_lsb.txt
alter v0 dc = 0

tran 5p 450n 0 20p
wrdata ldo_start.txt v(VPA) v(EN)
shell bash $ROOT/benches/cpu_time.sh cpu
.endc
.end
