* drv_overlap.spice Both switches above threshold at once
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and carrier
* ----------------------------------------------------------------------------
.param carrier   = 2.44e9
.param period    = {1/carrier}
.param vpa_level = 0.21

vdd     VDD      0  {vdd}
vrf     rf_src   0  pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rrf     rf_src   RFIN 50

* PA supply from the bench, through the LDO's decoupling
vpa     pa_src   0  {vpa_level}
rpa     pa_src   VPA 1
cpa     VPA      0  33p

* ----------------------------------------------------------------------------
* Driver, switches, match and port
* ----------------------------------------------------------------------------
* Zero-volt sources carry each switch's current at the PA's pins
vhs     VPA      VPA_PA 0
vls     VSS_PA   0      0

xfront  RFIN A_HI A_LO VDD 0                drv_front
xlast   A_HI A_LO PH_HI PH_LO VDD 0         drv_last
xpa     PH_HI PH_LO VPA_PA SW VDD VSS_PA    pa_nn
xmatch  SW RFOUT 0                          match
rport   RFOUT 0 50

* ----------------------------------------------------------------------------
* Thresholds at this corner
* ----------------------------------------------------------------------------
* One finger of each switch, diode-connected with source on body, at
* 100 nA x W/L. Its gate voltage is that switch's threshold.
ivth_hi VDD      VTH_HI {100n * 10 / 0.15}
xvth_hi VTH_HI VTH_HI 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
ivth_lo VDD      VTH_LO {100n * 8 / 0.15}
xvth_lo VTH_LO VTH_LO 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1

.save v(PH_HI) v(PH_LO) v(SW) v(VPA_PA) v(VTH_HI) v(VTH_LO) i(vhs) i(vls)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 5p
shell bash $ROOT/benches/cpu_time.sh cpu
wrdata drv_overlap.txt v(PH_HI) v(PH_LO) v(SW) v(VPA_PA) v(VTH_HI) v(VTH_LO) i(vhs) i(vls)
.endc
.end
