v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cmfb2 switched-capacitor CMFB} -200 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=phi1b}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=phi2}
C {devices/ipin.sym} -200 160 0 0 {name=p9 lab=phi2b}
C {devices/ipin.sym} -200 180 0 0 {name=p10 lab=rst}
C {devices/iopin.sym} -200 200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -200 220 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C0 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l1 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 200 230 0 1 {name=l2 sig_type=std_logic lab=outp}
T {sense 72 fF, top plate on the high-impedance cmc} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l3 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 500 230 0 1 {name=l4 sig_type=std_logic lab=outn}
T {matched to C0} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l5 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 800 230 0 1 {name=l6 sig_type=std_logic lab=op}
T {refresh 18 fF, 20% of the error a cycle} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l7 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l8 sig_type=std_logic lab=on}
T {matched to C2} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M0N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l9 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l10 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum TG at mid-rail, RC near 1 ns} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=M0P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l13 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l14 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=M2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 1 {name=l17 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 180 460 0 0 {name=l18 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 220 490 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 460 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum TG, small charge on the output} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 460 0 0 {name=M2P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 490 0 1 {name=l21 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 480 460 0 0 {name=l22 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 460 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 460 0 0 {name=M4N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l25 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 780 460 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 820 490 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as M0} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 460 0 0 {name=M4P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l29 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l30 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 460 0 0 {name=M6N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l33 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l34 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as M2} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 460 0 0 {name=M6P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l37 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l38 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 0 1 {name=l41 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 180 720 0 0 {name=l42 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 220 750 0 1 {name=l43 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 720 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {nfet alone: vref and cmc sit near 0.6 V} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 720 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 690 0 1 {name=l45 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 480 720 0 0 {name=l46 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 520 750 0 1 {name=l47 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 520 720 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum width, least charge into cmc} 440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 720 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 690 0 1 {name=l49 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 780 720 0 0 {name=l50 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 820 750 0 1 {name=l51 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 720 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as M8} 740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 720 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l53 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l54 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l55 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as M9} 1040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 720 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l57 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l58 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l59 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {preset of cmc to the sink bias while rst is high} 1340 770 0 0 0.2 0.2 {}
