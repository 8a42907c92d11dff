v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=store}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input gate, open while EN is high} 40 12 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=store}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {input gate, complement side} 240 12 0 0 0.3 0.3 {}
T {QB drives the complement line, as wide as pg_drv} 440 -48 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 sig_type=std_logic lab=store}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=store}
C {devices/lab_pin.sym} 420 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Q drives the line itself and the keeper} 640 -48 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 60 0 0 {name=l22 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 90 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 60 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=store}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {weak keeper, long so the input gate wins} 840 12 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPF L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l29 sig_type=std_logic lab=store}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l31 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {weak keeper} 1040 12 0 0 0.3 0.3 {}
