* loop_lsb.spice    Last-bit decision from a pin-forced code
* ============================================================================
.include $ROOT/spice/igulo.spice
.include $ROOT/spice/igulo_sar.spice
.include $ROOT/benches/detector_levels.spice
.model igulo_sar_logic d_cosim simulation="$ROOT/build/cosim/igulo_sar_cosim.so"

* ----------------------------------------------------------------------------
* Test programme
* ----------------------------------------------------------------------------
* Pass 1 strobes four forced codes from stair_start, one a clock period, and
* reads CMP_OUT before each next rising edge. Pass 2 forces the code below the
* trip, then drops FORCE with LSB_ONLY high so that the logic decides bit 0.
.param carrier     = 2.44e9
.param period      = {1/carrier}
.param stair_start = 11
.param lsb_run     = 0
.param hold_code   = 0
.param force_off   = 610n

* ----------------------------------------------------------------------------
* Supplies, carrier and clock
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50
vclk    clk_src  0  pulse(0 {vdd} 9.5n 1n 1n 249n 500n)
rclk    clk_src  CLK 50

* EN rises 1 ns before the first rising CLK edge
ven     en_src   0  pwl(0 0 8.5n 0 9.5n {vdd})
ren     en_src   EN 50
vrst    rst_src  0  pwl(0 0 2n 0 3n {vdd})
rrst    rst_src  RST_N 50

* ----------------------------------------------------------------------------
* Forced code, FORCE and LSB_ONLY as a tester drives them
* ----------------------------------------------------------------------------
bcode   code_val 0  v = lsb_run > 0.5 ? hold_code
+                       : stair_start + min(3, max(0, floor((time - 10n) / 500n)))
bfc5    fc5_src  0  v = vdd * (floor((v(code_val) + 0.5) / 32) - 2 * floor((v(code_val) + 0.5) / 64))
bfc4    fc4_src  0  v = vdd * (floor((v(code_val) + 0.5) / 16) - 2 * floor((v(code_val) + 0.5) / 32))
bfc3    fc3_src  0  v = vdd * (floor((v(code_val) + 0.5) / 8)  - 2 * floor((v(code_val) + 0.5) / 16))
bfc2    fc2_src  0  v = vdd * (floor((v(code_val) + 0.5) / 4)  - 2 * floor((v(code_val) + 0.5) / 8))
bfc1    fc1_src  0  v = vdd * (floor((v(code_val) + 0.5) / 2)  - 2 * floor((v(code_val) + 0.5) / 4))
bfc0    fc0_src  0  v = vdd * (floor(v(code_val) + 0.5)        - 2 * floor((v(code_val) + 0.5) / 2))
bforce  force_src 0 v = vdd * (lsb_run > 0.5 ? (time < force_off ? 1 : 0) : 1)
blsb    lsb_src  0  v = vdd * lsb_run
rfc5    fc5_src  FC5 1k
rfc4    fc4_src  FC4 1k
rfc3    fc3_src  FC3 1k
rfc2    fc2_src  FC2 1k
rfc1    fc1_src  FC1 1k
rfc0    fc0_src  FC0 1k
rforce  force_src FORCE 1k
rlsb    lsb_src  LSB_ONLY 1k
cfc5    FC5 0 50f
cfc4    FC4 0 50f
cfc3    FC3 0 50f
cfc2    FC2 0 50f
cfc1    FC1 0 50f
cfc0    FC0 0 50f
cforce  FORCE 0 50f
clsb    LSB_ONLY 0 50f

* Reference voltages from 10 kohm sources
vtgt    tgt_src  0  {vtarget_v}
rtgt    tgt_src  VTARGET 10k
vvcm    vcm_src  0  {vcm_v}
rvcm    vcm_src  VCM 10k

* ----------------------------------------------------------------------------
* Igulo into a matched port
* ----------------------------------------------------------------------------
xdut VDD VDD_LDO 0 RFIN RFOUT CLK RST_N EN FORCE FC5 FC4 FC3 FC2 FC1 FC0
+ LSB_ONLY VTARGET VCM CMP_OUT DONE VPA igulo
rport   RFOUT 0 50

* Hold nodes left charged by a previous packet
.ic v(xdut.vdet)=0.42 v(xdut.vrep)=0.42

.save v(RFOUT) v(CMP_OUT) v(DONE) v(code_val)
+ v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
* XSPICE bridges make ngspice drop trtol to 1, which doubles the run time
* with no gain in accuracy on the analog nodes, so the usual 7 is restored.
option xtrtol=7

* Pass 1, staircase until CMP_OUT flips inside it
let start = 11
let trip = -1
let tries = 0
dowhile trip < 0
  if tries >= 5
    break
  end
  alterparam stair_start = $&start
  reset
  tran 5p 2.01u 0 20p
  meas tran cmp0 find v(CMP_OUT) at=500n
  meas tran cmp1 find v(CMP_OUT) at=1000n
  meas tran cmp2 find v(CMP_OUT) at=1500n
  meas tran cmp3 find v(CMP_OUT) at=2000n
  meas tran supply find v(VDD) at=100n
  let half = supply / 2
  if cmp0 > half
    let start = start - 3
  else
    if cmp1 > half
      let trip = start + 1
    else
      if cmp2 > half
        let trip = start + 2
      else
        if cmp3 > half
          let trip = start + 3
        else
          let start = start + 3
        end
      end
    end
  end
  let tries = tries + 1
end
shell bash $ROOT/benches/cpu_time.sh cpu
if trip < 0
  echo "loop_lsb: no trip code found in five staircases" > lsb_trip.txt
  quit 1
end
wrdata lsb_stair.txt v(RFOUT) v(CMP_OUT) v(code_val)
echo "trip_code = $&trip"
echo "trip_code = $&trip" > lsb_trip.txt

* Pass 2, last bit from the code below the trip
let below = trip - 1
alterparam lsb_run = 1
alterparam hold_code = $&below
reset
tran 5p 1.62u 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata lsb_decide.txt v(RFOUT) v(DONE) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
