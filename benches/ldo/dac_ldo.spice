* dac_ldo.spice     LDO output over all forced codes
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and code bits
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
ven     en_src   0  {vdd}
ren     en_src   en  1k
v5      b5_src   0  0
v4      b4_src   0  0
v3      b3_src   0  0
v2      b2_src   0  0
v1      b1_src   0  0
v0      b0_src   0  0
r5      b5_src   d5  1k
r4      b4_src   d4  1k
r3      b3_src   d3  1k
r2      b2_src   d2  1k
r1      b1_src   d1  1k
r0      b0_src   d0  1k

* ----------------------------------------------------------------------------
* DAC, LDO and the 0 dBm load
* ----------------------------------------------------------------------------
xdac    d5 d4 d3 d2 d1 d0 vref VDD 0  dac6
xldo    en vref VPA VDD_LDO 0         ldo

* At 0 dBm the PA draws about 3.7 mA at 0.9 V (1 mW at the port over 30% drain
* efficiency), so the load is 240 ohm. A resistive load and no carrier leave
* nothing to settle, so an operating point per code gives the settled VPA.
rload   VPA 0 240

.save v(VPA) v(VDD)

.control
op
set vddv = "$&v(VDD)"
setplot const
echo "code vpa" > dac_ldo_levels.txt
let code = 0
while code < 64
  alter v5 dc = $vddv * (floor(code / 32) % 2)
  alter v4 dc = $vddv * (floor(code / 16) % 2)
  alter v3 dc = $vddv * (floor(code / 8) % 2)
  alter v2 dc = $vddv * (floor(code / 4) % 2)
  alter v1 dc = $vddv * (floor(code / 2) % 2)
  alter v0 dc = $vddv * (code % 2)
  op
  echo "$&code $&v(VPA)" >> dac_ldo_levels.txt
  destroy
  setplot const
  let code = code + 1
end
shell bash $ROOT/benches/cpu_time.sh cpu
.endc
.end
