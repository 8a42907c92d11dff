v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota1 current-mirror OTA} -200 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M0
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {iota1 diode 250 nA, L=8 as tail and sinks} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M1
L=8
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 500 nA, two fingers of M0} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {weak inversion, gm 6.5 uS; pair sigma(Vos) 2.4 mV} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l13 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to M2} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M4
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {regular pfet: a quarter of the lvt gds at 0.3 V; small area for the mirror pole} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M5
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matched to M4} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M6
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 490 0 1 {name=l25 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {mirror ratio 1 for phase margin in hold} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 460 0 0 {name=M7
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 490 0 1 {name=l29 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 480 460 0 0 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matched to M6} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 460 0 0 {name=M8
L=2
W=4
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
C {devices/lab_pin.sym} 820 490 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 460 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 430 0 1 {name=l35 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 820 460 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {lvt cascode, wide for low VSG so M6 keeps 0.28 V} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 460 0 0 {name=M9
L=2
W=4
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
C {devices/lab_pin.sym} 1120 490 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l39 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matched to M8} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=M10
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l43 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {cascode, gm/gds near 170} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 460 0 0 {name=M11
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l47 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matched to M10} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M12
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 0 1 {name=l49 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 180 720 0 0 {name=l50 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 750 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 720 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {CMFB sink 250 nA at cmc = ibias, L=8 for ro at 0.2 V} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=M13
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 690 0 1 {name=l53 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 480 720 0 0 {name=l54 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 520 750 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {matched to M12} 440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M14
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 690 0 1 {name=l57 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 780 720 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 750 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 720 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {125 nA, half of M0} 740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 720 0 0 {name=M15
L=12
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
C {devices/lab_pin.sym} 1120 750 0 1 {name=l61 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {long diode, moderate inversion: VSG about 0.28 V above M8} 1040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 720 0 0 {name=M16
L=12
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
C {devices/lab_pin.sym} 1420 750 0 1 {name=l65 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {copy of M15, 125 nA into M17 and M18} 1340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=M17
L=15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l69 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l70 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {two in series act as one L=30 diode, VGS near 0.82 V} 1640 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M18
L=15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 950 0 1 {name=l73 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 980 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 980 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {lower half of the L=30 diode} 140 1030 0 0 0.2 0.2 {}
