v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch} 0 -200 0 0 0.5 0.5 {}
T {============================================================} 0 -160 0 0 0.3 0.3 {}
T {StrongARM comparator with SR latch} 0 -130 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 100 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 200 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 300 0 0 {name=p4 lab=CMP_EN}
C {opin.sym} -400 400 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CMP_EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CMP_EN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {evaluate while CLK is low} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=E}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=E}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=E}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=T}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=E}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {tail} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 L=2 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 lab=X1}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=T}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=VSS}
T {24 um2, 1 mV sigma a pair, kickback twice the 12 um2 pair} 450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9 L=2 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=X2}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=T}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=VSS}
T {24 um2, separate instance} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M10 L=0.3 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=SP}
C {lab_pin.sym} 1220 430 0 1 {name=l39 lab=X1}
T {latch 1.2 um2, a third of the 2/0.15 sigma} 1250 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M11 L=0.3 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=SN}
C {lab_pin.sym} 1620 430 0 1 {name=l43 lab=X2}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M12 L=0.3 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l45 lab=SN}
T {1.2 um2 like the latch nfets} 2050 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=SP}
C {lab_pin.sym} 2020 370 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2020 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M13 L=0.3 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l49 lab=SP}
C {lab_pin.sym} 2380 400 0 0 {name=l50 lab=SN}
C {lab_pin.sym} 2420 370 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2420 400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M14 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l53 lab=SN}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=E}
C {lab_pin.sym} 20 770 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=VDD}
T {reset to VDD, 0.6 um2 each, as they still conduct while the tail starts} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M15 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l57 lab=SP}
C {lab_pin.sym} 380 800 0 0 {name=l58 lab=E}
C {lab_pin.sym} 420 770 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 420 800 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M16 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l61 lab=X1}
C {lab_pin.sym} 780 800 0 0 {name=l62 lab=E}
C {lab_pin.sym} 820 770 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M17 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l65 lab=X2}
C {lab_pin.sym} 1180 800 0 0 {name=l66 lab=E}
C {lab_pin.sym} 1220 770 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=SNB}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=SN}
C {lab_pin.sym} 20 1170 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l72 lab=VDD}
T {equal loads on SN and SP in any latch state} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l73 lab=SNB}
C {lab_pin.sym} 380 1200 0 0 {name=l74 lab=SN}
C {lab_pin.sym} 420 1230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l77 lab=SPB}
C {lab_pin.sym} 780 1200 0 0 {name=l78 lab=SP}
C {lab_pin.sym} 820 1170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 820 1200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l81 lab=SPB}
C {lab_pin.sym} 1180 1200 0 0 {name=l82 lab=SP}
C {lab_pin.sym} 1220 1230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l85 lab=N2}
C {lab_pin.sym} 1580 1200 0 0 {name=l86 lab=SPB}
C {lab_pin.sym} 1620 1170 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1620 1200 0 1 {name=l88 lab=VDD}
T {NOR latch holds through reset} 1650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1980 1200 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2020 1170 0 1 {name=l91 lab=N2}
C {lab_pin.sym} 2020 1200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 2380 1200 0 0 {name=l94 lab=SPB}
C {lab_pin.sym} 2420 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 2780 1200 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 2820 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l101 lab=N3}
C {lab_pin.sym} -20 2000 0 0 {name=l102 lab=SNB}
C {lab_pin.sym} 20 1970 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 380 2000 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 420 1970 0 1 {name=l107 lab=N3}
C {lab_pin.sym} 420 2000 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 780 2000 0 0 {name=l110 lab=SNB}
C {lab_pin.sym} 820 2030 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l113 lab=QB}
C {lab_pin.sym} 1180 2000 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1220 2030 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l117 lab=OB}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=Q}
C {lab_pin.sym} 20 1570 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l120 lab=VDD}
T {output buffer} 50 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l121 lab=OB}
C {lab_pin.sym} 380 1600 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 420 1630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 420 1600 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l125 lab=OUT}
C {lab_pin.sym} 780 1600 0 0 {name=l126 lab=OB}
C {lab_pin.sym} 820 1570 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 820 1600 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l129 lab=OUT}
C {lab_pin.sym} 1180 1600 0 0 {name=l130 lab=OB}
C {lab_pin.sym} 1220 1630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l132 lab=VSS}
