v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=lrst}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=sel0_l}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=rst_int_l}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=sel0}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=rst_int}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=sel1}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=sel2}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=sel3}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=sel4}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=sel5}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=sel6}
C {devices/iopin.sym} -400 -80 0 0 {name=p12 lab=sel7}
C {devices/iopin.sym} -400 -60 0 0 {name=p13 lab=sel8}
C {devices/iopin.sym} -400 -40 0 0 {name=p14 lab=sel9}
C {devices/iopin.sym} -400 -20 0 0 {name=p15 lab=sel10}
C {devices/iopin.sym} -400 0 0 0 {name=p16 lab=sel11}
C {devices/iopin.sym} -400 20 0 0 {name=p17 lab=sel12}
C {devices/iopin.sym} -400 40 0 0 {name=p18 lab=chop}
C {devices/iopin.sym} -400 60 0 0 {name=p19 lab=code0}
C {devices/iopin.sym} -400 80 0 0 {name=p20 lab=code1}
C {devices/iopin.sym} -400 100 0 0 {name=p21 lab=code2}
C {devices/iopin.sym} -400 120 0 0 {name=p22 lab=code3}
C {devices/iopin.sym} -400 140 0 0 {name=p23 lab=code4}
C {devices/iopin.sym} -400 160 0 0 {name=p24 lab=code5}
C {devices/iopin.sym} -400 180 0 0 {name=p25 lab=code6}
C {devices/iopin.sym} -400 200 0 0 {name=p26 lab=code7}
C {devices/iopin.sym} -400 220 0 0 {name=p27 lab=code8}
C {devices/iopin.sym} -400 240 0 0 {name=p28 lab=code9}
C {devices/iopin.sym} -400 260 0 0 {name=p29 lab=code10}
C {devices/iopin.sym} -400 280 0 0 {name=p30 lab=valid}
C {devices/iopin.sym} -400 300 0 0 {name=p31 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p32 lab=VSS}
T {Held levels are the logic's own in reset, sel0 and rst_int high and the rest low, so phase_gen sees no step when the holds let go.} -400 -700 0 0 0.3 0.3 {}
T {A line held low is clamped where it leaves the logic: the unpowered output cell's drain and well then sit at or near VSS, so nothing conducts.} -400 -660 0 0 0.3 0.3 {}
T {A line held high can't be pulled up there, because that would forward-bias the unpowered cell's drain into its well, so it passes a NOR with lrst.} -400 -620 0 0 0.3 0.3 {}
C {pg_nor2.sym} 0 -400 0 0 {name=xg_sel0}
C {devices/lab_pin.sym} -100 -400 0 0 {name=l1 sig_type=std_logic lab=sel0_l}
C {devices/lab_pin.sym} -100 -380 0 0 {name=l2 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l3 sig_type=std_logic lab=sel0_n}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 300 -400 0 0 {name=xd_sel0}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l6 sig_type=std_logic lab=sel0_n}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l7 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {pg_nor2.sym} 0 -200 0 0 {name=xg_rst_int}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l10 sig_type=std_logic lab=rst_int_l}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l11 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l12 sig_type=std_logic lab=rst_int_n}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 300 -200 0 0 {name=xd_rst_int}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l15 sig_type=std_logic lab=rst_int_n}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l16 sig_type=std_logic lab=rst_int}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {the NOR's series PMOS on lrst cuts the stack that a floating input could open} -76 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MC_sel1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l19 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l20 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {0.42/0.5 sinks a floating line and leaks little} 740 -388 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MC_sel2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l23 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l24 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MC_sel3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l27 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l28 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MC_sel4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l31 sig_type=std_logic lab=sel4}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l32 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MC_sel5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l35 sig_type=std_logic lab=sel5}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l36 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MC_sel6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l39 sig_type=std_logic lab=sel6}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l40 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MC_sel7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l43 sig_type=std_logic lab=sel7}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l44 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=MC_sel8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l47 sig_type=std_logic lab=sel8}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l48 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=MC_sel9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l51 sig_type=std_logic lab=sel9}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l52 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -240 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MC_sel10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l55 sig_type=std_logic lab=sel10}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l56 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=MC_sel11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l59 sig_type=std_logic lab=sel11}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l60 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MC_sel12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l63 sig_type=std_logic lab=sel12}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l64 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=MC_chop L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l67 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l68 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MC_code0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -110 0 0 {name=l71 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l72 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MC_code1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -110 0 0 {name=l75 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l76 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MC_code2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l79 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 680 80 0 0 {name=l80 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 720 110 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 80 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MC_code3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 0 {name=l83 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 880 80 0 0 {name=l84 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 920 110 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 80 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MC_code4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l87 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l88 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=MC_code5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l91 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l92 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1320 110 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MC_code6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l95 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l96 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MC_code7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 0 {name=l99 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 680 240 0 0 {name=l100 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 720 270 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 240 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MC_code8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 0 {name=l103 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} 880 240 0 0 {name=l104 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 920 270 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 240 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 240 0 0 {name=MC_code9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l107 sig_type=std_logic lab=code9}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l108 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MC_code10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l111 sig_type=std_logic lab=code10}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l112 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=MC_valid L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 210 0 0 {name=l115 sig_type=std_logic lab=valid}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l116 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l118 sig_type=std_logic lab=VSS}
