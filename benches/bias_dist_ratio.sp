* bias_dist emitter current ratio into the sensor pair

xdut pd imaster ie1 ie2 iota1 iota2 ivcm VDD 0 bias_dist
xsensor e1 e2 0 pnp_pair

* Supply, pd low, the master current into its own diode
vdd VDD 0 {vdd}
vpd pd 0 0
imaster VDD imaster 250n

* Emitter currents, read through zero-volt sources
vie1 ie1 e1 0
vie2 ie2 e2 0

* Block references held near their loads' diode voltages
viota1 iota1 0 0.7
viota2 iota2 0 0.7
vivcm ivcm 0 0.7

* Operating point, read as the middle of a three-point sweep of an idle source
vstep step 0 0
.dc vstep -1 1 1

.meas dc ie1_na find par('1e9*i(vie1)') at=0
.meas dc ie2_na find par('1e9*i(vie2)') at=0
.meas dc ve1_mv find par('1e3*v(e1)') at=0
.meas dc ve2_mv find par('1e3*v(e2)') at=0
.meas dc ie_ratio param='ie2_na/ie1_na'
.meas dc ratio_error_pct param='100*(ie_ratio/8 - 1)'

.end
