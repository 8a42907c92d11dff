* ota2 loop gain in its switched-capacitor load

.include spice/int2.spice

* Static phase: hold = 1 is phi1 (C2i alone in feedback), hold = 0 is phi2 (C2s on the summing node)
.param hold=1

* ota2, with a loop-break probe at each output
xota s2n s2p oap oan cmc ibias vref VDD 0 ota2
vip bp oap dc 0 ac 0
vin bn oan dc 0 ac 0
iip 0 bp dc 0 ac 0
iin 0 bn dc 0 ac 0

* the rest of int2, driven from the probe; int1's outputs sit at vcm
xcore vcm vcm vcm ibias vref rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db bp bn s2p s2n cmc VDD 0 int2_core

* comparator input gates
cx2p bp 0 3f
cx2n bn 0 3f

* DC paths for the floating nodes, far below the band of interest. The summing nodes get
* 1 Gohm across C2i, and cmc follows the law that the switched-capacitor CMFB holds at DC.
rsp s2p bp 1e9
rsn s2n bn 1e9
ecm cmcdc 0 value={v(vref) + (v(bp) + v(bn))/2 - v(vcm)}
rcm cmcdc cmc 1e9

* supply and common mode; ibias comes from the reference that benches/ota_loop.py puts in front
vdd VDD 0 {vdd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 5k

* phase and control lines
vrst rst_src 0 dc 0
rrst rst_src rst 2k
vrstb rstb_src 0 dc {vdd}
rrstb rstb_src rstb 2k
vphi1 phi1_src 0 dc {hold*vdd}
rphi1 phi1_src phi1 2k
vphi1b phi1b_src 0 dc {(1-hold)*vdd}
rphi1b phi1b_src phi1b 2k
vphi1d phi1d_src 0 dc {hold*vdd}
rphi1d phi1d_src phi1d 2k
vphi1db phi1db_src 0 dc {(1-hold)*vdd}
rphi1db phi1db_src phi1db 2k
vphi2 phi2_src 0 dc {(1-hold)*vdd}
rphi2 phi2_src phi2 2k
vphi2b phi2b_src 0 dc {hold*vdd}
rphi2b phi2b_src phi2b 2k
vphi2d phi2d_src 0 dc {(1-hold)*vdd}
rphi2d phi2d_src phi2d 2k
vphi2db phi2db_src 0 dc {hold*vdd}
rphi2db phi2db_src phi2db 2k

* probe runs, the same for every OTA loop bench
.include spice/loop_probe.spice

.end
