v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota2 current-mirror OTA} -200 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=ibias}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=vref}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M0
L=0.5
W=8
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
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {wide, deep weak inversion: cascode gate 0.57 V above vref} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M1
L=8
W=2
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {iota2 diode 100 nA, 1 um fingers as the tail and sinks; vref is the CMFB reference} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M2
L=8
W=4
nf=4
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail 200 nA, four fingers} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M3
L=1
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
C {devices/lab_pin.sym} 1120 170 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {weak inversion, gm 3 uS} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M4
L=1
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l17 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched to M3} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M5
L=2
W=2
nf=2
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
C {devices/lab_pin.sym} 1720 230 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {two 1 um fingers, L=2 for ro: the outputs have no PMOS cascode} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M6
L=2
W=2
nf=2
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
C {devices/lab_pin.sym} 220 490 0 1 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {matched to M5} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 460 0 0 {name=M7
L=2
W=1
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
C {devices/lab_pin.sym} 520 490 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 460 0 0 {name=l30 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {one finger: mirror ratio 0.5 keeps the mirror pole above the crossing} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 460 0 0 {name=M8
L=2
W=1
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
C {devices/lab_pin.sym} 820 490 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 460 0 0 {name=l34 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 460 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {matched to M7} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=M9
L=4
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
C {devices/lab_pin.sym} 1120 430 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l39 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {narrow cascode: sink keeps near 0.45 V; L=4 keeps the CM pole high} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=M10
L=4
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
C {devices/lab_pin.sym} 1420 430 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l43 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {matched to M9} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 460 0 0 {name=M11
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
C {devices/lab_pin.sym} 1720 430 0 1 {name=l45 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l46 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {CMFB sink 50 nA at cmc = vref, one finger of M1} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M12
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
C {devices/lab_pin.sym} 220 690 0 1 {name=l49 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 180 720 0 0 {name=l50 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 220 750 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 720 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {matched to M11} 140 770 0 0 0.2 0.2 {}
