* loop_lsb.spice    Last-bit decision from a pin-forced code
* ============================================================================
.include $ROOT/spice/igulo.spice
.include $ROOT/spice/igulo_sar.spice
.include $ROOT/benches/detect/detector_levels.spice
.model igulo_sar_logic d_cosim simulation="$ROOT/build/cosim/igulo_sar_cosim.so"

* ----------------------------------------------------------------------------
* Test programme
* ----------------------------------------------------------------------------
* The control block drives the test pins as a tester would, stopping 10 ns
* before each rising CLK edge. The first strobe after EN is not read, because
* VPA and the hold nodes are still settling from start-up. It then strobes
* forced codes, stepping down while CMP_OUT says the port is above target and
* up while below, until CMP_OUT flips between two neighbouring codes. It holds
* the code below the trip, strobes it again, and drops FORCE with LSB_ONLY
* high, so the logic decides bit 0 on a settled LDO. A run holds 2.07 us of
* carrier when the first code is at the trip, and 0.5 us more for each further
* strobe.
.param carrier = 2.44e9
.param period   = {1/carrier}

* ----------------------------------------------------------------------------
* Supplies, carrier and clock
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
* The oscillator's limited sine has 30 ps edges and, unlike a pulse source,
* sets no breakpoint at every edge, which saves a third of the run time.
brf     rf_src   0  v = vdd * (0.5 + 0.5 * tanh(5 * sin(2 * pi * carrier * time)))
rrf     rf_src   RFIN 50
vclk    clk_src  0  pulse(0 {vdd} 9.5n 1n 1n 249n 500n)
rclk    clk_src  CLK 50

* EN rises 1 ns before the first rising CLK edge
ven     en_src   0  pwl(0 0 8.5n 0 9.5n {vdd})
ren     en_src   EN 50
vrst    rst_src  0  pwl(0 0 2n 0 3n {vdd})
rrst    rst_src  RST_N 50

* ----------------------------------------------------------------------------
* Forced code, FORCE and LSB_ONLY through the tester's drivers
* ----------------------------------------------------------------------------
vfc5    fc5_src  0  0
vfc4    fc4_src  0  0
vfc3    fc3_src  0  0
vfc2    fc2_src  0  0
vfc1    fc1_src  0  0
vfc0    fc0_src  0  0
vforce  force_src 0 {vdd}
vlsb    lsb_src  0  {vdd}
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

.save v(VDD) v(RFOUT) v(CMP_OUT) v(DONE) v(FORCE) v(FC5) v(FC4) v(FC3) v(FC2) v(FC1) v(FC0)
+ v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
* XSPICE bridges make ngspice drop trtol to 1, which doubles the run time
* with no gain in accuracy on the analog nodes, so the usual 7 is restored.
option xtrtol=7

* Tester stops, 10 ns before and 60 ns after each rising CLK edge
stop when time = 5n
stop when time = 500n
stop when time = 570n
stop when time = 1000n
stop when time = 1070n
stop when time = 1500n
stop when time = 1570n
stop when time = 2000n
stop when time = 2070n
stop when time = 2500n
stop when time = 2570n
stop when time = 3000n
stop when time = 3070n
tran 5p 3.1u 0 20p

* First code, at the trip expected from the supply
let supply = v(VDD)[length(time) - 1]
let half = supply / 2
let code = floor(11 + (1.8 - supply) * 11.1 + 0.5)
let warming = 1
let trip = -1
let previous_cmp = -1
let state = 0
let dropped_at = 0
let finished = 0

dowhile finished eq 0
  let b5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  let b4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let b3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let b2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b0 = supply * (code - 2 * floor(code / 2))
  alter vfc5 dc = $&b5
  alter vfc4 dc = $&b4
  alter vfc3 dc = $&b3
  alter vfc2 dc = $&b2
  alter vfc1 dc = $&b1
  alter vfc0 dc = $&b0
  if state eq 2
    alter vforce dc = 0
    let dropped_at = time[length(time) - 1]
    let state = 3
  end

  resume
  let now = time[length(time) - 1]
  if now gt 3.05u
    let finished = 1
  end
  * Stops after an edge only end the run once the decision edge has passed
  if now - 500n * floor((now + 1n) / 500n) gt 30n
    if state eq 3
      if now gt dropped_at + 520n
        let finished = 1
      end
    end
    if finished eq 0
      resume
      let now = time[length(time) - 1]
    end
  end

  if finished eq 0
    let cmp = v(CMP_OUT)[length(time) - 1] gt half
    if warming eq 1
      let warming = 0
    else
      if state eq 0
        if previous_cmp ge 0
          if cmp ne previous_cmp
            if cmp eq 1
              let trip = code
              let code = code - 1
              let state = 1
            else
              let trip = code + 1
              let state = 2
            end
          end
        end
        if state eq 0
          let previous_cmp = cmp
          if cmp eq 1
            let code = code - 1
          else
            let code = code + 1
          end
        end
      else
        * The code below the trip was strobed again after the trip itself
        if state eq 1
          if cmp eq 1
            let trip = code
            let code = code - 1
          else
            let state = 2
          end
        end
      end
    end
  end
end

shell bash $ROOT/benches/cpu_time.sh cpu
if trip lt 0
  echo "loop_lsb: CMP_OUT did not flip within the run" > lsb_trip.txt
  quit 1
end
echo "trip_code = $&trip"
echo "trip_code = $&trip" > lsb_trip.txt
wrdata loop_lsb.txt v(RFOUT) v(CMP_OUT) v(DONE) v(FORCE) v(FC5) v(FC4) v(FC3) v(FC2) v(FC1) v(FC0) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.endc
.end
