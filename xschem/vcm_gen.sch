v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm_gen: VDD/2 divider buffered by a unity-gain OTA} 20 -120 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ivcm}
C {opin.sym} -300 80 0 1 {name=p3 lab=vcm}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
T {Divider: two equal 0.35/1200 resistors, about 9 MOhm each, 100 nA at 1.8 V. One instance a half, because each res_xhigh_po costs the whole-macro runs as much as about 25 transistors} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 360 0 0 {name=MS
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 390 140 410 {lab=divider_top}
C {lab_pin.sym} 140 410 0 1 {name=l1 sig_type=std_logic lab=divider_top}
N 100 360 60 360 {lab=pd}
C {lab_pin.sym} 60 360 0 0 {name=l2 sig_type=std_logic lab=pd}
N 140 330 140 310 {lab=VDD}
C {lab_pin.sym} 140 310 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 140 360 180 360 {lab=VDD}
C {lab_pin.sym} 180 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {0.42/0.5, opens the divider while pd is high} 20 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 540 360 0 0 {name=R1
W=0.35 L=1200 model=res_xhigh_po spiceprefix=X mult=1}
N 540 330 540 310 {lab=divider_top}
C {lab_pin.sym} 540 310 0 1 {name=l5 sig_type=std_logic lab=divider_top}
N 540 390 540 410 {lab=reference}
C {lab_pin.sym} 540 410 0 1 {name=l6 sig_type=std_logic lab=reference}
N 520 360 480 360 {lab=VSS}
C {lab_pin.sym} 480 360 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {upper half, 0.35/1200 in one meander, 9 MOhm} 440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 600 0 0 {name=R2
W=0.35 L=1200 model=res_xhigh_po spiceprefix=X mult=1}
N 1380 570 1380 550 {lab=reference}
C {lab_pin.sym} 1380 550 0 1 {name=l29 sig_type=std_logic lab=reference}
N 1380 630 1380 650 {lab=VSS}
C {lab_pin.sym} 1380 650 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1360 600 1320 600 {lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {lower half, 0.35/1200 in one meander, 9 MOhm} 1280 660 0 0 0.2 0.2 {}
T {Buffer: lvt input pair on 100 nA from ivcm, the load capacitor sets its single pole near 120 kHz} 60 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1320 0 0 {name=MNI
L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 1290 140 1270 {lab=ivcm}
C {lab_pin.sym} 140 1270 0 1 {name=l53 sig_type=std_logic lab=ivcm}
N 100 1320 60 1320 {lab=ivcm}
C {lab_pin.sym} 60 1320 0 0 {name=l54 sig_type=std_logic lab=ivcm}
N 140 1350 140 1370 {lab=VSS}
C {lab_pin.sym} 140 1370 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 140 1320 180 1320 {lab=VSS}
C {lab_pin.sym} 180 1320 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {2/4 input diode for ivcm} 20 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1320 0 0 {name=MNT
L=4 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 1290 560 1270 {lab=tail}
C {lab_pin.sym} 560 1270 0 1 {name=l57 sig_type=std_logic lab=tail}
N 520 1320 480 1320 {lab=ivcm}
C {lab_pin.sym} 480 1320 0 0 {name=l58 sig_type=std_logic lab=ivcm}
N 560 1350 560 1370 {lab=VSS}
C {lab_pin.sym} 560 1370 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 560 1320 600 1320 {lab=VSS}
C {lab_pin.sym} 600 1320 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {20/4 tail, 1 uA: during reset vcm must source the OTA sinks from 0 V up} 440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1320 0 0 {name=M1
L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 980 1290 980 1270 {lab=mirror}
C {lab_pin.sym} 980 1270 0 1 {name=l61 sig_type=std_logic lab=mirror}
N 940 1320 900 1320 {lab=reference}
C {lab_pin.sym} 900 1320 0 0 {name=l62 sig_type=std_logic lab=reference}
N 980 1350 980 1370 {lab=tail}
C {lab_pin.sym} 980 1370 0 1 {name=l63 sig_type=std_logic lab=tail}
N 980 1320 1020 1320 {lab=VSS}
C {lab_pin.sym} 1020 1320 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {lvt 4/2, leaves the tail 0.3 V at ss 1.62 V} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1320 0 0 {name=M2
L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1400 1290 1400 1270 {lab=vcm}
C {lab_pin.sym} 1400 1270 0 1 {name=l65 sig_type=std_logic lab=vcm}
N 1360 1320 1320 1320 {lab=vcm}
C {lab_pin.sym} 1320 1320 0 0 {name=l66 sig_type=std_logic lab=vcm}
N 1400 1350 1400 1370 {lab=tail}
C {lab_pin.sym} 1400 1370 0 1 {name=l67 sig_type=std_logic lab=tail}
N 1400 1320 1440 1320 {lab=VSS}
C {lab_pin.sym} 1440 1320 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {lvt 4/2, matched to M1, offset sigma about 2 mV} 1280 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1320 0 0 {name=MP1
L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1820 1350 1820 1370 {lab=mirror}
C {lab_pin.sym} 1820 1370 0 1 {name=l69 sig_type=std_logic lab=mirror}
N 1780 1320 1740 1320 {lab=mirror}
C {lab_pin.sym} 1740 1320 0 0 {name=l70 sig_type=std_logic lab=mirror}
N 1820 1290 1820 1270 {lab=VDD}
C {lab_pin.sym} 1820 1270 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 1820 1320 1860 1320 {lab=VDD}
C {lab_pin.sym} 1860 1320 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {lvt 2/4 mirror diode} 1700 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1320 0 0 {name=MP2
L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2240 1350 2240 1370 {lab=vcm}
C {lab_pin.sym} 2240 1370 0 1 {name=l73 sig_type=std_logic lab=vcm}
N 2200 1320 2160 1320 {lab=mirror}
C {lab_pin.sym} 2160 1320 0 0 {name=l74 sig_type=std_logic lab=mirror}
N 2240 1290 2240 1270 {lab=VDD}
C {lab_pin.sym} 2240 1270 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 2240 1320 2280 1320 {lab=VDD}
C {lab_pin.sym} 2280 1320 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {lvt 2/4, sources up to 1 uA into vcm} 2120 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1560 0 0 {name=C1
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 120 1530 120 1510 {lab=vcm}
C {lab_pin.sym} 120 1510 0 1 {name=l77 sig_type=std_logic lab=vcm}
N 120 1590 120 1610 {lab=VSS}
C {lab_pin.sym} 120 1610 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {32 x 32, about 2 pF, holds vcm against switched loads} 20 1620 0 0 0.2 0.2 {}
T {Power-down: pd high turns the buffer off and holds vcm and the input diode at VSS} 60 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2040 0 0 {name=MD1
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 2010 140 1990 {lab=ivcm}
C {lab_pin.sym} 140 1990 0 1 {name=l79 sig_type=std_logic lab=ivcm}
N 100 2040 60 2040 {lab=pd}
C {lab_pin.sym} 60 2040 0 0 {name=l80 sig_type=std_logic lab=pd}
N 140 2070 140 2090 {lab=VSS}
C {lab_pin.sym} 140 2090 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 140 2040 180 2040 {lab=VSS}
C {lab_pin.sym} 180 2040 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {0.42/0.5, ivcm line to VSS} 20 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2040 0 0 {name=MD2
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 2010 560 1990 {lab=vcm}
C {lab_pin.sym} 560 1990 0 1 {name=l83 sig_type=std_logic lab=vcm}
N 520 2040 480 2040 {lab=pd}
C {lab_pin.sym} 480 2040 0 0 {name=l84 sig_type=std_logic lab=pd}
N 560 2070 560 2090 {lab=VSS}
C {lab_pin.sym} 560 2090 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 560 2040 600 2040 {lab=VSS}
C {lab_pin.sym} 600 2040 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {0.42/0.5, discharges vcm so no node floats} 440 2100 0 0 0.2 0.2 {}
