* drv_current.spice Pre-driver supply current and dead time
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier = 2.44e9
.param period  = {1/carrier}

vdd     VDD      0  {vdd}
vdrv    VDD      VDD_DRV 0
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50

* PA supply from the bench at the -10 dBm level, through the LDO's decoupling
vpa     pa_src   0  0.21
rpa     pa_src   VPA 1
cpa     VPA      0  33p

* ----------------------------------------------------------------------------
* Pre-driver on its own supply, loaded by the switches, match and port
* ----------------------------------------------------------------------------
xfront  RFIN A_HI A_LO VDD_DRV 0            drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD_DRV 0     drv_last
xpa     PH_HI PH_LO VPA SW VDD 0            pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 50

.save v(A_HI) v(A_LO) v(PH_HI) v(PH_LO) v(RFOUT) i(vdrv)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 10p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata drv_current.txt v(A_HI) v(A_LO) v(PH_HI) v(PH_LO) v(RFOUT) i(vdrv)
.endc
.end
