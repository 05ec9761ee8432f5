* ldo_loop.spice    LDO loop gain, carrier stopped and 10 mA
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and static inputs
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vhigh   hi_src   0  {vdd}
vlow    lo_src   0  0
ren     hi_src   en     1k
rrfl    lo_src   rfin_l 50
rrfh    lo_src   rfin_h 50

* ----------------------------------------------------------------------------
* Light load: code 32, carrier stopped, divider and bleeder only
* ----------------------------------------------------------------------------
rl5     hi_src   l5  1k
rl4     lo_src   l4  1k
rl3     lo_src   l3  1k
rl2     lo_src   l2  1k
rl1     lo_src   l1  1k
rl0     lo_src   l0  1k
xdacl   l5 l4 l3 l2 l1 l0 vref_l VDD 0      dac6
xldol   en vref_l vpa_l VDD_LDO 0           ldo
xfrontl rfin_l ahi_l alo_l VDD 0            drv_front
xlastl  ahi_l alo_l phhi_l phlo_l VDD 0     drv_last
xpal    phhi_l phlo_l vpa_l sw_l VDD 0      pa_nn
xmatchl sw_l rfout_l 0                      match
rantl   rfout_l 0 50

* ----------------------------------------------------------------------------
* Heavy load: code 63 into a resistor drawing 10 mA
* ----------------------------------------------------------------------------
.param rheavy = {0.63*vdd/10m}
rh5     hi_src   h5  1k
rh4     hi_src   h4  1k
rh3     hi_src   h3  1k
rh2     hi_src   h2  1k
rh1     hi_src   h1  1k
rh0     hi_src   h0  1k
xdach   h5 h4 h3 h2 h1 h0 vref_h VDD 0      dac6
xldoh   en vref_h vpa_h VDD_LDO 0           ldo
xfronth rfin_h ahi_h alo_h VDD 0            drv_front
xlasth  ahi_h alo_h phhi_h phlo_h VDD 0     drv_last
xpah    phhi_h phlo_h vpa_h sw_h VDD 0      pa_nn
xmatchh sw_h rfout_h 0                      match
ranth   rfout_h 0 50
rheavy  vpa_h 0 {rheavy}

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_swl   sw_l  0 15f
cw_swh   sw_h  0 15f

* ----------------------------------------------------------------------------
* Loop injection
* ----------------------------------------------------------------------------
* The loop is broken at the VPA end of the upper divider resistor. A current R*i
* across a resistor R equals a series voltage of R*i, so the cell needs no probe
* of its own (Middlebrook's double injection). The resistor is a pure R with its
* parasitic capacitance at its ends, and its R at this corner is read from a
* replica that must keep the geometry of XRTOP in ldo.sch.
iserl   vpa_l xldol.fb  dc 0 ac 1
ishl    0 vpa_l         dc 0 ac 0
iserh   vpa_h xldoh.fb  dc 0 ac 1
ishh    0 vpa_h         dc 0 ac 0
vreplica rep_p 0 1
xreplica rep_p 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1

.save v(xldol.fb) v(xldoh.fb) v(vpa_l) v(vpa_h) i(vreplica)

.control
set wr_singlescale
set wr_vecnames
op
let divider = -1 / i(vreplica)
let vpa_light = v(vpa_l)
let vpa_heavy = v(vpa_h)
set divider = "$&divider"
echo "vpa_light_v = $&vpa_light"
echo "vpa_heavy_v = $&vpa_heavy"

* series injection
ac dec 40 1k 1g
let rdiv = $divider + 0 * real(frequency)
let pl_re = real(v(vpa_l))
let pl_im = imag(v(vpa_l))
let ql_re = real(v(xldol.fb))
let ql_im = imag(v(xldol.fb))
let ph_re = real(v(vpa_h))
let ph_im = imag(v(vpa_h))
let qh_re = real(v(xldoh.fb))
let qh_im = imag(v(xldoh.fb))
wrdata ldo_loop_series.txt pl_re pl_im ql_re ql_im ph_re ph_im qh_re qh_im rdiv

* shunt injection
alter iserl acmag = 0
alter iserh acmag = 0
alter ishl acmag = 1
alter ishh acmag = 1
ac dec 40 1k 1g
let pl_re = real(v(vpa_l))
let pl_im = imag(v(vpa_l))
let ql_re = real(v(xldol.fb))
let ql_im = imag(v(xldol.fb))
let ph_re = real(v(vpa_h))
let ph_im = imag(v(vpa_h))
let qh_re = real(v(xldoh.fb))
let qh_im = imag(v(xldoh.fb))
wrdata ldo_loop_shunt.txt pl_re pl_im ql_re ql_im ph_re ph_im qh_re qh_im

shell bash $ROOT/benches/cpu_time.sh cpu
.endc
.end
