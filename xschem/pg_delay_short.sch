v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1 L=140 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {1.0 Mohm with about 55 fF: about 50 ns at tt} 30 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {MIM 5 x 5 um: the latch hold-off after phi2d, kept above 20 ns at every corner} 230 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l7 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {long receiver limits crowbar current on the slow edge} 440 -48 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 380 60 0 0 {name=l11 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 420 90 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 60 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l15 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 60 0 0 {name=l19 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 620 90 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 60 0 0 {name=l21 sig_type=std_logic lab=VSS}
