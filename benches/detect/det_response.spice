* det_response.spice  Detector and replica response to the port sine
* ============================================================================

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param vcm       = 1.3
.param target_a  = 0.03
.param target_b  = 0.045
.param hold_init = 1.18
.param fcarrier  = 2.44e9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdet_supply  vdd_det 0 {vdd}
Vcmp_supply  vdd_cmp 0 {vdd}

* ----------------------------------------------------------------------------
* Port, 50 ohm source into the 50 ohm antenna load
* ----------------------------------------------------------------------------
* The EMF is twice the port amplitude because the antenna load halves it.
* The amplitude falls 50 ns after a strobe, once the comparator kickback has
* recovered, so the droop is timed from the settled 140 mV level.
Vamplitude  amplitude 0 PWL(0 0.10 760n 0.10 761n 0.14 1300n 0.14 1301n 0.07)
Bemf        emf 0 V = 2*v(amplitude)*sin(6.283185307*{fcarrier}*time)
Rsource     emf port 50
Rantenna    port 0 50

* ----------------------------------------------------------------------------
* Reference pins, 10 kohm sources
* ----------------------------------------------------------------------------
Vvcm        vcm_src 0 {vcm}
Rvcm        vcm_src vcm 10k
Vtarget_a   vta_src 0 {vcm+target_a}
Rtarget_a   vta_src vtarget_a 10k
Vtarget_b   vtb_src 0 {vcm+target_b}
Rtarget_b   vtb_src vtarget_b 10k
Vtarget_0   vt0_src 0 {vcm}
Rtarget_0   vt0_src vtarget_0 10k

* ----------------------------------------------------------------------------
* Enables and search clock, 100 ohm logic drive
* ----------------------------------------------------------------------------
* EN rises 1 ns before DET_EN, with the hold nodes starting 0.42 V above their
* settled level at tt (hold_init), as a packet leaves them.
Ven         en_src 0 PULSE(0 {vdd} 20n 200p 200p 10u 20u)
Ren         en_src en 100
Vdet_en     det_en_src 0 PULSE(0 {vdd} 21n 200p 200p 1779n 20u)
Rdet_en     det_en_src det_en 100
Vclk        clk_src 0 PULSE(0 {vdd} 0 500p 500p 249.5n 500n)
Rclk        clk_src clk 100

* ----------------------------------------------------------------------------
* Detector, replicas and their comparators
* ----------------------------------------------------------------------------
Xdet        port vcm en det_en vdet vdd_det 0 envdet
Xrep_a      vtarget_a en det_en vrep_a vdd_det 0 replica
Xrep_b      vtarget_b en det_en vrep_b vdd_det 0 replica
Xrep_0      vtarget_0 en det_en vrep_0 vdd_det 0 replica
Xcmp_a      vdet vrep_a clk det_en out_a vdd_cmp 0 comparator
Xcmp_b      vrep_b vrep_0 clk det_en out_b vdd_cmp 0 comparator

.ic v(vdet)={hold_init} v(vrep_a)={hold_init} v(vrep_b)={hold_init} v(vrep_0)={hold_init}

.save v(vcm_src) v(vtarget_a) v(vtarget_b) v(port) v(vdet) v(vrep_a) v(vrep_b) v(vrep_0) v(clk) v(det_en) i(Vdet_supply)

.control
set wr_singlescale
set wr_vecnames
tran 20p 2000n 0 20p
wrdata det_response.txt v(vcm_src) v(vtarget_a) v(vtarget_b) v(port) v(vdet) v(vrep_a) v(vrep_b) v(vrep_0) v(clk) v(det_en) i(Vdet_supply)
shell bash $ROOT/benches/cpu_time.sh cpu
.endc

.end
