v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM on x2 + 2 x1 with an SR latch} 20 -120 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=phic}
C {ipin.sym} -300 40 0 0 {name=p2 lab=x1p}
C {ipin.sym} -300 80 0 0 {name=p3 lab=x1n}
C {ipin.sym} -300 120 0 0 {name=p4 lab=x2p}
C {ipin.sym} -300 160 0 0 {name=p5 lab=x2n}
C {opin.sym} -300 200 0 1 {name=p6 lab=bs}
C {opin.sym} -300 240 0 1 {name=p7 lab=bsb}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
T {Input pairs of degenerated units on equal tails, one a side for x2 and two for x1, so k = 2 and the x2 units, which see twice the swing, carry twice the current} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 360 0 0 {name=MT1
L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 330 140 310 {lab=tail_1}
C {lab_pin.sym} 140 310 0 1 {name=l1 sig_type=std_logic lab=tail_1}
N 100 360 60 360 {lab=phic}
C {lab_pin.sym} 60 360 0 0 {name=l2 sig_type=std_logic lab=phic}
N 140 390 140 410 {lab=VSS}
C {lab_pin.sym} 140 410 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 140 360 180 360 {lab=VSS}
C {lab_pin.sym} 180 360 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2/1 tail of the x1 pair, slow enough to integrate} 20 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 360 0 0 {name=MT2
L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 330 560 310 {lab=tail_2}
C {lab_pin.sym} 560 310 0 1 {name=l5 sig_type=std_logic lab=tail_2}
N 520 360 480 360 {lab=phic}
C {lab_pin.sym} 480 360 0 0 {name=l6 sig_type=std_logic lab=phic}
N 560 390 560 410 {lab=VSS}
C {lab_pin.sym} 560 410 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 560 360 600 360 {lab=VSS}
C {lab_pin.sym} 600 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2/1 tail of the x2 pair, equal to MT1} 440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 600 0 0 {name=M1PA
L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 140 570 140 550 {lab=drain_p}
C {lab_pin.sym} 140 550 0 1 {name=l9 sig_type=std_logic lab=drain_p}
N 100 600 60 600 {lab=x1p}
C {lab_pin.sym} 60 600 0 0 {name=l10 sig_type=std_logic lab=x1p}
N 140 630 140 650 {lab=source_1pa}
C {lab_pin.sym} 140 650 0 1 {name=l11 sig_type=std_logic lab=source_1pa}
N 140 600 180 600 {lab=VSS}
C {lab_pin.sym} 180 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lvt 2/0.5 input unit, lvt for overdrive at vcm = 0.8 V} 20 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 600 0 0 {name=M1PB
L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 560 570 560 550 {lab=drain_p}
C {lab_pin.sym} 560 550 0 1 {name=l13 sig_type=std_logic lab=drain_p}
N 520 600 480 600 {lab=x1p}
C {lab_pin.sym} 480 600 0 0 {name=l14 sig_type=std_logic lab=x1p}
N 560 630 560 650 {lab=source_1pb}
C {lab_pin.sym} 560 650 0 1 {name=l15 sig_type=std_logic lab=source_1pb}
N 560 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lvt 2/0.5 input unit, lvt for overdrive at vcm = 0.8 V} 440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 600 0 0 {name=M1NA
L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 980 570 980 550 {lab=drain_n}
C {lab_pin.sym} 980 550 0 1 {name=l17 sig_type=std_logic lab=drain_n}
N 940 600 900 600 {lab=x1n}
C {lab_pin.sym} 900 600 0 0 {name=l18 sig_type=std_logic lab=x1n}
N 980 630 980 650 {lab=source_1na}
C {lab_pin.sym} 980 650 0 1 {name=l19 sig_type=std_logic lab=source_1na}
N 980 600 1020 600 {lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {lvt 2/0.5 input unit, lvt for overdrive at vcm = 0.8 V} 860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 600 0 0 {name=M1NB
L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1400 570 1400 550 {lab=drain_n}
C {lab_pin.sym} 1400 550 0 1 {name=l21 sig_type=std_logic lab=drain_n}
N 1360 600 1320 600 {lab=x1n}
C {lab_pin.sym} 1320 600 0 0 {name=l22 sig_type=std_logic lab=x1n}
N 1400 630 1400 650 {lab=source_1nb}
C {lab_pin.sym} 1400 650 0 1 {name=l23 sig_type=std_logic lab=source_1nb}
N 1400 600 1440 600 {lab=VSS}
C {lab_pin.sym} 1440 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {lvt 2/0.5 input unit, lvt for overdrive at vcm = 0.8 V} 1280 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=M2P
L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1820 570 1820 550 {lab=drain_p}
C {lab_pin.sym} 1820 550 0 1 {name=l25 sig_type=std_logic lab=drain_p}
N 1780 600 1740 600 {lab=x2p}
C {lab_pin.sym} 1740 600 0 0 {name=l26 sig_type=std_logic lab=x2p}
N 1820 630 1820 650 {lab=source_2p}
C {lab_pin.sym} 1820 650 0 1 {name=l27 sig_type=std_logic lab=source_2p}
N 1820 600 1860 600 {lab=VSS}
C {lab_pin.sym} 1860 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {lvt 2/0.5 input unit, lvt for overdrive at vcm = 0.8 V} 1700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 600 0 0 {name=M2N
L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2240 570 2240 550 {lab=drain_n}
C {lab_pin.sym} 2240 550 0 1 {name=l29 sig_type=std_logic lab=drain_n}
N 2200 600 2160 600 {lab=x2n}
C {lab_pin.sym} 2160 600 0 0 {name=l30 sig_type=std_logic lab=x2n}
N 2240 630 2240 650 {lab=source_2n}
C {lab_pin.sym} 2240 650 0 1 {name=l31 sig_type=std_logic lab=source_2n}
N 2240 600 2280 600 {lab=VSS}
C {lab_pin.sym} 2280 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {lvt 2/0.5 input unit, lvt for overdrive at vcm = 0.8 V} 2120 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 840 0 0 {name=R1PA
W=0.69 L=32 model=res_xhigh_po spiceprefix=X mult=1}
N 120 810 120 790 {lab=source_1pa}
C {lab_pin.sym} 120 790 0 1 {name=l33 sig_type=std_logic lab=source_1pa}
N 120 870 120 890 {lab=tail_1}
C {lab_pin.sym} 120 890 0 1 {name=l34 sig_type=std_logic lab=tail_1}
N 100 840 60 840 {lab=VSS}
C {lab_pin.sym} 60 840 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {0.69/32, 100 kOhm degeneration, keeps k within 2 +- 0.15 up to x1 = 0.2 V} 20 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 540 840 0 0 {name=R1PB
W=0.69 L=32 model=res_xhigh_po spiceprefix=X mult=1}
N 540 810 540 790 {lab=source_1pb}
C {lab_pin.sym} 540 790 0 1 {name=l36 sig_type=std_logic lab=source_1pb}
N 540 870 540 890 {lab=tail_1}
C {lab_pin.sym} 540 890 0 1 {name=l37 sig_type=std_logic lab=tail_1}
N 520 840 480 840 {lab=VSS}
C {lab_pin.sym} 480 840 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {0.69/32, 100 kOhm degeneration, keeps k within 2 +- 0.15 up to x1 = 0.2 V} 440 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 840 0 0 {name=R1NA
W=0.69 L=32 model=res_xhigh_po spiceprefix=X mult=1}
N 960 810 960 790 {lab=source_1na}
C {lab_pin.sym} 960 790 0 1 {name=l39 sig_type=std_logic lab=source_1na}
N 960 870 960 890 {lab=tail_1}
C {lab_pin.sym} 960 890 0 1 {name=l40 sig_type=std_logic lab=tail_1}
N 940 840 900 840 {lab=VSS}
C {lab_pin.sym} 900 840 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {0.69/32, 100 kOhm degeneration, keeps k within 2 +- 0.15 up to x1 = 0.2 V} 860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 840 0 0 {name=R1NB
W=0.69 L=32 model=res_xhigh_po spiceprefix=X mult=1}
N 1380 810 1380 790 {lab=source_1nb}
C {lab_pin.sym} 1380 790 0 1 {name=l42 sig_type=std_logic lab=source_1nb}
N 1380 870 1380 890 {lab=tail_1}
C {lab_pin.sym} 1380 890 0 1 {name=l43 sig_type=std_logic lab=tail_1}
N 1360 840 1320 840 {lab=VSS}
C {lab_pin.sym} 1320 840 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {0.69/32, 100 kOhm degeneration, keeps k within 2 +- 0.15 up to x1 = 0.2 V} 1280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 840 0 0 {name=R2P
W=0.69 L=32 model=res_xhigh_po spiceprefix=X mult=1}
N 1800 810 1800 790 {lab=source_2p}
C {lab_pin.sym} 1800 790 0 1 {name=l45 sig_type=std_logic lab=source_2p}
N 1800 870 1800 890 {lab=tail_2}
C {lab_pin.sym} 1800 890 0 1 {name=l46 sig_type=std_logic lab=tail_2}
N 1780 840 1740 840 {lab=VSS}
C {lab_pin.sym} 1740 840 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {0.69/32, 100 kOhm degeneration, keeps k within 2 +- 0.15 up to x1 = 0.2 V} 1700 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2220 840 0 0 {name=R2N
W=0.69 L=32 model=res_xhigh_po spiceprefix=X mult=1}
N 2220 810 2220 790 {lab=source_2n}
C {lab_pin.sym} 2220 790 0 1 {name=l48 sig_type=std_logic lab=source_2n}
N 2220 870 2220 890 {lab=tail_2}
C {lab_pin.sym} 2220 890 0 1 {name=l49 sig_type=std_logic lab=tail_2}
N 2200 840 2160 840 {lab=VSS}
C {lab_pin.sym} 2160 840 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {0.69/32, 100 kOhm degeneration, keeps k within 2 +- 0.15 up to x1 = 0.2 V} 2120 900 0 0 0.2 0.2 {}
T {Regenerative pair: out_p falls when the positive side wins, and both outputs rest at VDD while phic is low} 60 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1320 0 0 {name=MNP
L=0.35 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 1290 140 1270 {lab=out_p}
C {lab_pin.sym} 140 1270 0 1 {name=l51 sig_type=std_logic lab=out_p}
N 100 1320 60 1320 {lab=out_n}
C {lab_pin.sym} 60 1320 0 0 {name=l52 sig_type=std_logic lab=out_n}
N 140 1350 140 1370 {lab=drain_p}
C {lab_pin.sym} 140 1370 0 1 {name=l53 sig_type=std_logic lab=drain_p}
N 140 1320 180 1320 {lab=VSS}
C {lab_pin.sym} 180 1320 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {1/0.35 cross-coupled NMOS, L above minimum for leakage} 20 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1320 0 0 {name=MNN
L=0.35 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 1290 560 1270 {lab=out_n}
C {lab_pin.sym} 560 1270 0 1 {name=l55 sig_type=std_logic lab=out_n}
N 520 1320 480 1320 {lab=out_p}
C {lab_pin.sym} 480 1320 0 0 {name=l56 sig_type=std_logic lab=out_p}
N 560 1350 560 1370 {lab=drain_n}
C {lab_pin.sym} 560 1370 0 1 {name=l57 sig_type=std_logic lab=drain_n}
N 560 1320 600 1320 {lab=VSS}
C {lab_pin.sym} 600 1320 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {1/0.35, matched to MNP} 440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1320 0 0 {name=MPP
L=0.35 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 1350 980 1370 {lab=out_p}
C {lab_pin.sym} 980 1370 0 1 {name=l59 sig_type=std_logic lab=out_p}
N 940 1320 900 1320 {lab=out_n}
C {lab_pin.sym} 900 1320 0 0 {name=l60 sig_type=std_logic lab=out_n}
N 980 1290 980 1270 {lab=VDD}
C {lab_pin.sym} 980 1270 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 980 1320 1020 1320 {lab=VDD}
C {lab_pin.sym} 1020 1320 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {1/0.35 cross-coupled PMOS, L above minimum for leakage} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1320 0 0 {name=MPN
L=0.35 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 1350 1400 1370 {lab=out_n}
C {lab_pin.sym} 1400 1370 0 1 {name=l63 sig_type=std_logic lab=out_n}
N 1360 1320 1320 1320 {lab=out_p}
C {lab_pin.sym} 1320 1320 0 0 {name=l64 sig_type=std_logic lab=out_p}
N 1400 1290 1400 1270 {lab=VDD}
C {lab_pin.sym} 1400 1270 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 1400 1320 1440 1320 {lab=VDD}
C {lab_pin.sym} 1440 1320 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {1/0.35, matched to MPP} 1280 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1560 0 0 {name=MR1
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 1590 140 1610 {lab=out_p}
C {lab_pin.sym} 140 1610 0 1 {name=l67 sig_type=std_logic lab=out_p}
N 100 1560 60 1560 {lab=phic}
C {lab_pin.sym} 60 1560 0 0 {name=l68 sig_type=std_logic lab=phic}
N 140 1530 140 1510 {lab=VDD}
C {lab_pin.sym} 140 1510 0 1 {name=l69 sig_type=std_logic lab=VDD}
N 140 1560 180 1560 {lab=VDD}
C {lab_pin.sym} 180 1560 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {0.42/0.5 reset} 20 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1560 0 0 {name=MR2
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 560 1590 560 1610 {lab=out_n}
C {lab_pin.sym} 560 1610 0 1 {name=l71 sig_type=std_logic lab=out_n}
N 520 1560 480 1560 {lab=phic}
C {lab_pin.sym} 480 1560 0 0 {name=l72 sig_type=std_logic lab=phic}
N 560 1530 560 1510 {lab=VDD}
C {lab_pin.sym} 560 1510 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 560 1560 600 1560 {lab=VDD}
C {lab_pin.sym} 600 1560 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {0.42/0.5 reset} 440 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1560 0 0 {name=MR3
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 1590 980 1610 {lab=drain_p}
C {lab_pin.sym} 980 1610 0 1 {name=l75 sig_type=std_logic lab=drain_p}
N 940 1560 900 1560 {lab=phic}
C {lab_pin.sym} 900 1560 0 0 {name=l76 sig_type=std_logic lab=phic}
N 980 1530 980 1510 {lab=VDD}
C {lab_pin.sym} 980 1510 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 980 1560 1020 1560 {lab=VDD}
C {lab_pin.sym} 1020 1560 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {0.42/0.5 reset, clears the memory of the last decision} 860 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1560 0 0 {name=MR4
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 1590 1400 1610 {lab=drain_n}
C {lab_pin.sym} 1400 1610 0 1 {name=l79 sig_type=std_logic lab=drain_n}
N 1360 1560 1320 1560 {lab=phic}
C {lab_pin.sym} 1320 1560 0 0 {name=l80 sig_type=std_logic lab=phic}
N 1400 1530 1400 1510 {lab=VDD}
C {lab_pin.sym} 1400 1510 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 1400 1560 1440 1560 {lab=VDD}
C {lab_pin.sym} 1440 1560 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {0.42/0.5 reset} 1280 1620 0 0 0.2 0.2 {}
T {Equal inverters isolate the regenerative nodes from the latch state, then a NOR2 SR latch holds bs and bsb through reset} 60 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2040 0 0 {name=MIP1
L=0.5 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 2070 140 2090 {lab=set}
C {lab_pin.sym} 140 2090 0 1 {name=l83 sig_type=std_logic lab=set}
N 100 2040 60 2040 {lab=out_p}
C {lab_pin.sym} 60 2040 0 0 {name=l84 sig_type=std_logic lab=out_p}
N 140 2010 140 1990 {lab=VDD}
C {lab_pin.sym} 140 1990 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 140 2040 180 2040 {lab=VDD}
C {lab_pin.sym} 180 2040 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {0.84/0.5, set goes high when out_p falls} 20 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2040 0 0 {name=MIP2
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 2010 560 1990 {lab=set}
C {lab_pin.sym} 560 1990 0 1 {name=l87 sig_type=std_logic lab=set}
N 520 2040 480 2040 {lab=out_p}
C {lab_pin.sym} 480 2040 0 0 {name=l88 sig_type=std_logic lab=out_p}
N 560 2070 560 2090 {lab=VSS}
C {lab_pin.sym} 560 2090 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 560 2040 600 2040 {lab=VSS}
C {lab_pin.sym} 600 2040 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {0.42/0.5, L = 0.5 so the latch leaks under 0.1 nA at ff 70 C} 440 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2040 0 0 {name=MIN1
L=0.5 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 2070 980 2090 {lab=reset}
C {lab_pin.sym} 980 2090 0 1 {name=l91 sig_type=std_logic lab=reset}
N 940 2040 900 2040 {lab=out_n}
C {lab_pin.sym} 900 2040 0 0 {name=l92 sig_type=std_logic lab=out_n}
N 980 2010 980 1990 {lab=VDD}
C {lab_pin.sym} 980 1990 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 980 2040 1020 2040 {lab=VDD}
C {lab_pin.sym} 1020 2040 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {0.84/0.5, as MIP1} 860 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2040 0 0 {name=MIN2
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 2010 1400 1990 {lab=reset}
C {lab_pin.sym} 1400 1990 0 1 {name=l95 sig_type=std_logic lab=reset}
N 1360 2040 1320 2040 {lab=out_n}
C {lab_pin.sym} 1320 2040 0 0 {name=l96 sig_type=std_logic lab=out_n}
N 1400 2070 1400 2090 {lab=VSS}
C {lab_pin.sym} 1400 2090 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1400 2040 1440 2040 {lab=VSS}
C {lab_pin.sym} 1440 2040 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {0.42/0.5, L = 0.5 so the latch leaks under 0.1 nA at ff 70 C} 1280 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2280 0 0 {name=MLA1
L=0.5 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 2310 140 2330 {lab=latch_a}
C {lab_pin.sym} 140 2330 0 1 {name=l99 sig_type=std_logic lab=latch_a}
N 100 2280 60 2280 {lab=reset}
C {lab_pin.sym} 60 2280 0 0 {name=l100 sig_type=std_logic lab=reset}
N 140 2250 140 2230 {lab=VDD}
C {lab_pin.sym} 140 2230 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 140 2280 180 2280 {lab=VDD}
C {lab_pin.sym} 180 2280 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {1.68/0.5, series PMOS twice as wide} 20 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2280 0 0 {name=MLA2
L=0.5 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 560 2310 560 2330 {lab=bs}
C {lab_pin.sym} 560 2330 0 1 {name=l103 sig_type=std_logic lab=bs}
N 520 2280 480 2280 {lab=bsb}
C {lab_pin.sym} 480 2280 0 0 {name=l104 sig_type=std_logic lab=bsb}
N 560 2250 560 2230 {lab=latch_a}
C {lab_pin.sym} 560 2230 0 1 {name=l105 sig_type=std_logic lab=latch_a}
N 560 2280 600 2280 {lab=VDD}
C {lab_pin.sym} 600 2280 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {1.68/0.5, matched to its series partner} 440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2280 0 0 {name=MLA3
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 2250 980 2230 {lab=bs}
C {lab_pin.sym} 980 2230 0 1 {name=l107 sig_type=std_logic lab=bs}
N 940 2280 900 2280 {lab=reset}
C {lab_pin.sym} 900 2280 0 0 {name=l108 sig_type=std_logic lab=reset}
N 980 2310 980 2330 {lab=VSS}
C {lab_pin.sym} 980 2330 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 980 2280 1020 2280 {lab=VSS}
C {lab_pin.sym} 1020 2280 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {0.42/0.5, L = 0.5 so the latch leaks under 0.1 nA at ff 70 C} 860 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2280 0 0 {name=MLA4
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 2250 1400 2230 {lab=bs}
C {lab_pin.sym} 1400 2230 0 1 {name=l111 sig_type=std_logic lab=bs}
N 1360 2280 1320 2280 {lab=bsb}
C {lab_pin.sym} 1320 2280 0 0 {name=l112 sig_type=std_logic lab=bsb}
N 1400 2310 1400 2330 {lab=VSS}
C {lab_pin.sym} 1400 2330 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 1400 2280 1440 2280 {lab=VSS}
C {lab_pin.sym} 1440 2280 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {0.42/0.5, L = 0.5 so the latch leaks under 0.1 nA at ff 70 C} 1280 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2520 0 0 {name=MLB1
L=0.5 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 2550 140 2570 {lab=latch_b}
C {lab_pin.sym} 140 2570 0 1 {name=l115 sig_type=std_logic lab=latch_b}
N 100 2520 60 2520 {lab=set}
C {lab_pin.sym} 60 2520 0 0 {name=l116 sig_type=std_logic lab=set}
N 140 2490 140 2470 {lab=VDD}
C {lab_pin.sym} 140 2470 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 140 2520 180 2520 {lab=VDD}
C {lab_pin.sym} 180 2520 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {1.68/0.5, as MLA1} 20 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2520 0 0 {name=MLB2
L=0.5 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 560 2550 560 2570 {lab=bsb}
C {lab_pin.sym} 560 2570 0 1 {name=l119 sig_type=std_logic lab=bsb}
N 520 2520 480 2520 {lab=bs}
C {lab_pin.sym} 480 2520 0 0 {name=l120 sig_type=std_logic lab=bs}
N 560 2490 560 2470 {lab=latch_b}
C {lab_pin.sym} 560 2470 0 1 {name=l121 sig_type=std_logic lab=latch_b}
N 560 2520 600 2520 {lab=VDD}
C {lab_pin.sym} 600 2520 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {1.68/0.5, matched to its series partner} 440 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2520 0 0 {name=MLB3
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 2490 980 2470 {lab=bsb}
C {lab_pin.sym} 980 2470 0 1 {name=l123 sig_type=std_logic lab=bsb}
N 940 2520 900 2520 {lab=set}
C {lab_pin.sym} 900 2520 0 0 {name=l124 sig_type=std_logic lab=set}
N 980 2550 980 2570 {lab=VSS}
C {lab_pin.sym} 980 2570 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 980 2520 1020 2520 {lab=VSS}
C {lab_pin.sym} 1020 2520 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {0.42/0.5, L = 0.5 so the latch leaks under 0.1 nA at ff 70 C} 860 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2520 0 0 {name=MLB4
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 2490 1400 2470 {lab=bsb}
C {lab_pin.sym} 1400 2470 0 1 {name=l127 sig_type=std_logic lab=bsb}
N 1360 2520 1320 2520 {lab=bs}
C {lab_pin.sym} 1320 2520 0 0 {name=l128 sig_type=std_logic lab=bs}
N 1400 2550 1400 2570 {lab=VSS}
C {lab_pin.sym} 1400 2570 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 1400 2520 1440 2520 {lab=VSS}
C {lab_pin.sym} 1440 2520 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {0.42/0.5, L = 0.5 so the latch leaks under 0.1 nA at ff 70 C} 1280 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MOFS
L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 1530 1820 1510 {lab=drain_n}
C {lab_pin.sym} 1820 1510 0 1 {name=l_ofs1 sig_type=std_logic lab=drain_n}
N 1780 1560 1740 1560 {lab=VSS}
C {lab_pin.sym} 1740 1560 0 0 {name=l_ofs2 sig_type=std_logic lab=VSS}
N 1820 1590 1820 1610 {lab=VSS}
C {lab_pin.sym} 1820 1610 0 1 {name=l_ofs3 sig_type=std_logic lab=VSS}
N 1820 1560 1860 1560 {lab=VSS}
C {lab_pin.sym} 1860 1560 0 1 {name=l_ofs4 sig_type=std_logic lab=VSS}
T {off device, its drain junction loads drain_n by about 0.4 fF so that a decision on exactly zero input, the first of a conversion, falls the same way under any solver setting} 1680 1620 0 0 0.2 0.2 {}
