v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dist: gated lvt mirrors with low-voltage cascodes} 20 -120 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=imaster}
C {opin.sym} -300 80 0 1 {name=p3 lab=ie1}
C {opin.sym} -300 120 0 1 {name=p4 lab=ie2}
C {opin.sym} -300 160 0 1 {name=p5 lab=iota1}
C {opin.sym} -300 200 0 1 {name=p6 lab=iota2}
C {opin.sym} -300 240 0 1 {name=p7 lab=ivcm}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
T {Input diode and sinks for the two reference branches} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 360 0 0 {name=MNI
L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
N 140 330 140 310 {lab=imaster}
C {lab_pin.sym} 140 310 0 1 {name=l1 sig_type=std_logic lab=imaster}
N 100 360 60 360 {lab=imaster}
C {lab_pin.sym} 60 360 0 0 {name=l2 sig_type=std_logic lab=imaster}
N 140 390 140 410 {lab=VSS}
C {lab_pin.sym} 140 410 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 140 360 180 360 {lab=VSS}
C {lab_pin.sym} 180 360 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 x 2/8, input diode in strong inversion} 20 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 360 0 0 {name=MNR
L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
N 560 330 560 310 {lab=gate_p}
C {lab_pin.sym} 560 310 0 1 {name=l5 sig_type=std_logic lab=gate_p}
N 520 360 480 360 {lab=imaster}
C {lab_pin.sym} 480 360 0 0 {name=l6 sig_type=std_logic lab=imaster}
N 560 390 560 410 {lab=VSS}
C {lab_pin.sym} 560 410 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 560 360 600 360 {lab=VSS}
C {lab_pin.sym} 600 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2 x 2/8, 250 nA into the reference branch} 440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 360 0 0 {name=MNB
L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 330 980 310 {lab=bias_c}
C {lab_pin.sym} 980 310 0 1 {name=l9 sig_type=std_logic lab=bias_c}
N 940 360 900 360 {lab=imaster}
C {lab_pin.sym} 900 360 0 0 {name=l10 sig_type=std_logic lab=imaster}
N 980 390 980 410 {lab=VSS}
C {lab_pin.sym} 980 410 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 980 360 1020 360 {lab=VSS}
C {lab_pin.sym} 1020 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2/8, 125 nA into the cascode bias diode} 860 420 0 0 0.2 0.2 {}
T {Reference branch: unit and cascode, its gate taken from below the cascode so the main device sits just above VSD,sat} 60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 840 0 0 {name=MPR
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 870 140 890 {lab=mid_r}
C {lab_pin.sym} 140 890 0 1 {name=l13 sig_type=std_logic lab=mid_r}
N 100 840 60 840 {lab=gate_p}
C {lab_pin.sym} 60 840 0 0 {name=l14 sig_type=std_logic lab=gate_p}
N 140 810 140 790 {lab=VDD}
C {lab_pin.sym} 140 790 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 140 840 180 840 {lab=VDD}
C {lab_pin.sym} 180 840 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {unit 4/20 at 250 nA, L = 20 for 0.9% IE2/IE1 sigma} 20 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 840 0 0 {name=MPRC
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 870 560 890 {lab=gate_p}
C {lab_pin.sym} 560 890 0 1 {name=l17 sig_type=std_logic lab=gate_p}
N 520 840 480 840 {lab=bias_c}
C {lab_pin.sym} 480 840 0 0 {name=l18 sig_type=std_logic lab=bias_c}
N 560 810 560 790 {lab=mid_r}
C {lab_pin.sym} 560 790 0 1 {name=l19 sig_type=std_logic lab=mid_r}
N 560 840 600 840 {lab=VDD}
C {lab_pin.sym} 600 840 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {8/1, wide for a small VSD,sat} 440 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 840 0 0 {name=MPB
L=16 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 870 980 890 {lab=bias_c}
C {lab_pin.sym} 980 890 0 1 {name=l21 sig_type=std_logic lab=bias_c}
N 940 840 900 840 {lab=bias_c}
C {lab_pin.sym} 900 840 0 0 {name=l22 sig_type=std_logic lab=bias_c}
N 980 810 980 790 {lab=VDD}
C {lab_pin.sym} 980 790 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 980 840 1020 840 {lab=VDD}
C {lab_pin.sym} 1020 840 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {0.42/16 diode, about 0.2 V above the unit VSG} 860 900 0 0 0.2 0.2 {}
T {IE1 and IE2: one and eight repeated units, each a main device and its cascode, for a matched 1:8} 60 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1320 0 0 {name=ME1
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 1350 140 1370 {lab=mid_e1}
C {lab_pin.sym} 140 1370 0 1 {name=l25 sig_type=std_logic lab=mid_e1}
N 100 1320 60 1320 {lab=gate_p}
C {lab_pin.sym} 60 1320 0 0 {name=l26 sig_type=std_logic lab=gate_p}
N 140 1290 140 1270 {lab=VDD}
C {lab_pin.sym} 140 1270 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 140 1320 180 1320 {lab=VDD}
C {lab_pin.sym} 180 1320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {IE1 unit 4/20} 20 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1320 0 0 {name=ME1C
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 1350 560 1370 {lab=ie1}
C {lab_pin.sym} 560 1370 0 1 {name=l29 sig_type=std_logic lab=ie1}
N 520 1320 480 1320 {lab=bias_c}
C {lab_pin.sym} 480 1320 0 0 {name=l30 sig_type=std_logic lab=bias_c}
N 560 1290 560 1270 {lab=mid_e1}
C {lab_pin.sym} 560 1270 0 1 {name=l31 sig_type=std_logic lab=mid_e1}
N 560 1320 600 1320 {lab=VDD}
C {lab_pin.sym} 600 1320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {IE1 cascode 8/1} 440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1560 0 0 {name=ME2_1
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 1590 140 1610 {lab=mid_e2_1}
C {lab_pin.sym} 140 1610 0 1 {name=l33 sig_type=std_logic lab=mid_e2_1}
N 100 1560 60 1560 {lab=gate_p}
C {lab_pin.sym} 60 1560 0 0 {name=l34 sig_type=std_logic lab=gate_p}
N 140 1530 140 1510 {lab=VDD}
C {lab_pin.sym} 140 1510 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 140 1560 180 1560 {lab=VDD}
C {lab_pin.sym} 180 1560 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {IE2 unit 1, as ME1} 20 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1560 0 0 {name=ME2C_1
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 1590 560 1610 {lab=ie2}
C {lab_pin.sym} 560 1610 0 1 {name=l37 sig_type=std_logic lab=ie2}
N 520 1560 480 1560 {lab=bias_c}
C {lab_pin.sym} 480 1560 0 0 {name=l38 sig_type=std_logic lab=bias_c}
N 560 1530 560 1510 {lab=mid_e2_1}
C {lab_pin.sym} 560 1510 0 1 {name=l39 sig_type=std_logic lab=mid_e2_1}
N 560 1560 600 1560 {lab=VDD}
C {lab_pin.sym} 600 1560 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {IE2 cascode 1, as ME1C} 440 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1560 0 0 {name=ME2_2
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 1590 980 1610 {lab=mid_e2_2}
C {lab_pin.sym} 980 1610 0 1 {name=l41 sig_type=std_logic lab=mid_e2_2}
N 940 1560 900 1560 {lab=gate_p}
C {lab_pin.sym} 900 1560 0 0 {name=l42 sig_type=std_logic lab=gate_p}
N 980 1530 980 1510 {lab=VDD}
C {lab_pin.sym} 980 1510 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 980 1560 1020 1560 {lab=VDD}
C {lab_pin.sym} 1020 1560 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {IE2 unit 2, as ME1} 860 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1560 0 0 {name=ME2C_2
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 1590 1400 1610 {lab=ie2}
C {lab_pin.sym} 1400 1610 0 1 {name=l45 sig_type=std_logic lab=ie2}
N 1360 1560 1320 1560 {lab=bias_c}
C {lab_pin.sym} 1320 1560 0 0 {name=l46 sig_type=std_logic lab=bias_c}
N 1400 1530 1400 1510 {lab=mid_e2_2}
C {lab_pin.sym} 1400 1510 0 1 {name=l47 sig_type=std_logic lab=mid_e2_2}
N 1400 1560 1440 1560 {lab=VDD}
C {lab_pin.sym} 1440 1560 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {IE2 cascode 2, as ME1C} 1280 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1560 0 0 {name=ME2_3
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1820 1590 1820 1610 {lab=mid_e2_3}
C {lab_pin.sym} 1820 1610 0 1 {name=l49 sig_type=std_logic lab=mid_e2_3}
N 1780 1560 1740 1560 {lab=gate_p}
C {lab_pin.sym} 1740 1560 0 0 {name=l50 sig_type=std_logic lab=gate_p}
N 1820 1530 1820 1510 {lab=VDD}
C {lab_pin.sym} 1820 1510 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1820 1560 1860 1560 {lab=VDD}
C {lab_pin.sym} 1860 1560 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {IE2 unit 3, as ME1} 1700 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1560 0 0 {name=ME2C_3
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2240 1590 2240 1610 {lab=ie2}
C {lab_pin.sym} 2240 1610 0 1 {name=l53 sig_type=std_logic lab=ie2}
N 2200 1560 2160 1560 {lab=bias_c}
C {lab_pin.sym} 2160 1560 0 0 {name=l54 sig_type=std_logic lab=bias_c}
N 2240 1530 2240 1510 {lab=mid_e2_3}
C {lab_pin.sym} 2240 1510 0 1 {name=l55 sig_type=std_logic lab=mid_e2_3}
N 2240 1560 2280 1560 {lab=VDD}
C {lab_pin.sym} 2280 1560 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {IE2 cascode 3, as ME1C} 2120 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1800 0 0 {name=ME2_4
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 1830 140 1850 {lab=mid_e2_4}
C {lab_pin.sym} 140 1850 0 1 {name=l57 sig_type=std_logic lab=mid_e2_4}
N 100 1800 60 1800 {lab=gate_p}
C {lab_pin.sym} 60 1800 0 0 {name=l58 sig_type=std_logic lab=gate_p}
N 140 1770 140 1750 {lab=VDD}
C {lab_pin.sym} 140 1750 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 140 1800 180 1800 {lab=VDD}
C {lab_pin.sym} 180 1800 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {IE2 unit 4, as ME1} 20 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1800 0 0 {name=ME2C_4
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 1830 560 1850 {lab=ie2}
C {lab_pin.sym} 560 1850 0 1 {name=l61 sig_type=std_logic lab=ie2}
N 520 1800 480 1800 {lab=bias_c}
C {lab_pin.sym} 480 1800 0 0 {name=l62 sig_type=std_logic lab=bias_c}
N 560 1770 560 1750 {lab=mid_e2_4}
C {lab_pin.sym} 560 1750 0 1 {name=l63 sig_type=std_logic lab=mid_e2_4}
N 560 1800 600 1800 {lab=VDD}
C {lab_pin.sym} 600 1800 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {IE2 cascode 4, as ME1C} 440 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1800 0 0 {name=ME2_5
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 1830 980 1850 {lab=mid_e2_5}
C {lab_pin.sym} 980 1850 0 1 {name=l65 sig_type=std_logic lab=mid_e2_5}
N 940 1800 900 1800 {lab=gate_p}
C {lab_pin.sym} 900 1800 0 0 {name=l66 sig_type=std_logic lab=gate_p}
N 980 1770 980 1750 {lab=VDD}
C {lab_pin.sym} 980 1750 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 980 1800 1020 1800 {lab=VDD}
C {lab_pin.sym} 1020 1800 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {IE2 unit 5, as ME1} 860 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1800 0 0 {name=ME2C_5
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 1830 1400 1850 {lab=ie2}
C {lab_pin.sym} 1400 1850 0 1 {name=l69 sig_type=std_logic lab=ie2}
N 1360 1800 1320 1800 {lab=bias_c}
C {lab_pin.sym} 1320 1800 0 0 {name=l70 sig_type=std_logic lab=bias_c}
N 1400 1770 1400 1750 {lab=mid_e2_5}
C {lab_pin.sym} 1400 1750 0 1 {name=l71 sig_type=std_logic lab=mid_e2_5}
N 1400 1800 1440 1800 {lab=VDD}
C {lab_pin.sym} 1440 1800 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {IE2 cascode 5, as ME1C} 1280 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=ME2_6
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1820 1830 1820 1850 {lab=mid_e2_6}
C {lab_pin.sym} 1820 1850 0 1 {name=l73 sig_type=std_logic lab=mid_e2_6}
N 1780 1800 1740 1800 {lab=gate_p}
C {lab_pin.sym} 1740 1800 0 0 {name=l74 sig_type=std_logic lab=gate_p}
N 1820 1770 1820 1750 {lab=VDD}
C {lab_pin.sym} 1820 1750 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 1820 1800 1860 1800 {lab=VDD}
C {lab_pin.sym} 1860 1800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {IE2 unit 6, as ME1} 1700 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1800 0 0 {name=ME2C_6
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2240 1830 2240 1850 {lab=ie2}
C {lab_pin.sym} 2240 1850 0 1 {name=l77 sig_type=std_logic lab=ie2}
N 2200 1800 2160 1800 {lab=bias_c}
C {lab_pin.sym} 2160 1800 0 0 {name=l78 sig_type=std_logic lab=bias_c}
N 2240 1770 2240 1750 {lab=mid_e2_6}
C {lab_pin.sym} 2240 1750 0 1 {name=l79 sig_type=std_logic lab=mid_e2_6}
N 2240 1800 2280 1800 {lab=VDD}
C {lab_pin.sym} 2280 1800 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {IE2 cascode 6, as ME1C} 2120 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2040 0 0 {name=ME2_7
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 2070 140 2090 {lab=mid_e2_7}
C {lab_pin.sym} 140 2090 0 1 {name=l81 sig_type=std_logic lab=mid_e2_7}
N 100 2040 60 2040 {lab=gate_p}
C {lab_pin.sym} 60 2040 0 0 {name=l82 sig_type=std_logic lab=gate_p}
N 140 2010 140 1990 {lab=VDD}
C {lab_pin.sym} 140 1990 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 140 2040 180 2040 {lab=VDD}
C {lab_pin.sym} 180 2040 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {IE2 unit 7, as ME1} 20 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 2040 0 0 {name=ME2C_7
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 2070 560 2090 {lab=ie2}
C {lab_pin.sym} 560 2090 0 1 {name=l85 sig_type=std_logic lab=ie2}
N 520 2040 480 2040 {lab=bias_c}
C {lab_pin.sym} 480 2040 0 0 {name=l86 sig_type=std_logic lab=bias_c}
N 560 2010 560 1990 {lab=mid_e2_7}
C {lab_pin.sym} 560 1990 0 1 {name=l87 sig_type=std_logic lab=mid_e2_7}
N 560 2040 600 2040 {lab=VDD}
C {lab_pin.sym} 600 2040 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {IE2 cascode 7, as ME1C} 440 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2040 0 0 {name=ME2_8
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 2070 980 2090 {lab=mid_e2_8}
C {lab_pin.sym} 980 2090 0 1 {name=l89 sig_type=std_logic lab=mid_e2_8}
N 940 2040 900 2040 {lab=gate_p}
C {lab_pin.sym} 900 2040 0 0 {name=l90 sig_type=std_logic lab=gate_p}
N 980 2010 980 1990 {lab=VDD}
C {lab_pin.sym} 980 1990 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 980 2040 1020 2040 {lab=VDD}
C {lab_pin.sym} 1020 2040 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {IE2 unit 8, as ME1} 860 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2040 0 0 {name=ME2C_8
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 2070 1400 2090 {lab=ie2}
C {lab_pin.sym} 1400 2090 0 1 {name=l93 sig_type=std_logic lab=ie2}
N 1360 2040 1320 2040 {lab=bias_c}
C {lab_pin.sym} 1320 2040 0 0 {name=l94 sig_type=std_logic lab=bias_c}
N 1400 2010 1400 1990 {lab=mid_e2_8}
C {lab_pin.sym} 1400 1990 0 1 {name=l95 sig_type=std_logic lab=mid_e2_8}
N 1400 2040 1440 2040 {lab=VDD}
C {lab_pin.sym} 1440 2040 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {IE2 cascode 8, as ME1C} 1280 2100 0 0 0.2 0.2 {}
T {Block references: iota1 one unit, iota2 and ivcm 0.4 of a unit by width} 60 2220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2520 0 0 {name=MO1
L=20 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 2550 140 2570 {lab=mid_o1}
C {lab_pin.sym} 140 2570 0 1 {name=l97 sig_type=std_logic lab=mid_o1}
N 100 2520 60 2520 {lab=gate_p}
C {lab_pin.sym} 60 2520 0 0 {name=l98 sig_type=std_logic lab=gate_p}
N 140 2490 140 2470 {lab=VDD}
C {lab_pin.sym} 140 2470 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 140 2520 180 2520 {lab=VDD}
C {lab_pin.sym} 180 2520 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {iota1 250 nA, one unit} 20 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 2520 0 0 {name=MO1C
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 560 2550 560 2570 {lab=iota1}
C {lab_pin.sym} 560 2570 0 1 {name=l101 sig_type=std_logic lab=iota1}
N 520 2520 480 2520 {lab=bias_c}
C {lab_pin.sym} 480 2520 0 0 {name=l102 sig_type=std_logic lab=bias_c}
N 560 2490 560 2470 {lab=mid_o1}
C {lab_pin.sym} 560 2470 0 1 {name=l103 sig_type=std_logic lab=mid_o1}
N 560 2520 600 2520 {lab=VDD}
C {lab_pin.sym} 600 2520 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {iota1 cascode, as ME1C} 440 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2520 0 0 {name=MO2
L=20 W=1.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 2550 980 2570 {lab=iota2}
C {lab_pin.sym} 980 2570 0 1 {name=l105 sig_type=std_logic lab=iota2}
N 940 2520 900 2520 {lab=gate_p}
C {lab_pin.sym} 900 2520 0 0 {name=l106 sig_type=std_logic lab=gate_p}
N 980 2490 980 2470 {lab=VDD}
C {lab_pin.sym} 980 2470 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 980 2520 1020 2520 {lab=VDD}
C {lab_pin.sym} 1020 2520 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {iota2 100 nA, 1.6/20, uncascoded: ota2's two stacked diodes leave no room for a cascode at 1.62 V} 860 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2520 0 0 {name=MV
L=20 W=1.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1820 2550 1820 2570 {lab=mid_v}
C {lab_pin.sym} 1820 2570 0 1 {name=l113 sig_type=std_logic lab=mid_v}
N 1780 2520 1740 2520 {lab=gate_p}
C {lab_pin.sym} 1740 2520 0 0 {name=l114 sig_type=std_logic lab=gate_p}
N 1820 2490 1820 2470 {lab=VDD}
C {lab_pin.sym} 1820 2470 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 1820 2520 1860 2520 {lab=VDD}
C {lab_pin.sym} 1860 2520 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {ivcm 100 nA, 1.6/20} 1700 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 2520 0 0 {name=MVC
L=1 W=1.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2240 2550 2240 2570 {lab=ivcm}
C {lab_pin.sym} 2240 2570 0 1 {name=l117 sig_type=std_logic lab=ivcm}
N 2200 2520 2160 2520 {lab=bias_c}
C {lab_pin.sym} 2160 2520 0 0 {name=l118 sig_type=std_logic lab=bias_c}
N 2240 2490 2240 2470 {lab=mid_v}
C {lab_pin.sym} 2240 2470 0 1 {name=l119 sig_type=std_logic lab=mid_v}
N 2240 2520 2280 2520 {lab=VDD}
C {lab_pin.sym} 2280 2520 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {ivcm cascode 1.6/1} 2120 2580 0 0 0.2 0.2 {}
T {Power-down: pd high takes both PMOS gate lines to VDD and the NMOS line to VSS} 60 2700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 3000 0 0 {name=MD1
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 3030 140 3050 {lab=gate_p}
C {lab_pin.sym} 140 3050 0 1 {name=l121 sig_type=std_logic lab=gate_p}
N 100 3000 60 3000 {lab=pd_b}
C {lab_pin.sym} 60 3000 0 0 {name=l122 sig_type=std_logic lab=pd_b}
N 140 2970 140 2950 {lab=VDD}
C {lab_pin.sym} 140 2950 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 140 3000 180 3000 {lab=VDD}
C {lab_pin.sym} 180 3000 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {0.42/0.5, gate_p to VDD} 20 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 3000 0 0 {name=MD2
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 560 3030 560 3050 {lab=bias_c}
C {lab_pin.sym} 560 3050 0 1 {name=l125 sig_type=std_logic lab=bias_c}
N 520 3000 480 3000 {lab=pd_b}
C {lab_pin.sym} 480 3000 0 0 {name=l126 sig_type=std_logic lab=pd_b}
N 560 2970 560 2950 {lab=VDD}
C {lab_pin.sym} 560 2950 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 560 3000 600 3000 {lab=VDD}
C {lab_pin.sym} 600 3000 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {0.42/0.5, bias_c to VDD} 440 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3000 0 0 {name=MD3
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 2970 980 2950 {lab=imaster}
C {lab_pin.sym} 980 2950 0 1 {name=l129 sig_type=std_logic lab=imaster}
N 940 3000 900 3000 {lab=pd}
C {lab_pin.sym} 900 3000 0 0 {name=l130 sig_type=std_logic lab=pd}
N 980 3030 980 3050 {lab=VSS}
C {lab_pin.sym} 980 3050 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 980 3000 1020 3000 {lab=VSS}
C {lab_pin.sym} 1020 3000 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {0.42/0.5, imaster to VSS} 860 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3000 0 0 {name=MD4
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 3030 1400 3050 {lab=pd_b}
C {lab_pin.sym} 1400 3050 0 1 {name=l133 sig_type=std_logic lab=pd_b}
N 1360 3000 1320 3000 {lab=pd}
C {lab_pin.sym} 1320 3000 0 0 {name=l134 sig_type=std_logic lab=pd}
N 1400 2970 1400 2950 {lab=VDD}
C {lab_pin.sym} 1400 2950 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 1400 3000 1440 3000 {lab=VDD}
C {lab_pin.sym} 1440 3000 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {0.42/0.5 pd inverter, static input} 1280 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3000 0 0 {name=MD5
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 2970 1820 2950 {lab=pd_b}
C {lab_pin.sym} 1820 2950 0 1 {name=l137 sig_type=std_logic lab=pd_b}
N 1780 3000 1740 3000 {lab=pd}
C {lab_pin.sym} 1740 3000 0 0 {name=l138 sig_type=std_logic lab=pd}
N 1820 3030 1820 3050 {lab=VSS}
C {lab_pin.sym} 1820 3050 0 1 {name=l139 sig_type=std_logic lab=VSS}
N 1820 3000 1860 3000 {lab=VSS}
C {lab_pin.sym} 1860 3000 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {0.42/0.5 pd inverter, static input} 1700 3060 0 0 0.2 0.2 {}
