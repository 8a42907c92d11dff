v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core: beta multiplier on res_xhigh_po with start-up and 4-bit trim} 20 -120 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=trim0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=trim1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=trim2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=trim3}
C {opin.sym} -300 200 0 1 {name=p6 lab=imaster}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {PMOS mirror of 0.5/8 units at about 6 nA each, uncascoded because VSG reaches 1.0 V at ss 0 C} 60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 360 0 0 {name=MPA
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=36 model=pfet_01v8 spiceprefix=X}
N 140 390 140 410 {lab=gate_n}
C {lab_pin.sym} 140 410 0 1 {name=l1 sig_type=std_logic lab=gate_n}
N 100 360 60 360 {lab=gate_p}
C {lab_pin.sym} 60 360 0 0 {name=l2 sig_type=std_logic lab=gate_p}
N 140 330 140 310 {lab=VDD}
C {lab_pin.sym} 140 310 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 140 360 180 360 {lab=VDD}
C {lab_pin.sym} 180 360 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {36 units of 0.5/8, about 6 nA each, so VSG stays near 1.0 V at ss 0 C} 20 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 360 0 0 {name=MPB
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=36 model=pfet_01v8 spiceprefix=X}
N 560 390 560 410 {lab=gate_p}
C {lab_pin.sym} 560 410 0 1 {name=l5 sig_type=std_logic lab=gate_p}
N 520 360 480 360 {lab=gate_p}
C {lab_pin.sym} 480 360 0 0 {name=l6 sig_type=std_logic lab=gate_p}
N 560 330 560 310 {lab=VDD}
C {lab_pin.sym} 560 310 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 560 360 600 360 {lab=VDD}
C {lab_pin.sym} 600 360 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {diode, matched to MPA; L = 8 keeps rout high at this density} 440 420 0 0 0.2 0.2 {}
T {NMOS pair K = 8 in weak inversion, each with a wide lvt self-cascode that holds its drain near 0.15 V} 60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 840 0 0 {name=MN1
L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
N 140 810 140 790 {lab=cascode_1}
C {lab_pin.sym} 140 790 0 1 {name=l9 sig_type=std_logic lab=cascode_1}
N 100 840 60 840 {lab=gate_n}
C {lab_pin.sym} 60 840 0 0 {name=l10 sig_type=std_logic lab=gate_n}
N 140 870 140 890 {lab=VSS}
C {lab_pin.sym} 140 890 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 140 840 180 840 {lab=VSS}
C {lab_pin.sym} 180 840 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2 x 4/4, weak inversion at 210 nA so dVGS = n UT ln 8} 20 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 840 0 0 {name=MC1
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
N 560 810 560 790 {lab=gate_n}
C {lab_pin.sym} 560 790 0 1 {name=l13 sig_type=std_logic lab=gate_n}
N 520 840 480 840 {lab=gate_n}
C {lab_pin.sym} 480 840 0 0 {name=l14 sig_type=std_logic lab=gate_n}
N 560 870 560 890 {lab=cascode_1}
C {lab_pin.sym} 560 890 0 1 {name=l15 sig_type=std_logic lab=cascode_1}
N 560 840 600 840 {lab=VSS}
C {lab_pin.sym} 600 840 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lvt 2 x 8/1, lower VT and 4 x W/L of MN1, holds MN1 drain near 0.15 V} 440 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 840 0 0 {name=MN2
L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
N 980 810 980 790 {lab=cascode_2}
C {lab_pin.sym} 980 790 0 1 {name=l17 sig_type=std_logic lab=cascode_2}
N 940 840 900 840 {lab=gate_n}
C {lab_pin.sym} 900 840 0 0 {name=l18 sig_type=std_logic lab=gate_n}
N 980 870 980 890 {lab=res_top}
C {lab_pin.sym} 980 890 0 1 {name=l19 sig_type=std_logic lab=res_top}
N 980 840 1020 840 {lab=VSS}
C {lab_pin.sym} 1020 840 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {16 x 4/4, K = 8 times MN1} 860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 840 0 0 {name=MC2
L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8_lvt spiceprefix=X}
N 1400 810 1400 790 {lab=gate_p}
C {lab_pin.sym} 1400 790 0 1 {name=l21 sig_type=std_logic lab=gate_p}
N 1360 840 1320 840 {lab=gate_n}
C {lab_pin.sym} 1320 840 0 0 {name=l22 sig_type=std_logic lab=gate_n}
N 1400 870 1400 890 {lab=cascode_2}
C {lab_pin.sym} 1400 890 0 1 {name=l23 sig_type=std_logic lab=cascode_2}
N 1400 840 1440 840 {lab=VSS}
C {lab_pin.sym} 1440 840 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {16 x 8/1, K = 8 times MC1, keeps MN2 drain off the supply} 1280 900 0 0 0.2 0.2 {}
T {Resistor: five serpentines of 2.43/0.69 strips, 34 fixed and 8, 4, 2 and 1 that the trim bits short; R = 278k + (15 - code) x 8.2k, so with the output units each step is about 5%. Each L is the one that Magic extracts for its serpentine} 60 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 1320 0 0 {name=R0
W=0.69 L=88.06 model=res_xhigh_po spiceprefix=X mult=1}
N 120 1290 120 1270 {lab=res_top}
C {lab_pin.sym} 120 1270 0 1 {name=l25 sig_type=std_logic lab=res_top}
N 120 1350 120 1370 {lab=res_8}
C {lab_pin.sym} 120 1370 0 1 {name=l26 sig_type=std_logic lab=res_8}
N 100 1320 60 1320 {lab=VSS}
C {lab_pin.sym} 60 1320 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {34 strips, 88.06/0.69, 278 kOhm fixed part} 20 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 540 1320 0 0 {name=R8
W=0.69 L=20.72 model=res_xhigh_po spiceprefix=X mult=1}
N 540 1290 540 1270 {lab=res_8}
C {lab_pin.sym} 540 1270 0 1 {name=l28 sig_type=std_logic lab=res_8}
N 540 1350 540 1370 {lab=res_4}
C {lab_pin.sym} 540 1370 0 1 {name=l29 sig_type=std_logic lab=res_4}
N 520 1320 480 1320 {lab=VSS}
C {lab_pin.sym} 480 1320 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {8 strips, 20.72/0.69, shorted by trim3} 440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 1320 0 0 {name=R4
W=0.69 L=10.36 model=res_xhigh_po spiceprefix=X mult=1}
N 960 1290 960 1270 {lab=res_4}
C {lab_pin.sym} 960 1270 0 1 {name=l31 sig_type=std_logic lab=res_4}
N 960 1350 960 1370 {lab=res_2}
C {lab_pin.sym} 960 1370 0 1 {name=l32 sig_type=std_logic lab=res_2}
N 940 1320 900 1320 {lab=VSS}
C {lab_pin.sym} 900 1320 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {4 strips, 10.36/0.69, shorted by trim2} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 1320 0 0 {name=R2
W=0.69 L=5.18 model=res_xhigh_po spiceprefix=X mult=1}
N 1380 1290 1380 1270 {lab=res_2}
C {lab_pin.sym} 1380 1270 0 1 {name=l34 sig_type=std_logic lab=res_2}
N 1380 1350 1380 1370 {lab=res_1}
C {lab_pin.sym} 1380 1370 0 1 {name=l35 sig_type=std_logic lab=res_1}
N 1360 1320 1320 1320 {lab=VSS}
C {lab_pin.sym} 1320 1320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {2 strips, 5.18/0.69, shorted by trim1} 1280 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1320 0 0 {name=R1
W=0.69 L=2.59 model=res_xhigh_po spiceprefix=X mult=1}
N 1800 1290 1800 1270 {lab=res_1}
C {lab_pin.sym} 1800 1270 0 1 {name=l37 sig_type=std_logic lab=res_1}
N 1800 1350 1800 1370 {lab=VSS}
C {lab_pin.sym} 1800 1370 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1780 1320 1740 1320 {lab=VSS}
C {lab_pin.sym} 1740 1320 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {1 strip, 2.59/0.69, 8.2 kOhm, shorted by trim0} 1700 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1560 0 0 {name=MS8
L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 1530 140 1510 {lab=res_8}
C {lab_pin.sym} 140 1510 0 1 {name=l40 sig_type=std_logic lab=res_8}
N 100 1560 60 1560 {lab=trim3}
C {lab_pin.sym} 60 1560 0 0 {name=l41 sig_type=std_logic lab=trim3}
N 140 1590 140 1610 {lab=res_4}
C {lab_pin.sym} 140 1610 0 1 {name=l42 sig_type=std_logic lab=res_4}
N 140 1560 180 1560 {lab=VSS}
C {lab_pin.sym} 180 1560 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {4/0.15, under 200 Ohm on, 3% of R1} 20 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1560 0 0 {name=MS4
L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 1530 560 1510 {lab=res_4}
C {lab_pin.sym} 560 1510 0 1 {name=l44 sig_type=std_logic lab=res_4}
N 520 1560 480 1560 {lab=trim2}
C {lab_pin.sym} 480 1560 0 0 {name=l45 sig_type=std_logic lab=trim2}
N 560 1590 560 1610 {lab=res_2}
C {lab_pin.sym} 560 1610 0 1 {name=l46 sig_type=std_logic lab=res_2}
N 560 1560 600 1560 {lab=VSS}
C {lab_pin.sym} 600 1560 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {4/0.15, as MS8} 440 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1560 0 0 {name=MS2
L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 1530 980 1510 {lab=res_2}
C {lab_pin.sym} 980 1510 0 1 {name=l48 sig_type=std_logic lab=res_2}
N 940 1560 900 1560 {lab=trim1}
C {lab_pin.sym} 900 1560 0 0 {name=l49 sig_type=std_logic lab=trim1}
N 980 1590 980 1610 {lab=res_1}
C {lab_pin.sym} 980 1610 0 1 {name=l50 sig_type=std_logic lab=res_1}
N 980 1560 1020 1560 {lab=VSS}
C {lab_pin.sym} 1020 1560 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {4/0.15, as MS8} 860 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1560 0 0 {name=MS1
L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 1530 1400 1510 {lab=res_1}
C {lab_pin.sym} 1400 1510 0 1 {name=l52 sig_type=std_logic lab=res_1}
N 1360 1560 1320 1560 {lab=trim0}
C {lab_pin.sym} 1320 1560 0 0 {name=l53 sig_type=std_logic lab=trim0}
N 1400 1590 1400 1610 {lab=VSS}
C {lab_pin.sym} 1400 1610 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1400 1560 1440 1560 {lab=VSS}
C {lab_pin.sym} 1440 1560 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {4/0.15, as MS8} 1280 1620 0 0 0.2 0.2 {}
T {Output: 38 + code units of the mirror, each bit's units switched at its drain by an NMOS gated by the bit} 60 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2040 0 0 {name=MO0
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=38 model=pfet_01v8 spiceprefix=X}
N 140 2070 140 2090 {lab=imaster}
C {lab_pin.sym} 140 2090 0 1 {name=l56 sig_type=std_logic lab=imaster}
N 100 2040 60 2040 {lab=gate_p}
C {lab_pin.sym} 60 2040 0 0 {name=l57 sig_type=std_logic lab=gate_p}
N 140 2010 140 1990 {lab=VDD}
C {lab_pin.sym} 140 1990 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 140 2040 180 2040 {lab=VDD}
C {lab_pin.sym} 180 2040 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {38 units fixed, so code 0000 keeps 131 nA at ss, 0 C with the resistor's kit coefficient} 20 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2040 0 0 {name=MO1
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 560 2070 560 2090 {lab=out_1}
C {lab_pin.sym} 560 2090 0 1 {name=l60 sig_type=std_logic lab=out_1}
N 520 2040 480 2040 {lab=gate_p}
C {lab_pin.sym} 480 2040 0 0 {name=l61 sig_type=std_logic lab=gate_p}
N 560 2010 560 1990 {lab=VDD}
C {lab_pin.sym} 560 1990 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 560 2040 600 2040 {lab=VDD}
C {lab_pin.sym} 600 2040 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {1 unit, trim0} 440 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2040 0 0 {name=MO2
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
N 980 2070 980 2090 {lab=out_2}
C {lab_pin.sym} 980 2090 0 1 {name=l64 sig_type=std_logic lab=out_2}
N 940 2040 900 2040 {lab=gate_p}
C {lab_pin.sym} 900 2040 0 0 {name=l65 sig_type=std_logic lab=gate_p}
N 980 2010 980 1990 {lab=VDD}
C {lab_pin.sym} 980 1990 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 980 2040 1020 2040 {lab=VDD}
C {lab_pin.sym} 1020 2040 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {2 units, trim1} 860 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2040 0 0 {name=MO4
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8 spiceprefix=X}
N 1400 2070 1400 2090 {lab=out_4}
C {lab_pin.sym} 1400 2090 0 1 {name=l68 sig_type=std_logic lab=out_4}
N 1360 2040 1320 2040 {lab=gate_p}
C {lab_pin.sym} 1320 2040 0 0 {name=l69 sig_type=std_logic lab=gate_p}
N 1400 2010 1400 1990 {lab=VDD}
C {lab_pin.sym} 1400 1990 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 1400 2040 1440 2040 {lab=VDD}
C {lab_pin.sym} 1440 2040 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {4 units, trim2} 1280 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2040 0 0 {name=MO8
L=8 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=pfet_01v8 spiceprefix=X}
N 1820 2070 1820 2090 {lab=out_8}
C {lab_pin.sym} 1820 2090 0 1 {name=l72 sig_type=std_logic lab=out_8}
N 1780 2040 1740 2040 {lab=gate_p}
C {lab_pin.sym} 1740 2040 0 0 {name=l73 sig_type=std_logic lab=gate_p}
N 1820 2010 1820 1990 {lab=VDD}
C {lab_pin.sym} 1820 1990 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 1820 2040 1860 2040 {lab=VDD}
C {lab_pin.sym} 1860 2040 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {8 units, trim3} 1700 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2280 0 0 {name=MW1
L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 2250 140 2230 {lab=out_1}
C {lab_pin.sym} 140 2230 0 1 {name=l76 sig_type=std_logic lab=out_1}
N 100 2280 60 2280 {lab=trim0}
C {lab_pin.sym} 60 2280 0 0 {name=l77 sig_type=std_logic lab=trim0}
N 140 2310 140 2330 {lab=imaster}
C {lab_pin.sym} 140 2330 0 1 {name=l78 sig_type=std_logic lab=imaster}
N 140 2280 180 2280 {lab=VSS}
C {lab_pin.sym} 180 2280 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {1/0.5 switch, at most 50 nA so its drop is a few mV} 20 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2280 0 0 {name=MW2
L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 2250 560 2230 {lab=out_2}
C {lab_pin.sym} 560 2230 0 1 {name=l80 sig_type=std_logic lab=out_2}
N 520 2280 480 2280 {lab=trim1}
C {lab_pin.sym} 480 2280 0 0 {name=l81 sig_type=std_logic lab=trim1}
N 560 2310 560 2330 {lab=imaster}
C {lab_pin.sym} 560 2330 0 1 {name=l82 sig_type=std_logic lab=imaster}
N 560 2280 600 2280 {lab=VSS}
C {lab_pin.sym} 600 2280 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {1/0.5, as MW1} 440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2280 0 0 {name=MW4
L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 2250 980 2230 {lab=out_4}
C {lab_pin.sym} 980 2230 0 1 {name=l84 sig_type=std_logic lab=out_4}
N 940 2280 900 2280 {lab=trim2}
C {lab_pin.sym} 900 2280 0 0 {name=l85 sig_type=std_logic lab=trim2}
N 980 2310 980 2330 {lab=imaster}
C {lab_pin.sym} 980 2330 0 1 {name=l86 sig_type=std_logic lab=imaster}
N 980 2280 1020 2280 {lab=VSS}
C {lab_pin.sym} 1020 2280 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {1/0.5, as MW1} 860 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2280 0 0 {name=MW8
L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 2250 1400 2230 {lab=out_8}
C {lab_pin.sym} 1400 2230 0 1 {name=l88 sig_type=std_logic lab=out_8}
N 1360 2280 1320 2280 {lab=trim3}
C {lab_pin.sym} 1320 2280 0 0 {name=l89 sig_type=std_logic lab=trim3}
N 1400 2310 1400 2330 {lab=imaster}
C {lab_pin.sym} 1400 2330 0 1 {name=l90 sig_type=std_logic lab=imaster}
N 1400 2280 1440 2280 {lab=VSS}
C {lab_pin.sym} 1440 2280 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {1/0.5, as MW1} 1280 2340 0 0 0.2 0.2 {}
T {Start-up: kick is precharged by pd and pulled up by C1 on a supply ramp, and MK discharges it once gate_n rises} 60 2460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2760 0 0 {name=MI
L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 2730 140 2710 {lab=gate_p}
C {lab_pin.sym} 140 2710 0 1 {name=l92 sig_type=std_logic lab=gate_p}
N 100 2760 60 2760 {lab=kick}
C {lab_pin.sym} 60 2760 0 0 {name=l93 sig_type=std_logic lab=kick}
N 140 2790 140 2810 {lab=inject}
C {lab_pin.sym} 140 2810 0 1 {name=l94 sig_type=std_logic lab=inject}
N 140 2760 180 2760 {lab=VSS}
C {lab_pin.sym} 180 2760 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {0.42/1, pulls gate_p down with a few uA} 20 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2760 0 0 {name=ME
L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 2730 560 2710 {lab=inject}
C {lab_pin.sym} 560 2710 0 1 {name=l96 sig_type=std_logic lab=inject}
N 520 2760 480 2760 {lab=pd_b}
C {lab_pin.sym} 480 2760 0 0 {name=l97 sig_type=std_logic lab=pd_b}
N 560 2790 560 2810 {lab=VSS}
C {lab_pin.sym} 560 2810 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 560 2760 600 2760 {lab=VSS}
C {lab_pin.sym} 600 2760 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {0.42/0.15, opens the injector path while pd is high} 440 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2760 0 0 {name=MK
L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 2730 980 2710 {lab=kick}
C {lab_pin.sym} 980 2710 0 1 {name=l100 sig_type=std_logic lab=kick}
N 940 2760 900 2760 {lab=gate_n}
C {lab_pin.sym} 900 2760 0 0 {name=l101 sig_type=std_logic lab=gate_n}
N 980 2790 980 2810 {lab=VSS}
C {lab_pin.sym} 980 2810 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 980 2760 1020 2760 {lab=VSS}
C {lab_pin.sym} 1020 2760 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {1/1, a copy of MN1 that sinks about 60 nA once running} 860 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2760 0 0 {name=MP
L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 2790 1400 2810 {lab=kick}
C {lab_pin.sym} 1400 2810 0 1 {name=l104 sig_type=std_logic lab=kick}
N 1360 2760 1320 2760 {lab=pd_b}
C {lab_pin.sym} 1320 2760 0 0 {name=l105 sig_type=std_logic lab=pd_b}
N 1400 2730 1400 2710 {lab=VDD}
C {lab_pin.sym} 1400 2710 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 1400 2760 1440 2760 {lab=VDD}
C {lab_pin.sym} 1440 2760 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {0.42/0.15, precharges kick while pd is high} 1280 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2760 0 0 {name=C1
model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 1800 2730 1800 2710 {lab=VDD}
C {lab_pin.sym} 1800 2710 0 1 {name=l108 sig_type=std_logic lab=VDD}
N 1800 2790 1800 2810 {lab=kick}
C {lab_pin.sym} 1800 2810 0 1 {name=l109 sig_type=std_logic lab=kick}
T {10 x 10, 0.2 pF, ten times the other load on kick} 1700 2820 0 0 0.2 0.2 {}
T {Power-down: pd high holds both mirror gates off, which also cuts the output} 60 2940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 3240 0 0 {name=MD1
L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 3270 140 3290 {lab=gate_p}
C {lab_pin.sym} 140 3290 0 1 {name=l110 sig_type=std_logic lab=gate_p}
N 100 3240 60 3240 {lab=pd_b}
C {lab_pin.sym} 60 3240 0 0 {name=l111 sig_type=std_logic lab=pd_b}
N 140 3210 140 3190 {lab=VDD}
C {lab_pin.sym} 140 3190 0 1 {name=l112 sig_type=std_logic lab=VDD}
N 140 3240 180 3240 {lab=VDD}
C {lab_pin.sym} 180 3240 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {0.42/0.15, gate_p to VDD} 20 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3240 0 0 {name=MD2
L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 3210 560 3190 {lab=gate_n}
C {lab_pin.sym} 560 3190 0 1 {name=l114 sig_type=std_logic lab=gate_n}
N 520 3240 480 3240 {lab=pd}
C {lab_pin.sym} 480 3240 0 0 {name=l115 sig_type=std_logic lab=pd}
N 560 3270 560 3290 {lab=VSS}
C {lab_pin.sym} 560 3290 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 560 3240 600 3240 {lab=VSS}
C {lab_pin.sym} 600 3240 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {0.42/0.15, gate_n to VSS} 440 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3240 0 0 {name=MD3
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 3270 980 3290 {lab=pd_b}
C {lab_pin.sym} 980 3290 0 1 {name=l118 sig_type=std_logic lab=pd_b}
N 940 3240 900 3240 {lab=pd}
C {lab_pin.sym} 900 3240 0 0 {name=l119 sig_type=std_logic lab=pd}
N 980 3210 980 3190 {lab=VDD}
C {lab_pin.sym} 980 3190 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 980 3240 1020 3240 {lab=VDD}
C {lab_pin.sym} 1020 3240 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {0.42/0.5 pd inverter, static input} 860 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3240 0 0 {name=MD4
L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 3210 1400 3190 {lab=pd_b}
C {lab_pin.sym} 1400 3190 0 1 {name=l122 sig_type=std_logic lab=pd_b}
N 1360 3240 1320 3240 {lab=pd}
C {lab_pin.sym} 1320 3240 0 0 {name=l123 sig_type=std_logic lab=pd}
N 1400 3270 1400 3290 {lab=VSS}
C {lab_pin.sym} 1400 3290 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 1400 3240 1440 3240 {lab=VSS}
C {lab_pin.sym} 1440 3240 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {0.42/0.5 pd inverter, static input} 1280 3300 0 0 0.2 0.2 {}
