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
* Code staircase: 40 for 200 ns, then one code every 30 ns up to 63
* ----------------------------------------------------------------------------
vd5     d5_src 0 pwl(0 {vdd} 1n {vdd})
vd4     d4_src 0 pwl(0 0 410n 0 410.1n {vdd})
vd3     d3_src 0 pwl(0 {vdd} 410n {vdd} 410.1n 0 650n 0 650.1n {vdd})
vd2     d2_src 0 pwl(0 0 290n 0 290.1n {vdd} 410n {vdd} 410.1n 0 530n 0 530.1n {vdd} 650n {vdd} 650.1n 0 770n 0 770.1n {vdd})
vd1     d1_src 0 pwl(0 0 230n 0 230.1n {vdd} 290n {vdd} 290.1n 0 350n 0 350.1n {vdd} 410n {vdd} 410.1n 0 470n 0 470.1n {vdd} 530n {vdd} 530.1n 0 590n 0 590.1n {vdd} 650n {vdd} 650.1n 0 710n 0 710.1n {vdd} 770n {vdd} 770.1n 0 830n 0 830.1n {vdd})
vd0     d0_src 0 pwl(0 0 200n 0 200.1n {vdd} 230n {vdd} 230.1n 0 260n 0 260.1n {vdd} 290n {vdd} 290.1n 0 320n 0 320.1n {vdd} 350n {vdd} 350.1n 0 380n 0 380.1n {vdd} 410n {vdd} 410.1n 0 440n 0 440.1n {vdd} 470n {vdd} 470.1n 0 500n 0 500.1n {vdd} 530n {vdd} 530.1n 0 560n 0 560.1n {vdd} 590n {vdd} 590.1n 0 620n 0 620.1n {vdd} 650n {vdd} 650.1n 0 680n 0 680.1n {vdd} 710n {vdd} 710.1n 0 740n 0 740.1n {vdd} 770n {vdd} 770.1n 0 800n 0 800.1n {vdd} 830n {vdd} 830.1n 0 860n 0 860.1n {vdd})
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

.save v(RFOUT) v(VPA) i(vildo) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 890n 0 20p
rusage cputime
wrdata efficiency_on.txt v(RFOUT) v(VPA) i(vildo) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

* Same staircase with RFIN held low, for the LDO's own current at each code
alterparam carrier_on = 0
reset
tran 5p 890n 0 1n
rusage cputime
wrdata efficiency_off.txt v(VPA) i(vildo) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.endc
.end
