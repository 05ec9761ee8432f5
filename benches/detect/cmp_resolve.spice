* cmp_resolve.spice  Comparator decision time at 1 mV
* ============================================================================

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Both followers sit at the trip level of a 100 mV port, VCM plus the target,
* and the replica gate steps by 1.15 mV, about 1 mV after the follower gain.
.param vcm    = 1.3
.param target = 0.036
.param step   = 1.15m
.param level  = {vcm+target}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdet_supply  vdd_det 0 {vdd}
Vcmp_supply  vdd_cmp 0 {vdd}

* ----------------------------------------------------------------------------
* Port held at rest by the antenna load
* ----------------------------------------------------------------------------
Rantenna    port 0 50

* ----------------------------------------------------------------------------
* Reference pins, 10 kohm sources
* ----------------------------------------------------------------------------
* The replica gate sits low for two periods, then changes sign on every rising
* CLK edge, and the comparator is disabled for the last period.
Vvcm        vcm_src 0 {level}
Rvcm        vcm_src vcm 10k
Vtarget     vt_src 0 PWL(0 {level-step}
+           1000n {level-step} 1001n {level+step} 1500n {level+step} 1501n {level-step}
+           2000n {level-step} 2001n {level+step} 2500n {level+step} 2501n {level-step}
+           3000n {level-step} 3001n {level+step} 3500n {level+step} 3501n {level-step}
+           4000n {level-step} 4001n {level+step} 4500n {level+step} 4501n {level-step})
Rtarget     vt_src vtarget 10k

* ----------------------------------------------------------------------------
* Enables and search clock, 100 ohm logic drive
* ----------------------------------------------------------------------------
Ven         en_src 0 PULSE(0 {vdd} 20n 200p 200p 10u 20u)
Ren         en_src en 100
Vdet_en     det_en_src 0 PULSE(0 {vdd} 21n 200p 200p 10u 20u)
Rdet_en     det_en_src det_en 100
Vcmp_en     cmp_en_src 0 PULSE(0 {vdd} 21n 200p 200p 4979n 20u)
Rcmp_en     cmp_en_src cmp_en 100
Vclk        clk_src 0 PULSE(0 {vdd} 0 500p 500p 249.5n 500n)
Rclk        clk_src clk 100

* ----------------------------------------------------------------------------
* Followers and comparator
* ----------------------------------------------------------------------------
Xdet        port vcm en det_en vdet vdd_det 0 envdet
Xrep        vtarget en det_en vrep vdd_det 0 replica
Xcmp        vdet vrep clk cmp_en out vdd_cmp 0 comparator

* Logic input as the load
Xload_n     out_b out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xload_p     out_b out vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(clk) v(out) v(vdet) v(vrep) v(cmp_en) i(Vcmp_supply)

.control
set wr_singlescale
set wr_vecnames
* The decision needs steps of 0.2 ns or less, 0.5 ns flips 1 mV decisions.
tran 10p 5500n 0 50p
wrdata cmp_resolve.txt v(clk) v(out) v(vdet) v(vrep) v(cmp_en) i(Vcmp_supply)
shell bash $ROOT/benches/cpu_time.sh cpu
.endc

.end
