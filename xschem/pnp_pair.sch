v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pnp_pair: substrate PNP sensing pair} 20 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=e1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=e2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 120 120 0 0 {name=Q1A
model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 140 150 140 170 {lab=VSS}
C {lab_pin.sym} 140 170 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 100 120 60 120 {lab=VSS}
C {lab_pin.sym} 60 120 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 140 90 140 70 {lab=e1}
C {lab_pin.sym} 140 70 0 1 {name=l3 sig_type=std_logic lab=e1}
T {two equal units a side, IE2/IE1 = 8 sets dVEB} 20 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 330 120 0 0 {name=Q1B
model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 350 150 350 170 {lab=VSS}
C {lab_pin.sym} 350 170 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 310 120 270 120 {lab=VSS}
C {lab_pin.sym} 270 120 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 350 90 350 70 {lab=e1}
C {lab_pin.sym} 350 70 0 1 {name=l6 sig_type=std_logic lab=e1}
T {second e1 unit, for the cross-quad} 230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 540 120 0 0 {name=Q2A
model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 560 150 560 170 {lab=VSS}
C {lab_pin.sym} 560 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 520 120 480 120 {lab=VSS}
C {lab_pin.sym} 480 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 560 90 560 70 {lab=e2}
C {lab_pin.sym} 560 70 0 1 {name=l9 sig_type=std_logic lab=e2}
T {same geometry as Q1A} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 750 120 0 0 {name=Q2B
model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 770 150 770 170 {lab=VSS}
C {lab_pin.sym} 770 170 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 730 120 690 120 {lab=VSS}
C {lab_pin.sym} 690 120 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 770 90 770 70 {lab=e2}
C {lab_pin.sym} 770 70 0 1 {name=l12 sig_type=std_logic lab=e2}
T {second e2 unit, for the cross-quad} 650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 120 0 0 {name=C1
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 900 90 900 70 {lab=e1}
C {lab_pin.sym} 900 70 0 1 {name=lc1a sig_type=std_logic lab=e1}
N 900 150 900 170 {lab=VSS}
C {lab_pin.sym} 900 170 0 1 {name=lc1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 120 0 0 {name=C2
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 1100 90 1100 70 {lab=e1}
C {lab_pin.sym} 1100 70 0 1 {name=lc2a sig_type=std_logic lab=e1}
N 1100 150 1100 170 {lab=VSS}
C {lab_pin.sym} 1100 170 0 1 {name=lc2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 120 0 0 {name=C3
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 1400 90 1400 70 {lab=e2}
C {lab_pin.sym} 1400 70 0 1 {name=lc3a sig_type=std_logic lab=e2}
N 1400 150 1400 170 {lab=VSS}
C {lab_pin.sym} 1400 170 0 1 {name=lc3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 120 0 0 {name=C4
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 1600 90 1600 70 {lab=e2}
C {lab_pin.sym} 1600 70 0 1 {name=lc4a sig_type=std_logic lab=e2}
N 1600 150 1600 170 {lab=VSS}
C {lab_pin.sym} 1600 170 0 1 {name=lc4b sig_type=std_logic lab=VSS}
T {two 32 x 32 MIM a line, about 4 pF: the emitter lines stay within a few mV while a bus steps onto them} 860 180 0 0 0.2 0.2 {}
