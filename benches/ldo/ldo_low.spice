* ldo_low.spice     LDO loop and input pair at the lowest search code
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and static inputs
* ----------------------------------------------------------------------------
vdd     VDD      0  {vdd}
vddldo  VDD_LDO  0  {vdd}
vhigh   hi_src   0  {vdd}
vlow    lo_src   0  0
ren     hi_src   en     1k
rrf     lo_src   rfin   50

* ----------------------------------------------------------------------------
* Code 2, carrier stopped, divider and bleeder only
* ----------------------------------------------------------------------------
* Code 2 is the lowest final code of the row-1 searches (model_loads, ff_hot).
r5      lo_src   b5  1k
r4      lo_src   b4  1k
r3      lo_src   b3  1k
r2      lo_src   b2  1k
r1      hi_src   b1  1k
r0      lo_src   b0  1k
xdac    b5 b4 b3 b2 b1 b0 vref VDD 0        dac6
xldo    en vref vpa VDD_LDO 0               ldo
xfront  rfin ahi alo VDD 0                  drv_front
xlast   ahi alo phhi phlo VDD 0             drv_last
xpa     phhi phlo vpa sw VDD 0              pa_nn
xmatch  sw rfout 0                          match
rant    rfout 0 50

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_sw   sw  0 15f

* ----------------------------------------------------------------------------
* Input pair replicas
* ----------------------------------------------------------------------------
* Copies of XMINR and XMINF driven from the pair's own terminals, so that their
* saturation voltage can be read on the extracted cell as well.
edr     rep_da   0 xldo.da   0 1
edf     rep_db   0 xldo.db   0 1
egr     rep_ref  0 vref      0 1
egf     rep_fb   0 xldo.fb   0 1
est     rep_tail 0 xldo.tail 0 1
xrepr   rep_da rep_ref rep_tail VDD_LDO sky130_fd_pr__pfet_01v8_lvt L=1 W=28.0 nf=6
+ ad=4.06 as=5.4133 pd=29.74 ps=39.6533 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0
xrepf   rep_db rep_fb rep_tail VDD_LDO sky130_fd_pr__pfet_01v8_lvt L=1 W=28.0 nf=6
+ ad=4.06 as=5.4133 pd=29.74 ps=39.6533 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Loop injection, as in ldo_loop.spice
* ----------------------------------------------------------------------------
iser    vpa xldo.fb  dc 0 ac 1
ish     0 vpa        dc 0 ac 0
vreplica rep_p 0 1
xreplica rep_p 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1

.save v(xldo.fb) v(vpa) v(vref) i(vreplica)

.control
set wr_singlescale
set wr_vecnames
op
let divider = -1 / i(vreplica)
set divider = "$&divider"
let vpa_v = v(vpa)
let vref_v = v(vref)
let margin_r = abs(@m.xrepr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrepr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_f = abs(@m.xrepf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrepf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_mv = 1000 * min(margin_r, margin_f)
echo "vpa_v = $&vpa_v"
echo "vref_v = $&vref_v"
echo "pair_margin_mv = $&pair_margin_mv"

* series injection
ac dec 40 1k 1g
let rdiv = $divider + 0 * real(frequency)
let pl_re = real(v(vpa))
let pl_im = imag(v(vpa))
let ql_re = real(v(xldo.fb))
let ql_im = imag(v(xldo.fb))
wrdata ldo_low_series.txt pl_re pl_im ql_re ql_im rdiv

* shunt injection
alter iser acmag = 0
alter ish acmag = 1
ac dec 40 1k 1g
let pl_re = real(v(vpa))
let pl_im = imag(v(vpa))
let ql_re = real(v(xldo.fb))
let ql_im = imag(v(xldo.fb))
wrdata ldo_low_shunt.txt pl_re pl_im ql_re ql_im

shell bash $ROOT/benches/cpu_time.sh cpu
.endc
.end
