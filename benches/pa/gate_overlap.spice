* gate_overlap.spice Both switches on, read at the gates behind their resistance
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier = 2.44e9
.param period  = {1/carrier}

vdd     VDD      0  {vdd}
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50

* PA supply at the -10 dBm level, through the LDO's decoupling
vpa     pa_src   0  0.21
rpa     pa_src   VPA 1
cpa     VPA      0  33p

* ----------------------------------------------------------------------------
* Driver, switches, match and port
* ----------------------------------------------------------------------------
xfront  RFIN A_HI A_LO VDD 0                drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD 0         drv_last
xpa     PH_HI PH_LO VPA SW VDD 0            pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 50

* Gates behind the resistors that layout/gate_res.py adds (X1 high, X0 low)
.save v(PH_HI) v(PH_LO) v(SW) v(xpa.ph_hi_rg_x1) v(xpa.ph_lo_rg_x0) i(vpa)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 1p
wrdata gate_overlap.txt v(PH_HI) v(PH_LO) v(SW) v(xpa.ph_hi_rg_x1) v(xpa.ph_lo_rg_x0) i(vpa)
.endc
.end
