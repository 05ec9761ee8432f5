* pa_overshoot.spice  Switch node above VPA, forced codes into 12.5 ohm
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier = 2.44e9
.param period  = {1/carrier}
.param code    = 63

vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
brf     rf_src   0  v = vdd * (0.5 + 0.5 * tanh(5 * sin(2 * pi * carrier * time)))
rrf     rf_src   RFIN 50
ven     en_src   0  pwl(0 0 1n 0 1.1n {vdd})
ren     en_src   EN 1k

* ----------------------------------------------------------------------------
* Forced code through the tester's drivers
* ----------------------------------------------------------------------------
vd5     d5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vd4     d4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd3     d3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd2     d2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd1     d1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd0     d0_src 0 {vdd * (code - 2 * floor(code / 2))}
rd5     d5_src   D5 1k
rd4     d4_src   D4 1k
rd3     d3_src   D3 1k
rd2     d2_src   D2 1k
rd1     d1_src   D1 1k
rd0     d0_src   D0 1k

* ----------------------------------------------------------------------------
* DAC, LDO and PA chain into reflection 0.6 at 180 degrees
* ----------------------------------------------------------------------------
xdac    D5 D4 D3 D2 D1 D0 VREF VDD 0        dac6
xldo    EN VREF VPA VDD_LDO 0               ldo
xfront  RFIN A_HI A_LO VDD 0                drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD 0         drv_last
xpa     PH_HI PH_LO VPA SW VDD 0            pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 12.5

.save v(SW) v(VPA) v(VREF) i(vddldo) @m.xpa.xmh.msky130_fd_pr__nfet_01v8_lvt[ibd]

.control
set num_threads=1
tran 5p 400n 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
let over = v(SW) - v(VPA)
* Bulk-to-drain junction current of the high switch, positive when forward biased
let junction = @m.xpa.xmh.msky130_fd_pr__nfet_01v8_lvt[ibd]
meas tran sw_above_vpa_v max over from=300n to=400n
meas tran vpa_v avg v(VPA) from=300n to=400n
meas tran vref_v avg v(VREF) from=300n to=400n
meas tran junction_peak max junction from=300n to=400n
meas tran junction_low min junction from=300n to=400n
meas tran junction_mean avg junction from=300n to=400n
meas tran ldo_current avg i(vddldo) from=300n to=400n
let junction_peak_ma = junction_peak * 1000
let junction_low_ma = junction_low * 1000
let junction_mean_ua = junction_mean * 1e6
let ldo_current_ma = -ldo_current * 1000
echo "junction_peak_ma = $&junction_peak_ma"
echo "junction_low_ma = $&junction_low_ma"
echo "junction_mean_ua = $&junction_mean_ua"
echo "ldo_current_ma = $&ldo_current_ma"
.endc
.end
