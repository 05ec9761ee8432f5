v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {match.sch         Low-pass L-match with DC block
============================================================} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SW}
C {iopin.sym} -300 60 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=SW}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=VSS}
T {shunt C, with the switches and the 25 fF wire about 0.5 pF at SW} 30 -60 0 0 0.2 0.2 {}
C {ind.sym} 400 0 0 0 {name=L1 value=2.5n m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l6 lab=SW}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=LQ}
T {ideal inductor (the kit has none), 71 ohm at SW with the DC-block reactance} 430 -60 0 0 0.2 0.2 {}
C {res.sym} 400 300 0 0 {name=R1 value=3.83 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l8 lab=LQ}
C {lab_pin.sym} 400 330 0 1 {name=l9 lab=NB}
T {inductor loss, Q = 10 at 2.44 GHz} 430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l10 lab=NB}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=RFOUT}
T {DC block, 10 pF} 830 -60 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C3 value=20f m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l12 lab=RFOUT}
C {lab_pin.sym} 1200 30 0 1 {name=l13 lab=VSS}
T {estimated wire load} 1230 -60 0 0 0.2 0.2 {}
