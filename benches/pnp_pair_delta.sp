* pnp_pair emitter voltage difference at the sensor's bias currents

xdut e1 e2 0 pnp_pair

* Ideal emitter currents, IE2/IE1 = 8
ie1 0 e1 0.25u
ie2 0 e2 2u

* Thermal voltage at the run's temperature
bvt vt 0 v='8.617333262e-5*(temper + 273.15)'

* Operating point, read as the middle of a three-point sweep of an idle source
vstep step 0 0
.dc vstep -1 1 1

* Emitter voltages and their difference against (kT/q) ln 8
.meas dc veb1_mv find par('1e3*v(e1)') at=0
.meas dc veb2_mv find par('1e3*v(e2)') at=0
.meas dc vt_mv find par('1e3*v(vt)') at=0
.meas dc dveb_mv param='veb2_mv - veb1_mv'
.meas dc dveb_ideal_mv param='vt_mv*2.0794415417'
.meas dc dveb_excess_pct param='100*(dveb_mv/dveb_ideal_mv - 1)'

.end
