* tuning.spice      Output power at codes 0 and 48 to 63, matched load
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier = 2.44e9
.param period  = {1/carrier}

vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50
ven     en_src   0  pwl(0 0 1n 0 1.1n {vdd})
ren     en_src   EN 1k

* ----------------------------------------------------------------------------
* Code staircase: 0 for 180 ns, 48 for 240 ns, then one code every 40 ns
* ----------------------------------------------------------------------------
vd5     d5_src 0 pwl(0 0 180n 0 180.1n {vdd})
vd4     d4_src 0 pwl(0 0 180n 0 180.1n {vdd})
vd3     d3_src 0 pwl(0 0 700n 0 700.1n {vdd})
vd2     d2_src 0 pwl(0 0 540n 0 540.1n {vdd} 700n {vdd} 700.1n 0 860n 0 860.1n {vdd})
vd1     d1_src 0 pwl(0 0 460n 0 460.1n {vdd} 540n {vdd} 540.1n 0 620n 0 620.1n {vdd} 700n {vdd} 700.1n 0 780n 0 780.1n {vdd} 860n {vdd} 860.1n 0 940n 0 940.1n {vdd})
vd0     d0_src 0 pwl(0 0 420n 0 420.1n {vdd} 460n {vdd} 460.1n 0 500n 0 500.1n {vdd} 540n {vdd} 540.1n 0 580n 0 580.1n {vdd} 620n {vdd} 620.1n 0 660n 0 660.1n {vdd} 700n {vdd} 700.1n 0 740n 0 740.1n {vdd} 780n {vdd} 780.1n 0 820n 0 820.1n {vdd} 860n {vdd} 860.1n 0 900n 0 900.1n {vdd} 940n {vdd} 940.1n 0 980n 0 980.1n {vdd})
rd5     d5_src   D5 1k
rd4     d4_src   D4 1k
rd3     d3_src   D3 1k
rd2     d2_src   D2 1k
rd1     d1_src   D1 1k
rd0     d0_src   D0 1k

* ----------------------------------------------------------------------------
* DAC, LDO and PA chain into a 50 ohm port
* ----------------------------------------------------------------------------
xdac    D5 D4 D3 D2 D1 D0 VREF VDD 0        dac6
xldo    EN VREF VPA VDD_LDO 0               ldo
xfront  RFIN A_HI A_LO VDD 0                drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD 0         drv_last
xpa     PH_HI PH_LO VPA SW VDD 0            pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 50

.save v(RFOUT) v(VPA) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1020n 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata tuning.txt v(RFOUT) v(VPA) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
