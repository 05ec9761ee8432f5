* det_offset.spice  Detector, replica and comparator offset at DC
* ============================================================================

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* VTARGET ramps through VCM by 0.5 mV a CLK period, slow against the replica
* gate, so each strobe sees settled DC follower outputs.
.param vcm    = 1.3
.param span   = 15m
.param start  = 500n
.param stop   = 30.5u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdet_supply  vdd_det 0 {vdd}
Vcmp_supply  vdd_cmp 0 {vdd}

* ----------------------------------------------------------------------------
* Port at rest, reference pins from 10 kohm sources
* ----------------------------------------------------------------------------
Rantenna    port 0 50
Vvcm        vcm_src 0 {vcm}
Rvcm        vcm_src vcm 10k
Vtarget     vt_src 0 PWL(0 {vcm-span} {start} {vcm-span} {stop} {vcm+span})
Rtarget     vt_src vtarget 10k

* ----------------------------------------------------------------------------
* Enables and search clock, 100 ohm logic drive
* ----------------------------------------------------------------------------
Ven         en_src 0 PULSE(0 {vdd} 20n 200p 200p 100u 200u)
Ren         en_src en 100
Vdet_en     det_en_src 0 PULSE(0 {vdd} 21n 200p 200p 100u 200u)
Rdet_en     det_en_src det_en 100
Rcmp_en     det_en_src cmp_en 100
Vclk        clk_src 0 PULSE(0 {vdd} 0 500p 500p 249.5n 500n)
Rclk        clk_src clk 100

* ----------------------------------------------------------------------------
* Followers and comparator
* ----------------------------------------------------------------------------
* Mismatch is drawn in the order of the instances, as in model_offsets, so
* that a seed gives both benches the same draw.
Xcmp        vdet vrep clk cmp_en out vdd_cmp 0 comparator
Xdet        port vcm en det_en vdet vdd_det 0 envdet
Xrep        vtarget en det_en vrep vdd_det 0 replica

* Logic input as the load
Xload_n     out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xload_p     out_b out vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(clk) v(out) v(vdet) v(vrep) v(vcm) v(vtarget)

.control
set wr_singlescale
set wr_vecnames
* The decision needs steps of 0.2 ns or less, 0.5 ns flips 1 mV decisions.
tran 10p 30.5u 0 100p
wrdata det_offset.txt v(clk) v(out) v(vdet) v(vrep) v(vcm) v(vtarget)
shell bash $ROOT/benches/cpu_time.sh cpu
.endc

.end
