* noise.spice       Detector pair and comparator noise estimate
* ============================================================================

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param vcm      = 1.3
.param vtarget  = 1.33137
.param step     = 1.15m
.param fcarrier = 2.44e9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdet_supply  vdd_det 0 {vdd}
Vcmp_supply  vdd_cmp 0 {vdd}

* ----------------------------------------------------------------------------
* Port, 50 ohm source into the 50 ohm antenna load
* ----------------------------------------------------------------------------
* The carrier is zero at time zero, so the noise runs see the carrier off. The
* follower is in weak inversion, where gm and shot noise follow the mean
* current, and the sink sets the same mean current with or without the
* carrier. The transient then steps the amplitude across the trip (about
* 108 mV) for the detector's slope.
Vamplitude  amplitude 0 PWL(0 0.100 600n 0.100 601n 0.117)
Bemf        emf 0 V = 2*v(amplitude)*sin(6.283185307*{fcarrier}*time)
Rsource     emf port 50
Rantenna    port 0 50

* ----------------------------------------------------------------------------
* Reference pins, 10 kohm sources
* ----------------------------------------------------------------------------
* The source resistors make no noise, because VCM and VTARGET are driven and
* filtered by the host. VTARGET_HI sits 1.15 mV higher, about 1 mV after the
* follower gain.
Vvcm        vcm_src 0 DC {vcm} AC 1
Rvcm        vcm_src vcm 10k noisy=0
Vtarget     vt_src 0 DC {vtarget} AC 1
Rtarget     vt_src vt 10k noisy=0
Vtarget_hi  vth_src 0 {vtarget+step}
Rtarget_hi  vth_src vt_hi 10k noisy=0

* ----------------------------------------------------------------------------
* Enables and search clock, 100 ohm logic drive
* ----------------------------------------------------------------------------
* CLK falls at 250 ns and 750 ns, the two strobes of the timed comparator.
Ven         en_src 0 {vdd}
Ren         en_src en 100
Rdet_en     en_src det_en 100
Rcmp_en     en_src cmp_en 100
Rcmp_off    0 cmp_off 100
Vclk        clk_src 0 PULSE({vdd} 0 250n 500p 500p 250n 500n)
Rclk        clk_src clk 100

* ----------------------------------------------------------------------------
* Detector pair, loaded by a comparator in reset
* ----------------------------------------------------------------------------
Xdet        port vcm en det_en vdet vdd_det 0 envdet
Xrep        vt en det_en vrep vdd_det 0 replica
Xcmp        vdet vrep clk cmp_off out vdd_cmp 0 comparator

* ----------------------------------------------------------------------------
* Timed comparator, 1 mV between two replicas
* ----------------------------------------------------------------------------
Xrep_lo     vt en det_en vin_lo vdd_det 0 replica
Xrep_hi     vt_hi en det_en vin_hi vdd_det 0 replica
Xcmp_t      vin_hi vin_lo clk cmp_en out_t vdd_cmp 0 comparator
Xload_n     out_b out_t 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xload_p     out_b out_t vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Comparator input pair and tail at the start of evaluation
* ----------------------------------------------------------------------------
* Copies of the comparator's M7, M8 and M9, checked against its netlist by the
* post script. The regenerating latch has no operating point, so it is left
* out. The tail gate sits at VDD as E does in evaluation, and the drains are
* held at VDD, their precharge level, through 0 V sources. The differential
* drain current is read as 1 V per mA. The control block sets the input common
* mode to the replica's level at the trip.
Vpair_cm    pair_cm 0 1
Vpair_in    pair_p pair_cm DC 0 AC 1
Xpair_tail  pair_t vdd_cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+           nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xpair_p     pair_x1 pair_p pair_t 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+           nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
Xpair_n     pair_x2 pair_cm pair_t 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+           nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
Vpair_x1    vdd_cmp pair_x1 0
Vpair_x2    vdd_cmp pair_x2 0
Hpair_x1    pair_mid 0 Vpair_x1 1k
Hpair_x2    pair_out pair_mid Vpair_x2 -1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pair common mode
op
let level = v(vrep)
alter vpair_cm dc = level
op

* Noise densities and the replica's band
noise v(vdet,vrep) vvcm dec 20 1k 10g
setplot previous
wrdata noise_det.txt onoise_spectrum
noise v(pair_out) vpair_in dec 20 1k 10g
setplot previous
wrdata noise_cmp.txt inoise_spectrum
ac dec 20 1k 10g
wrdata noise_ac.txt vm(vrep) vm(vt)

* Detector slope and comparator decision
save v(clk) v(vdet) v(vrep) v(vin_hi) v(vin_lo) v(port) v(xcmp_t.e) v(xcmp_t.sn) v(xcmp_t.sp)
tran 10p 1100n 0 20p
wrdata noise_tran.txt v(clk) v(vdet) v(vrep) v(vin_hi) v(vin_lo) v(port) v(xcmp_t.e) v(xcmp_t.sn) v(xcmp_t.sp)
shell bash $ROOT/benches/cpu_time.sh cpu
.endc

.end
