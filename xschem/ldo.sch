v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo.sch           LDO for the PA supply, VPA = 2 VREF
============================================================} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREF}
C {opin.sym} -400 80 0 0 {name=p3 lab=VPA}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD_LDO}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MBIAS L=1 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD_LDO}
T {reference diode, lvt for headroom at 1.62 V} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RREF W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 400 30 0 1 {name=l6 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {sets about 10 uA at tt from VDD_LDO less one Vsg} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {EN low stops the reference current} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=VDD_LDO}
T {EN low lifts PBIAS so every mirror turns off} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MNBP L=1 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 1620 0 0 1 {name=l19 sig_type=std_logic lab=VDD_LDO}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNBD L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MTAIL L=1 W=40.0 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 2420 0 0 1 {name=l27 sig_type=std_logic lab=VDD_LDO}
T {four times the reference, input pair gm sets the crossover} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MINR L=1 W=28.0 nf=6 mult=1 ad=4.06 pd=29.74 as=5.4133 ps=39.6533 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2820 0 0 1 {name=l31 sig_type=std_logic lab=VDD_LDO}
T {lvt pair, body on VDD_LDO raises |Vt| so the pair stays saturated with its gates at 35 mV} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MINF L=1 W=28.0 nf=6 mult=1 ad=4.06 pd=29.74 as=5.4133 ps=39.6533 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 270 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l35 sig_type=std_logic lab=VDD_LDO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MLDA L=2.0 W=70.0 nf=14 mult=1 ad=10.15 pd=74.06 as=11.6 ps=84.64 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l36 sig_type=std_logic lab=DA}
C {lab_pin.sym} 420 270 0 1 {name=l37 sig_type=std_logic lab=DA}
C {lab_pin.sym} 420 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {W = 70 lvt diodes hold the pair drains 50 mV inside saturation at code 2 and ff_hot} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MLDB L=2.0 W=70.0 nf=14 mult=1 ad=10.15 pd=74.06 as=11.6 ps=84.64 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=DB}
C {lab_pin.sym} 820 270 0 1 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 820 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MSNK L=2.0 W=70.0 nf=14 mult=1 ad=10.15 pd=74.06 as=11.6 ps=84.64 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {L = 2 to hold the systematic offset below 3 mV} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MSRN L=2.0 W=70.0 nf=14 mult=1 ad=10.15 pd=74.06 as=11.6 ps=84.64 nrd=0.0041 nrs=0.0041 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l48 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1620 270 0 1 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 330 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MSRD L=2.0 W=35.0 nf=7 mult=1 ad=5.8 pd=42.32 as=5.8 ps=42.32 nrd=0.0083 nrs=0.0083 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 330 0 1 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 270 0 1 {name=l54 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 2020 300 0 1 {name=l55 sig_type=std_logic lab=VDD_LDO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MSRC L=2.0 W=35.0 nf=7 mult=1 ad=5.8 pd=42.32 as=5.8 ps=42.32 nrd=0.0083 nrs=0.0083 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l56 sig_type=std_logic lab=X}
C {lab_pin.sym} 2420 330 0 1 {name=l57 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2420 270 0 1 {name=l58 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 2420 300 0 1 {name=l59 sig_type=std_logic lab=VDD_LDO}
T {wide so PG can rise to within 0.25 V of VDD_LDO} 2460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPASS L=0.18 W=100 nf=20 mult=5 ad=14.5 pd=105.8 as=15.95 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l60 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2820 330 0 1 {name=l61 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 2820 270 0 1 {name=l62 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 2820 300 0 1 {name=l63 sig_type=std_logic lab=VDD_LDO}
T {L = 0.18 avoids the DIBL of the 0.15 um bin at light load and ff_hot; 10 mA at 0.6 V drop at ss_cold} 2860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 570 0 1 {name=l66 sig_type=std_logic lab=VDD_LDO}
C {lab_pin.sym} 20 600 0 1 {name=l67 sig_type=std_logic lab=VDD_LDO}
T {EN low pulls the pass gate to VDD_LDO} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RZ W=0.35 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l68 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 630 0 1 {name=l69 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {nulling resistor puts a left-half-plane zero near the crossover at light load} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l71 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 800 630 0 1 {name=l72 sig_type=std_logic lab=VPA}
T {Miller capacitor across the pass device, about 3.0 pF, sets the crossover with the pair gm} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RTOP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l73 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1200 630 0 1 {name=l74 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1180 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {2:1 divider of identical resistors, about 6 uA at mid-scale} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RBOT W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l76 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1600 630 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MBLEED L=1 W=15.0 nf=3 mult=1 ad=2.9 pd=21.16 as=2.9 ps=21.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l79 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2020 570 0 1 {name=l80 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 2020 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {fifteen times the reference, 150 uA at mid-scale but in triode at codes 0 to 4 (52 to 141 uA)} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=COUT model=cap_mim_m3_1 W=30 L=30 MF=19 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l83 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 2400 630 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {34.6 pF decoupling holds the carrier ripple below half an LSB} 2460 640 0 0 0.2 0.2 {}
