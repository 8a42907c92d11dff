* int1 estimated wire loads

* Each net is taken as a minimum-width line at 0.1 fF/um to VSS and its neighbours.
.subckt int1_wires e1 e2 vcm ibias dp dn vp vn tp tn sp sn ia ib oa ob x1p x1n cmc VSS
* sensor lines from pnp_pair to the bus switches, 200 um
c_e1 e1 VSS 20f
c_e2 e2 VSS 20f
* vcm across the array and the CMFB, 300 um
c_vcm vcm VSS 30f
* ibias from the int1 port to ota1 and cmfb1, 100 um
c_ibias ibias VSS 10f
* bottom-plate buses along the 13 units of a side, 250 um
c_dp dp VSS 25f
c_dn dn VSS 25f
c_vp vp VSS 25f
c_vn vn VSS 25f
* tp and tn run inside cap_array1, whose extraction carries them
* summing nodes from the array to the chopper, 80 um
c_sp sp VSS 8f
c_sn sn VSS 8f
* chopper to ota1 inputs and outputs, 40 um
c_ia ia VSS 4f
c_ib ib VSS 4f
c_oa oa VSS 4f
c_ob ob VSS 4f
* outputs from the chopper to the int1 ports, 100 um
c_x1p x1p VSS 10f
c_x1n x1n VSS 10f
* CMFB control to the ota1 sinks, 60 um
c_cmc cmc VSS 6f
.ends int1_wires
