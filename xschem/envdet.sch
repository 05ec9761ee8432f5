v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet.sch} 0 -200 0 0 0.5 0.5 {}
T {============================================================} 0 -160 0 0 0.3 0.3 {}
T {Port peak detector, source follower} 0 -130 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 100 0 0 {name=p2 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 300 0 0 {name=p4 lab=DET_EN}
C {opin.sym} -400 400 0 0 {name=p5 lab=VDET}
C {iopin.sym} -400 500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LP}
T {coupling} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=G}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=VCM}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=VSS}
T {short gate time constant, recovers from the start-up charge of M1} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=0.5 W=64 nf=1 mult=1 ad=18.56 pd=128.58 as=18.56 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l6 lab=ND}
C {lab_pin.sym} 780 0 0 0 {name=l7 lab=G}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=H}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=VSS}
T {weak inversion at the peaks, 32 um2 for matching} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=DENB}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=ND}
C {lab_pin.sym} 1220 0 0 1 {name=l13 lab=VDD}
T {drain open after DONE} 1250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l14 lab=H}
C {lab_pin.sym} 1600 30 0 1 {name=l15 lab=VSS}
T {hold} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R4 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l16 lab=H}
C {lab_pin.sym} 2000 30 0 1 {name=l17 lab=VDET}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=VSS}
T {carrier ripple filter} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C5 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l19 lab=VDET}
C {lab_pin.sym} 0 430 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=DENB}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=P}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=VDD}
T {bias on with DET_EN} 450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l25 lab=P}
C {lab_pin.sym} 800 430 0 1 {name=l26 lab=B}
C {lab_pin.sym} 780 400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M5 L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l28 lab=B}
C {lab_pin.sym} 1180 400 0 0 {name=l29 lab=A}
C {lab_pin.sym} 1220 430 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l31 lab=VSS}
T {threshold reference} 1250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l33 lab=B}
C {lab_pin.sym} 1620 430 0 1 {name=l34 lab=A}
C {lab_pin.sym} 1620 400 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R2 W=1 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l36 lab=A}
C {lab_pin.sym} 2000 430 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l38 lab=VSS}
T {threshold over R2} 2050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=H}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=B}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=S}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=VSS}
T {sink, copy of M7 and R2} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R3 W=1 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 1 {name=l43 lab=S}
C {lab_pin.sym} 400 830 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l45 lab=VSS}
T {degeneration sets the sink by R3, not by a mirror} 450 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l46 lab=B}
C {lab_pin.sym} 780 800 0 0 {name=l47 lab=DENB}
C {lab_pin.sym} 820 830 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l49 lab=VSS}
T {bias off, no path} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l50 lab=H}
C {lab_pin.sym} 1180 800 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 1220 830 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l53 lab=VSS}
T {hold reset while EN is low} 1250 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 1620 830 0 1 {name=l56 lab=ENB}
C {lab_pin.sym} 1620 800 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l58 lab=ENB}
C {lab_pin.sym} 1980 800 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 2020 830 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l63 lab=DET_EN}
C {lab_pin.sym} 20 1230 0 1 {name=l64 lab=DENB}
C {lab_pin.sym} 20 1200 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l66 lab=DENB}
C {lab_pin.sym} 380 1200 0 0 {name=l67 lab=DET_EN}
C {lab_pin.sym} 420 1230 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R6 W=2.85 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l70 lab=LP}
C {lab_pin.sym} 800 1230 0 1 {name=l71 lab=G}
C {lab_pin.sym} 780 1200 0 0 {name=l72 lab=VSS}
T {low-pass into the gate, reads the port harmonics 3.5 times less} 850 1240 0 0 0.2 0.2 {}
