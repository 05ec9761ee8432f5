* pa_switch.spice   High-switch on-resistance against VPA
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, carrier input held high so PH_HI sits at VDD
* ----------------------------------------------------------------------------
.param vpa_mv  = 500
.param vds     = 0.02

vdd     VDD      0  {vdd}
vrf     rf_src   0  {vdd}
rrf     rf_src   RFIN 50
vpa     VPA      0  {vpa_mv*1e-3}
vsw     SW       0  {vpa_mv*1e-3-vds}

* ----------------------------------------------------------------------------
* Pre-driver and switches, match and port on SW
* ----------------------------------------------------------------------------
xfront  RFIN A_HI A_LO VDD 0                drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD 0         drv_last
xpa     PH_HI PH_LO VPA SW VDD 0            pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 50

.save v(PH_HI) i(vpa)

.control
set num_threads=1
foreach level 100 200 300 400 500 600 700 800 900 1000
  alterparam vpa_mv = $level
  reset
  op
  let ron = 0.02 / (-i(vpa))
  echo "ron_ohm_vpa_mv$level = $&ron"
end
shell bash $ROOT/benches/cpu_time.sh cpu
.endc
.end
