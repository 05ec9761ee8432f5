* det_target.spice  Detector law on the PA port waveform, matched load
* ============================================================================
.include $ROOT/benches/detect/detector_levels.spice

* ----------------------------------------------------------------------------
* Forced codes 9 to 12, 300 ns each after a 400 ns start
* ----------------------------------------------------------------------------
.param carrier = 2.44e9
.param t1 = 400n
.param t2 = 700n
.param t3 = 1000n
.param probe_low  = 30m
.param probe_high = 45m

vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vlow    low_src  0  0
vhigh   high_src 0  {vdd}
v2      d2_src   0  pwl(0 0 {t3} 0 {t3+1n} {vdd})
v1      d1_src   0  pwl(0 0 {t1} 0 {t1+1n} {vdd} {t3} {vdd} {t3+1n} 0)
v0      d0_src   0  pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t2} 0 {t2+1n} {vdd} {t3} {vdd} {t3+1n} 0)
r5      low_src  d5  1k
r4      low_src  d4  1k
r3      high_src d3  1k
r2      d2_src   d2  1k
r1      d1_src   d1  1k
r0      d0_src   d0  1k

* EN and the detector enable as the logic drives them
ven     en_src   0  pwl(0 0 4.5n 0 5.5n {vdd})
ren     en_src   EN  50
rdet    en_src   DET_EN 50

* ----------------------------------------------------------------------------
* Carrier path into a matched port
* ----------------------------------------------------------------------------
brf     rf_src   0  v = vdd * (0.5 + 0.5 * tanh(5 * sin(2 * pi * carrier * time)))
rrf     rf_src   RFIN 50
xfront  RFIN a_hi a_lo VDD 0                  drv_front
xlast   a_hi a_lo ph_hi ph_lo VDD 0           drv_last
xpa     ph_hi ph_lo VPA sw VDD 0              pa_nn
xmatch  sw RFOUT 0                            match
rport   RFOUT 0 50
xdac    d5 d4 d3 d2 d1 d0 vref VDD 0          dac6
xldo    EN vref VPA VDD_LDO 0                 ldo
cw_sw     sw     0 15f
cw_rfout  RFOUT  0 15f

* ----------------------------------------------------------------------------
* Detector and two replicas that probe the replica law
* ----------------------------------------------------------------------------
vvcm    vcm_src  0  {vcm_v}
rvcm    vcm_src  VCM 10k
vta     ta_src   0  {vcm_v + probe_low}
rta     ta_src   TA 10k
vtb     tb_src   0  {vcm_v + probe_high}
rtb     tb_src   TB 10k
xdet    RFOUT VCM EN DET_EN VDET VDD 0        envdet
xrepa   TA EN DET_EN VREPA VDD 0              replica
xrepb   TB EN DET_EN VREPB VDD 0              replica

.save v(RFOUT) v(VDET) v(VREPA) v(VREPB) v(VCM) v(TA) v(TB)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 5p 1.3u 0 20p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata det_target.txt v(RFOUT) v(VDET) v(VREPA) v(VREPB) v(VCM) v(TA) v(TB)
.endc
.end
