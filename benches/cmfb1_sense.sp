* cmfb1 common-mode sense against the output common mode

* Macro clock, phase gaps, and the output common mode offset from vcm
.param period=30.517578125u gap=200n cycles=60
.param offset=50m swing=0.4
.param tsample={cycles*period - gap/2}

* Two copies, one with the outputs above vcm and one below
xdut outp outn cmc vcm vref phi1 phi1b phi2 phi2b rst VDD 0 cmfb1
xdut_low outp_low outn_low cmc_low vcm vref phi1 phi1b phi2 phi2b rst VDD 0 cmfb1

* Supply and vcm, with vcm_gen's output resistance
vdd VDD 0 {vdd}
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 5k

* Reference, ota1's bias diode at 250 nA with its other bias gates
iref VDD vref 250n
xref vref vref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
xref_tail 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2
xref_cascode 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1

* Outputs, offset common mode with a large differential swing
voutp outp 0 {vdd/2 + offset + swing}
voutn outn 0 {vdd/2 + offset - swing}
voutp_low outp_low 0 {vdd/2 - offset + swing}
voutn_low outn_low 0 {vdd/2 - offset - swing}

* ota1's two common-mode sink gates on each cmc
xsink_p 0 cmc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
xsink_n 0 cmc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
xsink_p_low 0 cmc_low 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
xsink_n_low 0 cmc_low 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1

* Phases, phi1 in clock high and phi2 in clock low, reset over the first two cycles
vphi1 phi1 0 pulse(0 {vdd} {gap} 2n 2n {period/2 - 2*gap - 2n} {period})
vphi1b phi1b 0 pulse({vdd} 0 {gap} 2n 2n {period/2 - 2*gap - 2n} {period})
vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap} 2n 2n {period/2 - 2*gap - 2n} {period})
vphi2b phi2b 0 pulse({vdd} 0 {period/2 + gap} 2n 2n {period/2 - 2*gap - 2n} {period})
vrst rst 0 pwl(0 {vdd} {2*period - gap} {vdd} {2*period - gap + 2n} 0)

.tran 20n {cycles*period}

* Error against vref plus the output common mode less vcm, after the last phi2 opens
.meas tran cm_error_high_mv find par('1e3*abs(v(cmc) - v(vref) - (v(outp) + v(outn))/2 + v(vcm))') at={tsample}
.meas tran cm_error_low_mv find par('1e3*abs(v(cmc_low) - v(vref) - (v(outp_low) + v(outn_low))/2 + v(vcm))') at={tsample}
.meas tran cm_error_mv param='max(cm_error_high_mv, cm_error_low_mv)'

.end
