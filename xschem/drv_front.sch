v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_front.sch     Input buffer and non-overlap generator
============================================================} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=RFIN}
C {opin.sym} -300 60 0 0 {name=p2 lab=A_HI}
C {opin.sym} -300 120 0 0 {name=p3 lab=A_LO}
C {iopin.sym} -300 180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=RFIN}
C {lab_pin.sym} 20 330 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l9 lab=VSS}
T {input inverter, wide pull-up so A_HI falls early} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=RFIN}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l14 lab=RFIN}
C {lab_pin.sym} 380 300 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l16 lab=P1}
C {lab_pin.sym} 420 300 0 1 {name=l17 lab=VSS}
T {pass gate matches the input inverter delay} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=RFIN}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=P1}
C {lab_pin.sym} 420 0 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN2 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l22 lab=A_HI}
C {lab_pin.sym} 780 300 0 0 {name=l23 lab=N1}
C {lab_pin.sym} 820 330 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l25 lab=VSS}
T {strong pull-down, A_HI falls early} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 L=0.15 W=5.6 nf=1 mult=1 ad=1.624 pd=11.78 as=1.624 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=A_HI}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 820 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l29 lab=VDD}
T {weak pull-up, A_HI rises late, balanced against A_LO at sf and fs} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3 L=0.15 W=5.4 nf=1 mult=1 ad=1.566 pd=11.38 as=1.566 ps=11.38 nrd=0.0537 nrs=0.0537 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l30 lab=A_LO}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 1220 330 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l33 lab=VSS}
T {strong pull-down, A_LO falls early into 13 um of gate} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0.1036 nrs=0.1036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=A_LO}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=P1}
C {lab_pin.sym} 1220 -30 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l37 lab=VDD}
T {weak pull-up sets the dead time, sized for 5 ps at 1.98 V} 1240 -60 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l38 lab=A_HI}
C {lab_pin.sym} 1600 30 0 1 {name=l39 lab=VSS}
T {estimated wire load} 1630 -60 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l40 lab=A_LO}
C {lab_pin.sym} 1600 330 0 1 {name=l41 lab=VSS}
T {estimated wire load} 1630 240 0 0 0.2 0.2 {}
