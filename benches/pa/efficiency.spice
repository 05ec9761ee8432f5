* efficiency.spice  Drain efficiency around 0 dBm, matched load
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier    = 2.44e9
.param period     = {1/carrier}
.param carrier_on = 1

vdd     VDD      0  {vdd}
vddldo  ldo_src  0  {vdd}
vildo   ldo_src  VDD_LDO 0
vrf     rf_src   0  pulse(0 {vdd*carrier_on} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50
ven     en_src   0  pwl(0 0 1n 0 1.1n {vdd})
ren     en_src   EN 1k

* ----------------------------------------------------------------------------
* Code staircase: 28 for 150 ns, then one code every 22 ns up to 63
* ----------------------------------------------------------------------------
vd5     d5_src 0 pwl(0 0 216n 0 216.1n {vdd})
vd4     d4_src 0 pwl(0 {vdd} 216n {vdd} 216.1n 0 568n 0 568.1n {vdd})
vd3     d3_src 0 pwl(0 {vdd} 216n {vdd} 216.1n 0 392n 0 392.1n {vdd} 568n {vdd} 568.1n 0 744n 0 744.1n {vdd})
vd2     d2_src 0 pwl(0 {vdd} 216n {vdd} 216.1n 0 304n 0 304.1n {vdd} 392n {vdd} 392.1n 0 480n 0 480.1n {vdd} 568n {vdd} 568.1n 0 656n 0 656.1n {vdd} 744n {vdd} 744.1n 0 832n 0 832.1n {vdd})
vd1     d1_src 0 pwl(0 0 172n 0 172.1n {vdd} 216n {vdd} 216.1n 0 260n 0 260.1n {vdd} 304n {vdd} 304.1n 0 348n 0 348.1n {vdd} 392n {vdd} 392.1n 0 436n 0 436.1n {vdd} 480n {vdd} 480.1n 0 524n 0 524.1n {vdd} 568n {vdd} 568.1n 0 612n 0 612.1n {vdd} 656n {vdd} 656.1n 0 700n 0 700.1n {vdd} 744n {vdd} 744.1n 0 788n 0 788.1n {vdd} 832n {vdd} 832.1n 0 876n 0 876.1n {vdd})
vd0     d0_src 0 pwl(0 0 150n 0 150.1n {vdd} 172n {vdd} 172.1n 0 194n 0 194.1n {vdd} 216n {vdd} 216.1n 0 238n 0 238.1n {vdd} 260n {vdd} 260.1n 0 282n 0 282.1n {vdd} 304n {vdd} 304.1n 0 326n 0 326.1n {vdd} 348n {vdd} 348.1n 0 370n 0 370.1n {vdd} 392n {vdd} 392.1n 0 414n 0 414.1n {vdd} 436n {vdd} 436.1n 0 458n 0 458.1n {vdd} 480n {vdd} 480.1n 0 502n 0 502.1n {vdd} 524n {vdd} 524.1n 0 546n 0 546.1n {vdd} 568n {vdd} 568.1n 0 590n 0 590.1n {vdd} 612n {vdd} 612.1n 0 634n 0 634.1n {vdd} 656n {vdd} 656.1n 0 678n 0 678.1n {vdd} 700n {vdd} 700.1n 0 722n 0 722.1n {vdd} 744n {vdd} 744.1n 0 766n 0 766.1n {vdd} 788n {vdd} 788.1n 0 810n 0 810.1n {vdd} 832n {vdd} 832.1n 0 854n 0 854.1n {vdd} 876n {vdd} 876.1n 0 898n 0 898.1n {vdd})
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

.save v(RFOUT) v(VPA) i(vildo) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 920n 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata efficiency_on.txt v(RFOUT) v(VPA) i(vildo) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

* Same staircase with RFIN held low, for the LDO's own current at each code
alterparam carrier_on = 0
reset
tran 5p 920n 0 1n
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata efficiency_off.txt v(VPA) i(vildo) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
