* int2 estimated wire loads

* Each net is taken as a minimum-width line at 0.1 fF/um to VSS and its neighbours.
.subckt int2_wires x1p x1n vcm ibias vref s2p s2n x2p x2n cmc VSS
* x1 from the int2 ports to the sampling switches, 60 um
c_x1p x1p VSS 6f
c_x1n x1n VSS 6f
* vcm to the switches and the CMFB, 150 um
c_vcm vcm VSS 15f
* ibias from the int2 port to ota2, 100 um
c_ibias ibias VSS 10f
* CMFB reference from ota2, 40 um
c_vref vref VSS 4f
* summing nodes from the capacitors to ota2, 40 um
c_s2p s2p VSS 4f
c_s2n s2n VSS 4f
* outputs from ota2 to the int2 ports, 100 um
c_x2p x2p VSS 10f
c_x2n x2n VSS 10f
* CMFB control to the ota2 sinks, 40 um
c_cmc cmc VSS 4f
.ends int2_wires

