* int1 first integrator

* Everything of int1 but ota1, so that a bench can break the loop at the OTA outputs
.subckt int1_core e1 e2 vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb phi1 phi1b phi2 phi2b dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb
+ x1p x1n ia ib oa ob cmc sp sn VDD VSS
xsw e1 e2 vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb phi1 phi1b phi2 phi2b dsamp dmove vsamp vmove
+ dp dn vp vn tp tn sp sn ia ib oa ob x1p x1n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 VDD VSS sw_int1
xcap tp tn sp sn x1p x1n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 VSS cap_array1
xcmfb x1p x1n cmc vcm ibias phi1 phi1b phi2 phi2b rst VDD VSS cmfb1
xwires e1 e2 vcm ibias dp dn vp vn tp tn sp sn ia ib oa ob x1p x1n cmc VSS int1_wires
.ends int1_core

.subckt int1 e1 e2 vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb phi1 phi1b phi2 phi2b dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb
+ x1p x1n VDD VSS
xota ia ib oa ob cmc ibias VDD VSS ota1
xcore e1 e2 vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb phi1 phi1b phi2 phi2b dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb
+ x1p x1n ia ib oa ob cmc sp sn VDD VSS int1_core
.ends int1

.include int1_wires.spice
