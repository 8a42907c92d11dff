* cap_array1 top plate capacitance, one side against the other

* Test ramp on the driven top plate; every other port is held at ground
.param slope=1meg

* One copy for each top plate, driven alone
xdut_tp tp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_array1
xdut_tn 0 tn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_array1
xdut_sp 0 0 sp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_array1
xdut_sn 0 0 0 sn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_array1

* Ramp each top plate at 1 V/us, so the current reads its capacitance
vtp tp 0 pwl(0 0 1u 1)
vtn tn 0 pwl(0 0 1u 1)
vsp sp 0 pwl(0 0 1u 1)
vsn sn 0 pwl(0 0 1u 1)

.tran 10n 1u

* Total capacitance of each top plate, in fF
.meas tran itp avg i(vtp) from=0.2u to=0.8u
.meas tran itn avg i(vtn) from=0.2u to=0.8u
.meas tran isp avg i(vsp) from=0.2u to=0.8u
.meas tran isn avg i(vsn) from=0.2u to=0.8u
.meas tran ctp_ff param='1e15*abs(itp)/slope'
.meas tran ctn_ff param='1e15*abs(itn)/slope'
.meas tran csp_ff param='1e15*abs(isp)/slope'
.meas tran csn_ff param='1e15*abs(isn)/slope'

* Worst side mismatch over both groups. Chopping removes first-order side
* mismatch, so the 0.5% limit only bounds what the wiring adds.
.meas tran input_mismatch_pct param='200*abs(ctp_ff - ctn_ff)/(ctp_ff + ctn_ff)'
.meas tran integrator_mismatch_pct param='200*abs(csp_ff - csn_ff)/(csp_ff + csn_ff)'
.meas tran side_mismatch_pct param='max(input_mismatch_pct, integrator_mismatch_pct)'

.end
