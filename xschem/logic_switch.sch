v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vddl}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=lrst}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {pg_inv.sym} 0 -600 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 100 -600 0 0 {name=l2 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -40 -540 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -540 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=MGP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l6 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -660 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {turns the switch off within a few ns} 340 -648 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=MGN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -540 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {weak pull-down ramps the gate, which limits the in-rush into vddl} 340 -528 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MSW L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l13 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {L = 0.35 leaks 0.4 pA/um at ff, 70 C, against 19 nA/um at L = 0.15; 400 um gives about 25 ohm at ss, 1.62 V, 0 C, which keeps vddl within 3% through the worst clock edge} 740 -588 0 0 0.3 0.3 {}
C {pg_nand2.sym} 0 -200 0 0 {name=x2}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l17 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l19 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {low once vddl has passed about half of VDD and pd is low} -76 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l22 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l23 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -200 0 0 {name=RD L=700 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l26 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l27 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {5 Mohm with the 410 fF below: the reset lets go 0.8 to 1.4 us after vddl has reached 95%} 530 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=CD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l29 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {MIM 14 x 14 um} 730 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MDN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l31 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l32 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {discharges hold at once, so the reset asserts with pd} 340 -88 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MRP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l35 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l36 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {long receiver limits crowbar current on the slow edge} 940 -248 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MRN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l39 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l40 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {pg_inv.sym} 1200 -200 0 0 {name=x3}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l43 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l44 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1160 -140 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -140 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1500 -200 0 0 {name=x4}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=l47 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l48 sig_type=std_logic lab=lrst}
C {devices/lab_pin.sym} 1460 -140 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -140 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {drives the logic's reset and the 27 output holds} 1424 -110 0 0 0.3 0.3 {}
