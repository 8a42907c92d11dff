v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cap_array1 capacitors of the first integrator} -200 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=x1p}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=x1n}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=bp0}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=bp1}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=bp2}
C {devices/iopin.sym} -200 180 0 0 {name=p10 lab=bp3}
C {devices/iopin.sym} -200 200 0 0 {name=p11 lab=bp4}
C {devices/iopin.sym} -200 220 0 0 {name=p12 lab=bp5}
C {devices/iopin.sym} -200 240 0 0 {name=p13 lab=bp6}
C {devices/iopin.sym} -200 260 0 0 {name=p14 lab=bp7}
C {devices/iopin.sym} -200 280 0 0 {name=p15 lab=bp8}
C {devices/iopin.sym} -200 300 0 0 {name=p16 lab=bp9}
C {devices/iopin.sym} -200 320 0 0 {name=p17 lab=bp10}
C {devices/iopin.sym} -200 340 0 0 {name=p18 lab=bp11}
C {devices/iopin.sym} -200 360 0 0 {name=p19 lab=bp12}
C {devices/iopin.sym} -200 380 0 0 {name=p20 lab=bn0}
C {devices/iopin.sym} -200 400 0 0 {name=p21 lab=bn1}
C {devices/iopin.sym} -200 420 0 0 {name=p22 lab=bn2}
C {devices/iopin.sym} -200 440 0 0 {name=p23 lab=bn3}
C {devices/iopin.sym} -200 460 0 0 {name=p24 lab=bn4}
C {devices/iopin.sym} -200 480 0 0 {name=p25 lab=bn5}
C {devices/iopin.sym} -200 500 0 0 {name=p26 lab=bn6}
C {devices/iopin.sym} -200 520 0 0 {name=p27 lab=bn7}
C {devices/iopin.sym} -200 540 0 0 {name=p28 lab=bn8}
C {devices/iopin.sym} -200 560 0 0 {name=p29 lab=bn9}
C {devices/iopin.sym} -200 580 0 0 {name=p30 lab=bn10}
C {devices/iopin.sym} -200 600 0 0 {name=p31 lab=bn11}
C {devices/iopin.sym} -200 620 0 0 {name=p32 lab=bn12}
C {devices/iopin.sym} -200 640 0 0 {name=p33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C0 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 230 0 1 {name=l2 sig_type=std_logic lab=bp0}
T {unit 128 fF, above 120 fF for kT/C} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l3 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 400 230 0 1 {name=l4 sig_type=std_logic lab=bn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l5 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 600 230 0 1 {name=l6 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l7 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 800 230 0 1 {name=l8 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l9 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l10 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C5 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l11 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l12 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C6 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l13 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l14 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C7 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l15 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l16 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C8 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l17 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 430 0 1 {name=l18 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l19 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 400 430 0 1 {name=l20 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C10 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 1 {name=l21 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 600 430 0 1 {name=l22 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C11 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l23 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 800 430 0 1 {name=l24 sig_type=std_logic lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C12 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l25 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l26 sig_type=std_logic lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C13 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l27 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l28 sig_type=std_logic lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C14 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l29 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l30 sig_type=std_logic lab=bp7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C15 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l31 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l32 sig_type=std_logic lab=bn7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C16 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l33 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 630 0 1 {name=l34 sig_type=std_logic lab=bp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C17 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l35 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 400 630 0 1 {name=l36 sig_type=std_logic lab=bn8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C18 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l37 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 600 630 0 1 {name=l38 sig_type=std_logic lab=bp9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C19 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l39 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 800 630 0 1 {name=l40 sig_type=std_logic lab=bn9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C20 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l41 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l42 sig_type=std_logic lab=bp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C21 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l43 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l44 sig_type=std_logic lab=bn10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C22 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l45 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l46 sig_type=std_logic lab=bp11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C23 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l47 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l48 sig_type=std_logic lab=bn11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C24 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 1 {name=l49 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 830 0 1 {name=l50 sig_type=std_logic lab=bp12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C25 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l51 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 400 830 0 1 {name=l52 sig_type=std_logic lab=bn12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C26 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l53 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 600 830 0 1 {name=l54 sig_type=std_logic lab=x1p}
T {Cint = 5 units, x1 near 0.2 V a side} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C27 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l55 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 800 830 0 1 {name=l56 sig_type=std_logic lab=x1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C28 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l57 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l58 sig_type=std_logic lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C29 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l59 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l60 sig_type=std_logic lab=x1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C30 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l61 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l62 sig_type=std_logic lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C31 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l63 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l64 sig_type=std_logic lab=x1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C32 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l65 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l66 sig_type=std_logic lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C33 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=l67 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l68 sig_type=std_logic lab=x1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C34 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l69 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l70 sig_type=std_logic lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C35 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l72 sig_type=std_logic lab=x1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=C36 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {dummy ring of an 8 x 8 array} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C37 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C38 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C39 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C40 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C41 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C42 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C43 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C44 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C45 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C46 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=C47 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C48 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C49 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C50 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=C51 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=C52 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1430 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C53 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=C54 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1400 0 0 {name=C55 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=C56 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C57 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=C58 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=C59 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=C60 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=C61 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C62 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C63 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l128 sig_type=std_logic lab=VSS}
