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
* Code staircase: 0 for 800 ns, 48 for 240 ns, then one code every 40 ns
* ----------------------------------------------------------------------------
* Code 0 is held 800 ns from EN. The pass gate falls from VDD with at most
* VREF (26 mV) across the input pair, so at ss_cold VPA reaches its level
* only about 650 ns after EN, while VPA itself hardly moves before 300 ns.
vd5     d5_src 0 pwl(0 0 800n 0 800.1n {vdd})
vd4     d4_src 0 pwl(0 0 800n 0 800.1n {vdd})
vd3     d3_src 0 pwl(0 0 1320n 0 1320.1n {vdd})
vd2     d2_src 0 pwl(0 0 1160n 0 1160.1n {vdd} 1320n {vdd} 1320.1n 0 1480n 0 1480.1n {vdd})
vd1     d1_src 0 pwl(0 0 1080n 0 1080.1n {vdd} 1160n {vdd} 1160.1n 0 1240n 0 1240.1n {vdd} 1320n {vdd} 1320.1n 0 1400n 0 1400.1n {vdd} 1480n {vdd} 1480.1n 0 1560n 0 1560.1n {vdd})
vd0     d0_src 0 pwl(0 0 1040n 0 1040.1n {vdd} 1080n {vdd} 1080.1n 0 1120n 0 1120.1n {vdd} 1160n {vdd} 1160.1n 0 1200n 0 1200.1n {vdd} 1240n {vdd} 1240.1n 0 1280n 0 1280.1n {vdd} 1320n {vdd} 1320.1n 0 1360n 0 1360.1n {vdd} 1400n {vdd} 1400.1n 0 1440n 0 1440.1n {vdd} 1480n {vdd} 1480.1n 0 1520n 0 1520.1n {vdd} 1560n {vdd} 1560.1n 0 1600n 0 1600.1n {vdd})
rd5     d5_src   D5 1k
rd4     d4_src   D4 1k
rd3     d3_src   D3 1k
rd2     d2_src   D2 1k
rd1     d1_src   D1 1k
rd0     d0_src   D0 1k

* ----------------------------------------------------------------------------
* DAC, LDO and PA chain into a 50 ohm port, loaded as on the chip
* ----------------------------------------------------------------------------
xdac    D5 D4 D3 D2 D1 D0 VREF VDD 0        dac6
xldo    EN VREF VPA VDD_LDO 0               ldo
xfront  RFIN A_HI A_LO VDD 0                drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD 0         drv_last
xpa     PH_HI PH_LO VPA SW VDD 0            pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 50
.include $ROOT/benches/pa/port_loads.spice

.save v(RFOUT) v(VPA) v(xldo.pg) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1640n 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata tuning.txt v(RFOUT) v(VPA) v(xldo.pg) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
