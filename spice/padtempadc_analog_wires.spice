* padtempadc analog wire loads
.subckt padtempadc_analog_wires imaster ie1 ie2 iota1 iota2 ivcm e1 e2 vcm VSS
* ie1 and ie2 are the emitter lines at bias_dist, e1 and e2 the same lines at int1
* Estimated at 0.15 fF/um of metal 1 to 3 over substrate, for the routes between blocks only;
* the wiring inside a drawn cell (bias_core, bias_dist, pnp_pair) comes from its extraction.
* bias_core to bias_dist, 60 um
cw_imaster imaster VSS 9f
* bias_dist to the sensor, 80 um
cw_ie1 ie1 VSS 12f
cw_ie2 ie2 VSS 12f
* bias_dist to the OTAs and vcm_gen, 200 um
cw_iota1 iota1 VSS 30f
cw_iota2 iota2 VSS 30f
cw_ivcm ivcm VSS 30f
* sensor to the bus switches of int1, 150 um
cw_e1 e1 VSS 22.5f
cw_e2 e2 VSS 22.5f
* vcm_gen to int1, int2 and both CMFBs, 300 um
cw_vcm vcm VSS 45f
.ends padtempadc_analog_wires
