v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_nn.sch         N-over-N class-D switches
============================================================} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=PH_HI}
C {ipin.sym} -300 60 0 0 {name=p2 lab=PH_LO}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VPA}
C {iopin.sym} -300 180 0 0 {name=p4 lab=SW}
C {iopin.sym} -300 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MH L=0.15 W=5 nf=1 mult=52 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VPA}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=PH_HI}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=SW}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=SW}
T {high switch in deep n-well, p-well on SW; width set at ss_cold, VPA = 0.9 to 1.0 V; 5 um fingers for a low gate resistance} 40 -60 0 0 0.2 0.2 {}
T {VDD biases the deep n-well. Its junctions with the p-well and the substrate carry no device here,
because Magic extracts them only as capacitance from SW and VSS to VDD.} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=ML L=0.15 W=2 nf=1 mult=40 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=SW}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=PH_LO}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=VSS}
T {low switch, full gate drive, so narrower; 2 um fingers for a low gate resistance} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CD model=cap_mim_m3_1 W=24 L=24 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=VPA}
C {lab_pin.sym} 800 30 0 1 {name=l16 lab=VSS}
T {VPA decoupling at the switches, 4.7 pF, so the carrier current returns within the cell} 830 -60 0 0 0.2 0.2 {}
