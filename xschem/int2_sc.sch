v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {int2_sc switches and capacitors of the second integrator} -200 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=x1p}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=x1n}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=s2p}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=s2n}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=x2p}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=x2n}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=phi1}
C {devices/ipin.sym} -200 160 0 0 {name=p9 lab=phi1b}
C {devices/ipin.sym} -200 180 0 0 {name=p10 lab=phi1d}
C {devices/ipin.sym} -200 200 0 0 {name=p11 lab=phi1db}
C {devices/ipin.sym} -200 220 0 0 {name=p12 lab=phi2}
C {devices/ipin.sym} -200 240 0 0 {name=p13 lab=phi2b}
C {devices/ipin.sym} -200 260 0 0 {name=p14 lab=phi2d}
C {devices/ipin.sym} -200 280 0 0 {name=p15 lab=phi2db}
C {devices/ipin.sym} -200 300 0 0 {name=p16 lab=rst}
C {devices/ipin.sym} -200 320 0 0 {name=p17 lab=rstb}
C {devices/iopin.sym} -200 340 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -200 360 0 0 {name=p19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 200 230 0 1 {name=l2 sig_type=std_logic lab=bp}
T {C2s 50 fF, one unit} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l3 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 500 230 0 1 {name=l4 sig_type=std_logic lab=x2p}
T {C2i two units: C2s/C2i = 0.5} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l5 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 800 230 0 1 {name=l6 sig_type=std_logic lab=x2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l7 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l8 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l9 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l10 sig_type=std_logic lab=x2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l11 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l12 sig_type=std_logic lab=x2n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=M0N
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
C {devices/lab_pin.sym} 220 430 0 1 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 180 460 0 0 {name=l14 sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 220 490 0 1 {name=l15 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 220 460 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum TG: 50 fF settles in a few ns} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 460 0 0 {name=M0P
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
C {devices/lab_pin.sym} 520 490 0 1 {name=l17 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 480 460 0 0 {name=l18 sig_type=std_logic lab=phi1db}
C {devices/lab_pin.sym} 520 430 0 1 {name=l19 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 520 460 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 460 0 0 {name=M1N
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
C {devices/lab_pin.sym} 820 430 0 1 {name=l21 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 780 460 0 0 {name=l22 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 820 490 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 460 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bottom plate to vcm in phi2} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 460 0 0 {name=M1P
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
C {devices/lab_pin.sym} 1120 490 0 1 {name=l25 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l26 sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 460 0 0 {name=M2N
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
C {devices/lab_pin.sym} 1420 430 0 1 {name=l29 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {top plate opens first in phi1} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 460 0 0 {name=M2P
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
C {devices/lab_pin.sym} 1720 490 0 1 {name=l33 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l34 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=M3N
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
C {devices/lab_pin.sym} 220 690 0 1 {name=l37 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 180 720 0 0 {name=l38 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 220 750 0 1 {name=l39 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 220 720 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {to the summing node in phi2} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 720 0 0 {name=M3P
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
C {devices/lab_pin.sym} 520 750 0 1 {name=l41 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 480 720 0 0 {name=l42 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 520 690 0 1 {name=l43 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 520 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {} 440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 720 0 0 {name=M4N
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
C {devices/lab_pin.sym} 820 690 0 1 {name=l45 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 780 720 0 0 {name=l46 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 750 0 1 {name=l47 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 820 720 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {shorts C2i} 740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 720 0 0 {name=M4P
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
C {devices/lab_pin.sym} 1120 750 0 1 {name=l49 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l50 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l51 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {} 1040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 720 0 0 {name=M5N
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
C {devices/lab_pin.sym} 1420 690 0 1 {name=l53 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l54 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {both C2i plates to vcm for the CMFB preset} 1340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 720 0 0 {name=M5P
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
C {devices/lab_pin.sym} 1720 750 0 1 {name=l57 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l58 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {} 1640 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 980 0 0 {name=M6N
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
C {devices/lab_pin.sym} 220 950 0 1 {name=l61 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 180 980 0 0 {name=l62 sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l63 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 220 980 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 980 0 0 {name=M6P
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
C {devices/lab_pin.sym} 520 1010 0 1 {name=l65 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 480 980 0 0 {name=l66 sig_type=std_logic lab=phi1db}
C {devices/lab_pin.sym} 520 950 0 1 {name=l67 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 520 980 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {} 440 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 980 0 0 {name=M7N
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
C {devices/lab_pin.sym} 820 950 0 1 {name=l69 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 780 980 0 0 {name=l70 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 980 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {} 740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 980 0 0 {name=M7P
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
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l73 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l74 sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {} 1040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 980 0 0 {name=M8N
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
C {devices/lab_pin.sym} 1420 950 0 1 {name=l77 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l78 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l79 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {} 1340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 980 0 0 {name=M8P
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
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l81 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l82 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1720 950 0 1 {name=l83 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 980 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {} 1640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1240 0 0 {name=M9N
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
C {devices/lab_pin.sym} 220 1210 0 1 {name=l85 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l86 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l87 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {} 140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1240 0 0 {name=M9P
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
C {devices/lab_pin.sym} 520 1270 0 1 {name=l89 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 480 1240 0 0 {name=l90 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l91 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 520 1240 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {} 440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1240 0 0 {name=M10N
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
C {devices/lab_pin.sym} 820 1210 0 1 {name=l93 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l94 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l95 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 820 1240 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {} 740 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1240 0 0 {name=M10P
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
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l97 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=l98 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1120 1210 0 1 {name=l99 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1120 1240 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {} 1040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1240 0 0 {name=M11N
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
C {devices/lab_pin.sym} 1420 1210 0 1 {name=l101 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l102 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l103 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {} 1340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1240 0 0 {name=M11P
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
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l105 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l106 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1720 1210 0 1 {name=l107 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 1240 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {} 1640 1290 0 0 0.2 0.2 {}
