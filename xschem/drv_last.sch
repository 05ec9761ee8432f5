v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_last.sch      Tapered buffers for both PA gates
============================================================} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A_HI}
C {ipin.sym} -300 60 0 0 {name=p2 lab=A_LO}
C {opin.sym} -300 120 0 0 {name=p3 lab=PH_HI}
C {opin.sym} -300 180 0 0 {name=p4 lab=PH_LO}
C {iopin.sym} -300 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=B_HI}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=A_HI}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=VSS}
T {first stage, fanout 4 to 6} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=14 nf=1 mult=1 ad=4.06 pd=28.58 as=4.06 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=B_HI}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=A_HI}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=12 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=PH_HI}
C {lab_pin.sym} 380 300 0 0 {name=l16 lab=B_HI}
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=VSS}
T {last stage, about 0.35 pF of high-switch gate, strong pull-down ends the high phase early} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=18 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=PH_HI}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=B_HI}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=VDD}
T {wide pull-up, PH_HI must pass VPA + Vt early at ss_cold} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN3 L=0.15 W=4.3 nf=1 mult=1 ad=1.247 pd=9.18 as=1.247 ps=9.18 nrd=0.0674 nrs=0.0674 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=B_LO}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=A_LO}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l26 lab=VSS}
T {first stage, fanout about 4} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=B_LO}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=A_LO}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN4 L=0.15 W=3.5 nf=1 mult=6 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=PH_LO}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=B_LO}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=VSS}
T {last stage into about 0.1 pF of low-switch gate, pull-up sized so PH_LO reaches VDD at ss_cold} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=3.5 nf=1 mult=12 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=PH_LO}
C {lab_pin.sym} 1180 0 0 0 {name=l36 lab=B_LO}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l38 lab=VDD}
