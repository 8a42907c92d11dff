* ota1 loop gain in its switched-capacitor load

.include spice/int1.spice

* Static phase: hold = 1 is phi1 (Cint alone in feedback), hold = 0 is phi2 with bs = 0
.param hold=1

* ota1, with a loop-break probe at each output
xota ia ib oap oan cmc ibias VDD 0 ota1
vip bp oap dc 0 ac 0
vin bn oan dc 0 ac 0
iip 0 bp dc 0 ac 0
iin 0 bn dc 0 ac 0

* the rest of int1, driven from the probe
xcore e1 e2 vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb phi1 phi1b phi2 phi2b dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb x1p x1n ia ib bp bn cmc sp sn VDD 0 int1_core

* int2 sampling capacitors, with ota2's summing nodes and outputs held at vcm
xint2 x1p x1n vcm vcm vcm vcm vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb VDD 0 int2_sc

* comparator input gates
cx1p x1p 0 5f
cx1n x1n 0 5f

* DC paths for the floating nodes, far below the band of interest. The summing nodes get
* 1 Gohm across Cint, and cmc follows the law that the switched-capacitor CMFB holds at DC.
rsp sp x1p 1e9
rsn sn x1n 1e9
ecm cmcdc 0 value={v(ibias) + (v(x1p) + v(x1n))/2 - v(vcm)}
rcm cmcdc cmc 1e9

* supply and common mode; ibias, e1 and e2 come from the reference that benches/ota_loop.py puts in front
vdd VDD 0 {vdd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 5k

* sensor pair on the reference's emitter currents
xsensor e1 e2 0 pnp_pair

* phase and control lines
vsel0 sel0_src 0 dc {vdd}
rsel0 sel0_src sel0 2k
vsel1 sel1_src 0 dc 0
rsel1 sel1_src sel1 2k
vsel2 sel2_src 0 dc 0
rsel2 sel2_src sel2 2k
vsel3 sel3_src 0 dc 0
rsel3 sel3_src sel3 2k
vsel4 sel4_src 0 dc 0
rsel4 sel4_src sel4 2k
vsel5 sel5_src 0 dc 0
rsel5 sel5_src sel5 2k
vsel6 sel6_src 0 dc 0
rsel6 sel6_src sel6 2k
vsel7 sel7_src 0 dc 0
rsel7 sel7_src sel7 2k
vsel8 sel8_src 0 dc 0
rsel8 sel8_src sel8 2k
vsel9 sel9_src 0 dc 0
rsel9 sel9_src sel9 2k
vsel10 sel10_src 0 dc 0
rsel10 sel10_src sel10 2k
vsel11 sel11_src 0 dc 0
rsel11 sel11_src sel11 2k
vsel12 sel12_src 0 dc 0
rsel12 sel12_src sel12 2k
vselb0 selb0_src 0 dc 0
rselb0 selb0_src selb0 2k
vselb1 selb1_src 0 dc {vdd}
rselb1 selb1_src selb1 2k
vselb2 selb2_src 0 dc {vdd}
rselb2 selb2_src selb2 2k
vselb3 selb3_src 0 dc {vdd}
rselb3 selb3_src selb3 2k
vselb4 selb4_src 0 dc {vdd}
rselb4 selb4_src selb4 2k
vselb5 selb5_src 0 dc {vdd}
rselb5 selb5_src selb5 2k
vselb6 selb6_src 0 dc {vdd}
rselb6 selb6_src selb6 2k
vselb7 selb7_src 0 dc {vdd}
rselb7 selb7_src selb7 2k
vselb8 selb8_src 0 dc {vdd}
rselb8 selb8_src selb8 2k
vselb9 selb9_src 0 dc {vdd}
rselb9 selb9_src selb9 2k
vselb10 selb10_src 0 dc {vdd}
rselb10 selb10_src selb10 2k
vselb11 selb11_src 0 dc {vdd}
rselb11 selb11_src selb11 2k
vselb12 selb12_src 0 dc {vdd}
rselb12 selb12_src selb12 2k
vchop chop_src 0 dc 0
rchop chop_src chop 2k
vchopb chopb_src 0 dc {vdd}
rchopb chopb_src chopb 2k
vrst rst_src 0 dc 0
rrst rst_src rst 2k
vrstb rstb_src 0 dc {vdd}
rrstb rstb_src rstb 2k
vphi1 phi1_src 0 dc {hold*vdd}
rphi1 phi1_src phi1 2k
vphi1b phi1b_src 0 dc {(1-hold)*vdd}
rphi1b phi1b_src phi1b 2k
vphi2 phi2_src 0 dc {(1-hold)*vdd}
rphi2 phi2_src phi2 2k
vphi2b phi2b_src 0 dc {hold*vdd}
rphi2b phi2b_src phi2b 2k
vdsamp dsamp_src 0 dc {hold*vdd}
rdsamp dsamp_src dsamp 2k
vdsampb dsampb_src 0 dc {(1-hold)*vdd}
rdsampb dsampb_src dsampb 2k
vdmove dmove_src 0 dc {(1-hold)*vdd}
rdmove dmove_src dmove 2k
vdmoveb dmoveb_src 0 dc {hold*vdd}
rdmoveb dmoveb_src dmoveb 2k
vvsamp vsamp_src 0 dc {vdd}
rvsamp vsamp_src vsamp 2k
vvsampb vsampb_src 0 dc 0
rvsampb vsampb_src vsampb 2k
vvmove vmove_src 0 dc 0
rvmove vmove_src vmove 2k
vvmoveb vmoveb_src 0 dc {vdd}
rvmoveb vmoveb_src vmoveb 2k
vphi1d phi1d_src 0 dc {hold*vdd}
rphi1d phi1d_src phi1d 2k
vphi1db phi1db_src 0 dc {(1-hold)*vdd}
rphi1db phi1db_src phi1db 2k
vphi2d phi2d_src 0 dc {(1-hold)*vdd}
rphi2d phi2d_src phi2d 2k
vphi2db phi2db_src 0 dc {hold*vdd}
rphi2db phi2db_src phi2db 2k

* probe runs, the same for every OTA loop bench
.include spice/loop_probe.spice

.end
