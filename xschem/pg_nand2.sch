v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=B}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {parallel pull-ups} 40 -48 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 90 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {series pair, doubled width} 40 72 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l16 sig_type=std_logic lab=VSS}
