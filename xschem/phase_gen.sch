v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=bs}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=bsb}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=sel_in0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=sel_in1}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=sel_in2}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=sel_in3}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=sel_in4}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=sel_in5}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=sel_in6}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=sel_in7}
C {devices/ipin.sym} -400 -60 0 0 {name=p13 lab=sel_in8}
C {devices/ipin.sym} -400 -40 0 0 {name=p14 lab=sel_in9}
C {devices/ipin.sym} -400 -20 0 0 {name=p15 lab=sel_in10}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=sel_in11}
C {devices/ipin.sym} -400 20 0 0 {name=p17 lab=sel_in12}
C {devices/ipin.sym} -400 40 0 0 {name=p18 lab=chop_in}
C {devices/ipin.sym} -400 60 0 0 {name=p19 lab=rst_in}
C {devices/opin.sym} -400 80 0 0 {name=p20 lab=phi1}
C {devices/opin.sym} -400 100 0 0 {name=p21 lab=phi1b}
C {devices/opin.sym} -400 120 0 0 {name=p22 lab=phi1d}
C {devices/opin.sym} -400 140 0 0 {name=p23 lab=phi1db}
C {devices/opin.sym} -400 160 0 0 {name=p24 lab=phi2}
C {devices/opin.sym} -400 180 0 0 {name=p25 lab=phi2b}
C {devices/opin.sym} -400 200 0 0 {name=p26 lab=phi2d}
C {devices/opin.sym} -400 220 0 0 {name=p27 lab=phi2db}
C {devices/opin.sym} -400 240 0 0 {name=p28 lab=dsamp}
C {devices/opin.sym} -400 260 0 0 {name=p29 lab=dsampb}
C {devices/opin.sym} -400 280 0 0 {name=p30 lab=dmove}
C {devices/opin.sym} -400 300 0 0 {name=p31 lab=dmoveb}
C {devices/opin.sym} -400 320 0 0 {name=p32 lab=vsamp}
C {devices/opin.sym} -400 340 0 0 {name=p33 lab=vsampb}
C {devices/opin.sym} -400 360 0 0 {name=p34 lab=vmove}
C {devices/opin.sym} -400 380 0 0 {name=p35 lab=vmoveb}
C {devices/opin.sym} -400 400 0 0 {name=p36 lab=phic}
C {devices/opin.sym} -400 420 0 0 {name=p37 lab=sel0}
C {devices/opin.sym} -400 440 0 0 {name=p38 lab=sel1}
C {devices/opin.sym} -400 460 0 0 {name=p39 lab=sel2}
C {devices/opin.sym} -400 480 0 0 {name=p40 lab=sel3}
C {devices/opin.sym} -400 500 0 0 {name=p41 lab=sel4}
C {devices/opin.sym} -400 520 0 0 {name=p42 lab=sel5}
C {devices/opin.sym} -400 540 0 0 {name=p43 lab=sel6}
C {devices/opin.sym} -400 560 0 0 {name=p44 lab=sel7}
C {devices/opin.sym} -400 580 0 0 {name=p45 lab=sel8}
C {devices/opin.sym} -400 600 0 0 {name=p46 lab=sel9}
C {devices/opin.sym} -400 620 0 0 {name=p47 lab=sel10}
C {devices/opin.sym} -400 640 0 0 {name=p48 lab=sel11}
C {devices/opin.sym} -400 660 0 0 {name=p49 lab=sel12}
C {devices/opin.sym} -400 680 0 0 {name=p50 lab=selb0}
C {devices/opin.sym} -400 700 0 0 {name=p51 lab=selb1}
C {devices/opin.sym} -400 720 0 0 {name=p52 lab=selb2}
C {devices/opin.sym} -400 740 0 0 {name=p53 lab=selb3}
C {devices/opin.sym} -400 760 0 0 {name=p54 lab=selb4}
C {devices/opin.sym} -400 780 0 0 {name=p55 lab=selb5}
C {devices/opin.sym} -400 800 0 0 {name=p56 lab=selb6}
C {devices/opin.sym} -400 820 0 0 {name=p57 lab=selb7}
C {devices/opin.sym} -400 840 0 0 {name=p58 lab=selb8}
C {devices/opin.sym} -400 860 0 0 {name=p59 lab=selb9}
C {devices/opin.sym} -400 880 0 0 {name=p60 lab=selb10}
C {devices/opin.sym} -400 900 0 0 {name=p61 lab=selb11}
C {devices/opin.sym} -400 920 0 0 {name=p62 lab=selb12}
C {devices/opin.sym} -400 940 0 0 {name=p63 lab=chop}
C {devices/opin.sym} -400 960 0 0 {name=p64 lab=chopb}
C {devices/opin.sym} -400 980 0 0 {name=p65 lab=rst}
C {devices/opin.sym} -400 1000 0 0 {name=p66 lab=rstb}
C {devices/iopin.sym} -400 1020 0 0 {name=p67 lab=VDD}
C {devices/iopin.sym} -400 1040 0 0 {name=p68 lab=VSS}
C {pg_inv.sym} 400 0 0 0 {name=x1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l2 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 360 60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {pg_inv.sym} 800 0 0 0 {name=x2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 900 0 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 760 60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {clock input} 760 -60 0 0 0.3 0.3 {}
C {pg_inv.sym} 1200 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l10 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {pg_nor3.sym} 1600 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l14 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l15 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l16 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {phi1 waits for phi2d} 1560 -60 0 0 0.3 0.3 {}
C {pg_nor3.sym} 2000 0 0 0 {name=x5}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l19 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l20 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l22 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {phi2 waits for phi1d plus the decision gap} 1960 -60 0 0 0.3 0.3 {}
C {pg_delay.sym} 2400 0 0 0 {name=x6}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l25 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 2360 60 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bottom-plate delay} 2360 -60 0 0 0.3 0.3 {}
C {pg_delay.sym} 2800 0 0 0 {name=x7}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l29 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l30 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2760 60 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {decision gap} 2760 -60 0 0 0.3 0.3 {}
C {pg_delay.sym} 0 300 0 0 {name=x8}
C {devices/lab_pin.sym} -100 300 0 0 {name=l33 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 100 300 0 0 {name=l34 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} -40 360 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 360 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {bottom-plate delay} -40 240 0 0 0.3 0.3 {}
C {pg_inv.sym} 1600 300 0 0 {name=x12}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l51 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l52 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1560 360 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 360 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {latches open with phi1d, while every unit samples} 1560 240 0 0 0.3 0.3 {}
C {pg_drv.sym} 2000 300 0 0 {name=x13}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l55 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l56 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1960 360 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 360 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {pg_nor3.sym} 2400 300 0 0 {name=x14}
C {devices/lab_pin.sym} 2300 300 0 0 {name=l59 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2300 320 0 0 {name=l60 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l61 sig_type=std_logic lab=phic_raw}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 340 0 0 {name=l62a sig_type=std_logic lab=pd}
T {comparator clock after phi1d falls; pd holds the comparator in reset} 2360 240 0 0 0.3 0.3 {}
C {pg_drv.sym} 2800 300 0 0 {name=x15}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l64 sig_type=std_logic lab=phic_raw}
C {devices/lab_pin.sym} 2900 300 0 0 {name=l65 sig_type=std_logic lab=phicb}
C {devices/lab_pin.sym} 2760 360 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 360 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 600 0 0 {name=x16}
C {devices/lab_pin.sym} -100 600 0 0 {name=l68 sig_type=std_logic lab=phicb}
C {devices/lab_pin.sym} 100 600 0 0 {name=l69 sig_type=std_logic lab=phic}
C {devices/lab_pin.sym} -40 660 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 660 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2400 600 0 0 {name=x22}
C {devices/lab_pin.sym} 2300 600 0 0 {name=l96 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l97 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 2360 660 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 660 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2800 600 0 0 {name=x23}
C {devices/lab_pin.sym} 2700 600 0 0 {name=l100 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 2900 600 0 0 {name=l101 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 2760 660 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 660 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 900 0 0 {name=x24}
C {devices/lab_pin.sym} -100 900 0 0 {name=l104 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 100 900 0 0 {name=l105 sig_type=std_logic lab=phi1db}
C {devices/lab_pin.sym} -40 960 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 960 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 400 900 0 0 {name=x25}
C {devices/lab_pin.sym} 300 900 0 0 {name=l108 sig_type=std_logic lab=phi1db}
C {devices/lab_pin.sym} 500 900 0 0 {name=l109 sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 360 960 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 960 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 800 900 0 0 {name=x26}
C {devices/lab_pin.sym} 700 900 0 0 {name=l112 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 900 900 0 0 {name=l113 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 760 960 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 960 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1200 900 0 0 {name=x27}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l116 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l117 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1160 960 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1600 900 0 0 {name=x28}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l120 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l121 sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 1560 960 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 960 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2000 900 0 0 {name=x29}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l124 sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l125 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 1960 960 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 960 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2400 900 0 0 {name=x30}
C {devices/lab_pin.sym} 2300 900 0 0 {name=l128 sig_type=std_logic lab=dsamp_raw}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l129 sig_type=std_logic lab=dsampb}
C {devices/lab_pin.sym} 2360 960 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 960 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2800 900 0 0 {name=x31}
C {devices/lab_pin.sym} 2700 900 0 0 {name=l132 sig_type=std_logic lab=dsampb}
C {devices/lab_pin.sym} 2900 900 0 0 {name=l133 sig_type=std_logic lab=dsamp}
C {devices/lab_pin.sym} 2760 960 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 960 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 1200 0 0 {name=x32}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l136 sig_type=std_logic lab=vsamp_raw}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l137 sig_type=std_logic lab=vsampb}
C {devices/lab_pin.sym} -40 1260 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1260 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 400 1200 0 0 {name=x33}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l140 sig_type=std_logic lab=vsampb}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l141 sig_type=std_logic lab=vsamp}
C {devices/lab_pin.sym} 360 1260 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 2400 1200 0 0 {name=x38}
C {devices/lab_pin.sym} 2300 1200 0 0 {name=l160 sig_type=std_logic lab=sel_in0}
C {devices/lab_pin.sym} 2300 1220 0 0 {name=l161 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2300 1240 0 0 {name=l162 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l163 sig_type=std_logic lab=selq0}
C {devices/lab_pin.sym} 2500 1220 0 0 {name=l164 sig_type=std_logic lab=selqb0}
C {devices/lab_pin.sym} 2360 1300 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 1300 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {sel latch} 2360 1140 0 0 0.3 0.3 {}
C {pg_drv.sym} 2800 1200 0 0 {name=x39}
C {devices/lab_pin.sym} 2700 1200 0 0 {name=l167 sig_type=std_logic lab=selqb0}
C {devices/lab_pin.sym} 2900 1200 0 0 {name=l168 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 2760 1260 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 1260 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 1500 0 0 {name=x40}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l171 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l172 sig_type=std_logic lab=selb0}
C {devices/lab_pin.sym} -40 1560 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1560 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 400 1500 0 0 {name=x41}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l175 sig_type=std_logic lab=sel_in1}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l176 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l177 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l178 sig_type=std_logic lab=selq1}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l179 sig_type=std_logic lab=selqb1}
C {devices/lab_pin.sym} 360 1600 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 800 1500 0 0 {name=x42}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l182 sig_type=std_logic lab=selqb1}
C {devices/lab_pin.sym} 900 1500 0 0 {name=l183 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1560 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1200 1500 0 0 {name=x43}
C {devices/lab_pin.sym} 1100 1500 0 0 {name=l186 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l187 sig_type=std_logic lab=selb1}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1560 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 1600 1500 0 0 {name=x44}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l190 sig_type=std_logic lab=sel_in2}
C {devices/lab_pin.sym} 1500 1520 0 0 {name=l191 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1500 1540 0 0 {name=l192 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l193 sig_type=std_logic lab=selq2}
C {devices/lab_pin.sym} 1700 1520 0 0 {name=l194 sig_type=std_logic lab=selqb2}
C {devices/lab_pin.sym} 1560 1600 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 1600 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2000 1500 0 0 {name=x45}
C {devices/lab_pin.sym} 1900 1500 0 0 {name=l197 sig_type=std_logic lab=selqb2}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l198 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 1960 1560 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2400 1500 0 0 {name=x46}
C {devices/lab_pin.sym} 2300 1500 0 0 {name=l201 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 2500 1500 0 0 {name=l202 sig_type=std_logic lab=selb2}
C {devices/lab_pin.sym} 2360 1560 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 1560 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 2800 1500 0 0 {name=x47}
C {devices/lab_pin.sym} 2700 1500 0 0 {name=l205 sig_type=std_logic lab=sel_in3}
C {devices/lab_pin.sym} 2700 1520 0 0 {name=l206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2700 1540 0 0 {name=l207 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2900 1500 0 0 {name=l208 sig_type=std_logic lab=selq3}
C {devices/lab_pin.sym} 2900 1520 0 0 {name=l209 sig_type=std_logic lab=selqb3}
C {devices/lab_pin.sym} 2760 1600 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 1600 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 1800 0 0 {name=x48}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l212 sig_type=std_logic lab=selqb3}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l213 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} -40 1860 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1860 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 400 1800 0 0 {name=x49}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l216 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l217 sig_type=std_logic lab=selb3}
C {devices/lab_pin.sym} 360 1860 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1860 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 800 1800 0 0 {name=x50}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l220 sig_type=std_logic lab=sel_in4}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l221 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 1840 0 0 {name=l222 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l223 sig_type=std_logic lab=selq4}
C {devices/lab_pin.sym} 900 1820 0 0 {name=l224 sig_type=std_logic lab=selqb4}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1200 1800 0 0 {name=x51}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l227 sig_type=std_logic lab=selqb4}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l228 sig_type=std_logic lab=sel4}
C {devices/lab_pin.sym} 1160 1860 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1860 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1600 1800 0 0 {name=x52}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l231 sig_type=std_logic lab=sel4}
C {devices/lab_pin.sym} 1700 1800 0 0 {name=l232 sig_type=std_logic lab=selb4}
C {devices/lab_pin.sym} 1560 1860 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 1860 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 2000 1800 0 0 {name=x53}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l235 sig_type=std_logic lab=sel_in5}
C {devices/lab_pin.sym} 1900 1820 0 0 {name=l236 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1900 1840 0 0 {name=l237 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l238 sig_type=std_logic lab=selq5}
C {devices/lab_pin.sym} 2100 1820 0 0 {name=l239 sig_type=std_logic lab=selqb5}
C {devices/lab_pin.sym} 1960 1900 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 1900 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2400 1800 0 0 {name=x54}
C {devices/lab_pin.sym} 2300 1800 0 0 {name=l242 sig_type=std_logic lab=selqb5}
C {devices/lab_pin.sym} 2500 1800 0 0 {name=l243 sig_type=std_logic lab=sel5}
C {devices/lab_pin.sym} 2360 1860 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 1860 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2800 1800 0 0 {name=x55}
C {devices/lab_pin.sym} 2700 1800 0 0 {name=l246 sig_type=std_logic lab=sel5}
C {devices/lab_pin.sym} 2900 1800 0 0 {name=l247 sig_type=std_logic lab=selb5}
C {devices/lab_pin.sym} 2760 1860 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 1860 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 0 2100 0 0 {name=x56}
C {devices/lab_pin.sym} -100 2100 0 0 {name=l250 sig_type=std_logic lab=sel_in6}
C {devices/lab_pin.sym} -100 2120 0 0 {name=l251 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100 2140 0 0 {name=l252 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 100 2100 0 0 {name=l253 sig_type=std_logic lab=selq6}
C {devices/lab_pin.sym} 100 2120 0 0 {name=l254 sig_type=std_logic lab=selqb6}
C {devices/lab_pin.sym} -40 2200 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2200 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 400 2100 0 0 {name=x57}
C {devices/lab_pin.sym} 300 2100 0 0 {name=l257 sig_type=std_logic lab=selqb6}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l258 sig_type=std_logic lab=sel6}
C {devices/lab_pin.sym} 360 2160 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 2160 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 800 2100 0 0 {name=x58}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l261 sig_type=std_logic lab=sel6}
C {devices/lab_pin.sym} 900 2100 0 0 {name=l262 sig_type=std_logic lab=selb6}
C {devices/lab_pin.sym} 760 2160 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2160 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 1200 2100 0 0 {name=x59}
C {devices/lab_pin.sym} 1100 2100 0 0 {name=l265 sig_type=std_logic lab=sel_in7}
C {devices/lab_pin.sym} 1100 2120 0 0 {name=l266 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 2140 0 0 {name=l267 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1300 2100 0 0 {name=l268 sig_type=std_logic lab=selq7}
C {devices/lab_pin.sym} 1300 2120 0 0 {name=l269 sig_type=std_logic lab=selqb7}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1600 2100 0 0 {name=x60}
C {devices/lab_pin.sym} 1500 2100 0 0 {name=l272 sig_type=std_logic lab=selqb7}
C {devices/lab_pin.sym} 1700 2100 0 0 {name=l273 sig_type=std_logic lab=sel7}
C {devices/lab_pin.sym} 1560 2160 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 2160 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2000 2100 0 0 {name=x61}
C {devices/lab_pin.sym} 1900 2100 0 0 {name=l276 sig_type=std_logic lab=sel7}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l277 sig_type=std_logic lab=selb7}
C {devices/lab_pin.sym} 1960 2160 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 2160 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 2400 2100 0 0 {name=x62}
C {devices/lab_pin.sym} 2300 2100 0 0 {name=l280 sig_type=std_logic lab=sel_in8}
C {devices/lab_pin.sym} 2300 2120 0 0 {name=l281 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2300 2140 0 0 {name=l282 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2500 2100 0 0 {name=l283 sig_type=std_logic lab=selq8}
C {devices/lab_pin.sym} 2500 2120 0 0 {name=l284 sig_type=std_logic lab=selqb8}
C {devices/lab_pin.sym} 2360 2200 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2200 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2800 2100 0 0 {name=x63}
C {devices/lab_pin.sym} 2700 2100 0 0 {name=l287 sig_type=std_logic lab=selqb8}
C {devices/lab_pin.sym} 2900 2100 0 0 {name=l288 sig_type=std_logic lab=sel8}
C {devices/lab_pin.sym} 2760 2160 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 2160 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 2400 0 0 {name=x64}
C {devices/lab_pin.sym} -100 2400 0 0 {name=l291 sig_type=std_logic lab=sel8}
C {devices/lab_pin.sym} 100 2400 0 0 {name=l292 sig_type=std_logic lab=selb8}
C {devices/lab_pin.sym} -40 2460 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2460 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 400 2400 0 0 {name=x65}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l295 sig_type=std_logic lab=sel_in9}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l296 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 300 2440 0 0 {name=l297 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l298 sig_type=std_logic lab=selq9}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l299 sig_type=std_logic lab=selqb9}
C {devices/lab_pin.sym} 360 2500 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 2500 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 800 2400 0 0 {name=x66}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l302 sig_type=std_logic lab=selqb9}
C {devices/lab_pin.sym} 900 2400 0 0 {name=l303 sig_type=std_logic lab=sel9}
C {devices/lab_pin.sym} 760 2460 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2460 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1200 2400 0 0 {name=x67}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l306 sig_type=std_logic lab=sel9}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=l307 sig_type=std_logic lab=selb9}
C {devices/lab_pin.sym} 1160 2460 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 2460 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 1600 2400 0 0 {name=x68}
C {devices/lab_pin.sym} 1500 2400 0 0 {name=l310 sig_type=std_logic lab=sel_in10}
C {devices/lab_pin.sym} 1500 2420 0 0 {name=l311 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1500 2440 0 0 {name=l312 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 2400 0 0 {name=l313 sig_type=std_logic lab=selq10}
C {devices/lab_pin.sym} 1700 2420 0 0 {name=l314 sig_type=std_logic lab=selqb10}
C {devices/lab_pin.sym} 1560 2500 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 2500 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2000 2400 0 0 {name=x69}
C {devices/lab_pin.sym} 1900 2400 0 0 {name=l317 sig_type=std_logic lab=selqb10}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l318 sig_type=std_logic lab=sel10}
C {devices/lab_pin.sym} 1960 2460 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 2460 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2400 2400 0 0 {name=x70}
C {devices/lab_pin.sym} 2300 2400 0 0 {name=l321 sig_type=std_logic lab=sel10}
C {devices/lab_pin.sym} 2500 2400 0 0 {name=l322 sig_type=std_logic lab=selb10}
C {devices/lab_pin.sym} 2360 2460 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2460 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 2800 2400 0 0 {name=x71}
C {devices/lab_pin.sym} 2700 2400 0 0 {name=l325 sig_type=std_logic lab=sel_in11}
C {devices/lab_pin.sym} 2700 2420 0 0 {name=l326 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2700 2440 0 0 {name=l327 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2900 2400 0 0 {name=l328 sig_type=std_logic lab=selq11}
C {devices/lab_pin.sym} 2900 2420 0 0 {name=l329 sig_type=std_logic lab=selqb11}
C {devices/lab_pin.sym} 2760 2500 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 2500 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 0 2700 0 0 {name=x72}
C {devices/lab_pin.sym} -100 2700 0 0 {name=l332 sig_type=std_logic lab=selqb11}
C {devices/lab_pin.sym} 100 2700 0 0 {name=l333 sig_type=std_logic lab=sel11}
C {devices/lab_pin.sym} -40 2760 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2760 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 400 2700 0 0 {name=x73}
C {devices/lab_pin.sym} 300 2700 0 0 {name=l336 sig_type=std_logic lab=sel11}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l337 sig_type=std_logic lab=selb11}
C {devices/lab_pin.sym} 360 2760 0 0 {name=l338 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 2760 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 800 2700 0 0 {name=x74}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l340 sig_type=std_logic lab=sel_in12}
C {devices/lab_pin.sym} 700 2720 0 0 {name=l341 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 2740 0 0 {name=l342 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 900 2700 0 0 {name=l343 sig_type=std_logic lab=selq12}
C {devices/lab_pin.sym} 900 2720 0 0 {name=l344 sig_type=std_logic lab=selqb12}
C {devices/lab_pin.sym} 760 2800 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1200 2700 0 0 {name=x75}
C {devices/lab_pin.sym} 1100 2700 0 0 {name=l347 sig_type=std_logic lab=selqb12}
C {devices/lab_pin.sym} 1300 2700 0 0 {name=l348 sig_type=std_logic lab=sel12}
C {devices/lab_pin.sym} 1160 2760 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 2760 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1600 2700 0 0 {name=x76}
C {devices/lab_pin.sym} 1500 2700 0 0 {name=l351 sig_type=std_logic lab=sel12}
C {devices/lab_pin.sym} 1700 2700 0 0 {name=l352 sig_type=std_logic lab=selb12}
C {devices/lab_pin.sym} 1560 2760 0 0 {name=l353 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 2760 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 2000 2700 0 0 {name=x77}
C {devices/lab_pin.sym} 1900 2700 0 0 {name=l355 sig_type=std_logic lab=chop_in}
C {devices/lab_pin.sym} 1900 2720 0 0 {name=l356 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1900 2740 0 0 {name=l357 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l358 sig_type=std_logic lab=chopq}
C {devices/lab_pin.sym} 2100 2720 0 0 {name=l359 sig_type=std_logic lab=chopqb}
C {devices/lab_pin.sym} 1960 2800 0 0 {name=l360 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 2800 0 0 {name=l361 sig_type=std_logic lab=VSS}
T {chop latch} 1960 2640 0 0 0.3 0.3 {}
C {pg_drv.sym} 2400 2700 0 0 {name=x78}
C {devices/lab_pin.sym} 2300 2700 0 0 {name=l362 sig_type=std_logic lab=chopqb}
C {devices/lab_pin.sym} 2500 2700 0 0 {name=l363 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 2360 2760 0 0 {name=l364 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 2760 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 2800 2700 0 0 {name=x79}
C {devices/lab_pin.sym} 2700 2700 0 0 {name=l366 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 2900 2700 0 0 {name=l367 sig_type=std_logic lab=chopb}
C {devices/lab_pin.sym} 2760 2760 0 0 {name=l368 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 2760 0 0 {name=l369 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 0 3000 0 0 {name=x80}
C {devices/lab_pin.sym} -100 3000 0 0 {name=l370 sig_type=std_logic lab=rst_in}
C {devices/lab_pin.sym} -100 3020 0 0 {name=l371 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100 3040 0 0 {name=l372 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 100 3000 0 0 {name=l373 sig_type=std_logic lab=rstq}
C {devices/lab_pin.sym} 100 3020 0 0 {name=l374 sig_type=std_logic lab=rstqb}
C {devices/lab_pin.sym} -40 3100 0 0 {name=l375 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3100 0 0 {name=l376 sig_type=std_logic lab=VSS}
T {reset latch, forced open in power-down} -40 2940 0 0 0.3 0.3 {}
C {pg_nand2.sym} 400 3000 0 0 {name=x81}
C {devices/lab_pin.sym} 300 3000 0 0 {name=l377 sig_type=std_logic lab=rstq}
C {devices/lab_pin.sym} 300 3020 0 0 {name=l378 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l379 sig_type=std_logic lab=rst_raw}
C {devices/lab_pin.sym} 360 3080 0 0 {name=l380 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 3080 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 800 3000 0 0 {name=x82}
C {devices/lab_pin.sym} 700 3000 0 0 {name=l382 sig_type=std_logic lab=rst_raw}
C {devices/lab_pin.sym} 900 3000 0 0 {name=l383 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 760 3060 0 0 {name=l384 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 3060 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1200 3000 0 0 {name=x83}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=l386 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1300 3000 0 0 {name=l387 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1160 3060 0 0 {name=l388 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 3060 0 0 {name=l389 sig_type=std_logic lab=VSS}
C {pg_nor2.sym} 0 3300 0 0 {name=xh1}
C {devices/lab_pin.sym} -100 3300 0 0 {name=lb1 sig_type=std_logic lab=phicb}
C {devices/lab_pin.sym} -100 3320 0 0 {name=lb2 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 100 3300 0 0 {name=lb3 sig_type=std_logic lab=hen}
C {devices/lab_pin.sym} -40 3380 0 0 {name=lb4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3380 0 0 {name=lb5 sig_type=std_logic lab=VSS}
T {decision window: from phic until phi2} -40 3240 0 0 0.3 0.3 {}
C {pg_inv.sym} 400 3300 0 0 {name=xh2}
C {devices/lab_pin.sym} 300 3300 0 0 {name=lb6 sig_type=std_logic lab=hen}
C {devices/lab_pin.sym} 500 3300 0 0 {name=lb7 sig_type=std_logic lab=henb}
C {devices/lab_pin.sym} 360 3360 0 0 {name=lb8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 3360 0 0 {name=lb9 sig_type=std_logic lab=VSS}
C {pg_latch.sym} 800 3300 0 0 {name=xh3}
C {devices/lab_pin.sym} 700 3300 0 0 {name=lb10 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 700 3320 0 0 {name=lb11 sig_type=std_logic lab=hen}
C {devices/lab_pin.sym} 700 3340 0 0 {name=lb12 sig_type=std_logic lab=henb}
C {devices/lab_pin.sym} 900 3300 0 0 {name=lb13 sig_type=std_logic lab=bsh}
C {devices/lab_pin.sym} 900 3320 0 0 {name=lb14 sig_type=std_logic lab=bshb}
C {devices/lab_pin.sym} 760 3400 0 0 {name=lb15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 3400 0 0 {name=lb16 sig_type=std_logic lab=VSS}
T {held decision for the bus lines} 760 3240 0 0 0.3 0.3 {}
C {pg_nor2.sym} 1200 3300 0 0 {name=xb1}
C {devices/lab_pin.sym} 1100 3300 0 0 {name=lb17 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1100 3320 0 0 {name=lb18 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1300 3300 0 0 {name=lb19 sig_type=std_logic lab=p2off}
C {devices/lab_pin.sym} 1160 3380 0 0 {name=lb20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 3380 0 0 {name=lb21 sig_type=std_logic lab=VSS}
T {low from phi2 until phi2d has fallen} 1160 3240 0 0 0.3 0.3 {}
C {pg_nand2.sym} 0 3600 0 0 {name=xb2}
C {devices/lab_pin.sym} -100 3600 0 0 {name=lb22 sig_type=std_logic lab=p2off}
C {devices/lab_pin.sym} -100 3620 0 0 {name=lb23 sig_type=std_logic lab=dmoveb}
C {devices/lab_pin.sym} 100 3600 0 0 {name=lb24 sig_type=std_logic lab=dreq}
C {devices/lab_pin.sym} -40 3680 0 0 {name=lb25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3680 0 0 {name=lb26 sig_type=std_logic lab=VSS}
T {dsamp opens for a move and closes after dmove} -40 3540 0 0 0.3 0.3 {}
C {pg_nand2.sym} 400 3600 0 0 {name=xb3}
C {devices/lab_pin.sym} 300 3600 0 0 {name=lb27 sig_type=std_logic lab=bshb}
C {devices/lab_pin.sym} 300 3620 0 0 {name=lb28 sig_type=std_logic lab=dreq}
C {devices/lab_pin.sym} 500 3600 0 0 {name=lb29 sig_type=std_logic lab=dsamp_raw}
C {devices/lab_pin.sym} 360 3680 0 0 {name=lb30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 3680 0 0 {name=lb31 sig_type=std_logic lab=VSS}
C {pg_nor3.sym} 800 3600 0 0 {name=xb4}
C {devices/lab_pin.sym} 700 3600 0 0 {name=lb32 sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 700 3620 0 0 {name=lb33 sig_type=std_logic lab=bsh}
C {devices/lab_pin.sym} 700 3640 0 0 {name=lb34 sig_type=std_logic lab=dsamp}
C {devices/lab_pin.sym} 900 3600 0 0 {name=lb35 sig_type=std_logic lab=dmove_raw}
C {devices/lab_pin.sym} 760 3700 0 0 {name=lb36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 3700 0 0 {name=lb37 sig_type=std_logic lab=VSS}
T {dmove waits for dsamp to open} 760 3540 0 0 0.3 0.3 {}
C {pg_drv.sym} 1200 3600 0 0 {name=x34}
C {devices/lab_pin.sym} 1100 3600 0 0 {name=lb38 sig_type=std_logic lab=dmove_raw}
C {devices/lab_pin.sym} 1300 3600 0 0 {name=lb39 sig_type=std_logic lab=dmoveb}
C {devices/lab_pin.sym} 1160 3660 0 0 {name=lb40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 3660 0 0 {name=lb41 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1600 3600 0 0 {name=x35}
C {devices/lab_pin.sym} 1500 3600 0 0 {name=lb42 sig_type=std_logic lab=dmoveb}
C {devices/lab_pin.sym} 1700 3600 0 0 {name=lb43 sig_type=std_logic lab=dmove}
C {devices/lab_pin.sym} 1560 3660 0 0 {name=lb44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 3660 0 0 {name=lb45 sig_type=std_logic lab=VSS}
C {pg_nand2.sym} 0 3900 0 0 {name=xb5}
C {devices/lab_pin.sym} -100 3900 0 0 {name=lb46 sig_type=std_logic lab=p2off}
C {devices/lab_pin.sym} -100 3920 0 0 {name=lb47 sig_type=std_logic lab=vmoveb}
C {devices/lab_pin.sym} 100 3900 0 0 {name=lb48 sig_type=std_logic lab=vreq}
C {devices/lab_pin.sym} -40 3980 0 0 {name=lb49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3980 0 0 {name=lb50 sig_type=std_logic lab=VSS}
T {vsamp opens for a move and closes after vmove} -40 3840 0 0 0.3 0.3 {}
C {pg_nand2.sym} 400 3900 0 0 {name=xb6}
C {devices/lab_pin.sym} 300 3900 0 0 {name=lb51 sig_type=std_logic lab=bsh}
C {devices/lab_pin.sym} 300 3920 0 0 {name=lb52 sig_type=std_logic lab=vreq}
C {devices/lab_pin.sym} 500 3900 0 0 {name=lb53 sig_type=std_logic lab=vsamp_raw}
C {devices/lab_pin.sym} 360 3980 0 0 {name=lb54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 3980 0 0 {name=lb55 sig_type=std_logic lab=VSS}
C {pg_nor3.sym} 800 3900 0 0 {name=xb7}
C {devices/lab_pin.sym} 700 3900 0 0 {name=lb56 sig_type=std_logic lab=phi2db}
C {devices/lab_pin.sym} 700 3920 0 0 {name=lb57 sig_type=std_logic lab=bshb}
C {devices/lab_pin.sym} 700 3940 0 0 {name=lb58 sig_type=std_logic lab=vsamp}
C {devices/lab_pin.sym} 900 3900 0 0 {name=lb59 sig_type=std_logic lab=vmove_raw}
C {devices/lab_pin.sym} 760 4000 0 0 {name=lb60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 4000 0 0 {name=lb61 sig_type=std_logic lab=VSS}
T {vmove waits for vsamp to open} 760 3840 0 0 0.3 0.3 {}
C {pg_drv.sym} 1200 3900 0 0 {name=x36}
C {devices/lab_pin.sym} 1100 3900 0 0 {name=lb62 sig_type=std_logic lab=vmove_raw}
C {devices/lab_pin.sym} 1300 3900 0 0 {name=lb63 sig_type=std_logic lab=vmoveb}
C {devices/lab_pin.sym} 1160 3960 0 0 {name=lb64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 3960 0 0 {name=lb65 sig_type=std_logic lab=VSS}
C {pg_drv.sym} 1600 3900 0 0 {name=x37}
C {devices/lab_pin.sym} 1500 3900 0 0 {name=lb66 sig_type=std_logic lab=vmoveb}
C {devices/lab_pin.sym} 1700 3900 0 0 {name=lb67 sig_type=std_logic lab=vmove}
C {devices/lab_pin.sym} 1560 3960 0 0 {name=lb68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 3960 0 0 {name=lb69 sig_type=std_logic lab=VSS}
