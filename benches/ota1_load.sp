* ota1 loop gain into its switched-capacitor load, ota1 alone

* Static phase: hold = 1 is phi1 (Cint alone in feedback), hold = 0 is phi2 with the input units on
.param hold=1
.param unit_w=8

* ota1 with a loop-break probe at each output
xota sa sb oap oan cmc ibias VDD 0 ota1
vip bp oap dc 0 ac 0
vin bn oan dc 0 ac 0
iip 0 bp dc 0 ac 0
iin 0 bn dc 0 ac 0

* Bias at the master current that bias_dist gives ota1
iib VDD ibias 250n

* Integration units, five on each side, crossed for negative feedback
xcint_p1 sa bn sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_p2 sa bn sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_p3 sa bn sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_p4 sa bn sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_p5 sa bn sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_n1 sb bp sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_n2 sb bp sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_n3 sb bp sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_n4 sb bp sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1
xcint_n5 sb bp sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=1 m=1

* Input units, thirteen on each side, joined to the summing nodes in phi2 only
rjoin_p sa tp {hold ? 1e12 : 1k}
rjoin_n sb tn {hold ? 1e12 : 1k}
xcs_p tp vcm sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=13 m=13
xcs_n tn vcm sky130_fd_pr__cap_mim_m3_1 W={unit_w} L={unit_w} MF=13 m=13

* Loads on the outputs: int2's input unit, cmfb1's sense capacitors, the comparator
xc2_p bp vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc2_n bn vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xsense_p cmc bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xsense_n cmc bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
cx1p bp 0 5f
cx1n bn 0 5f

* cmfb1's refresh capacitors, across vref and vcm in phi1 and across the sense capacitors in phi2
xrefresh_p rp op sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xrefresh_n rn on sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
rop_out bp op {hold ? 1e12 : 1k}
ron_out bn on {hold ? 1e12 : 1k}
rrp_cmc rp cmc {hold ? 1e12 : 1k}
rrn_cmc rn cmc {hold ? 1e12 : 1k}
rop_vcm op vcm {hold ? 1k : 1e12}
ron_vcm on vcm {hold ? 1k : 1e12}
rrp_ref rp ibias {hold ? 1k : 1e12}
rrn_ref rn ibias {hold ? 1k : 1e12}

* DC paths far below the band: 1 Gohm across Cint, and cmc on the law that cmfb1 holds at DC
rsa sa bn 1e9
rsb sb bp 1e9
ecm cmcdc 0 value={v(ibias) + (v(bp) + v(bn))/2 - v(vcm)}
rcm cmcdc cmc 1e9

* Supply and common mode from vcm_gen's output resistance
vdd VDD 0 {vdd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 5k

* probe runs, the same for every OTA loop bench
.include spice/loop_probe.spice

.end
