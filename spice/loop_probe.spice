* Loop-gain probe runs in hold and integration, differential and common mode

.control
set wr_singlescale
set wr_vecnames

* hold phase
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vin[acphase] = 180
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @iin[acphase] = 180
ac dec 20 1m 1g
let va = v(oap) - v(oan)
let vb = v(bp) - v(bn)
let ip = i(vip) - i(vin)
wrdata hold_dm_v.dat va vb ip
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vin[acphase] = 180
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 180
ac dec 20 1m 1g
let va = v(oap) - v(oan)
let vb = v(bp) - v(bn)
let ip = i(vip) - i(vin)
wrdata hold_dm_i.dat va vb ip
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vin[acphase] = 0
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @iin[acphase] = 0
ac dec 20 1m 1g
let va = v(oap) + v(oan)
let vb = v(bp) + v(bn)
let ip = i(vip) + i(vin)
wrdata hold_cm_v.dat va vb ip
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vin[acphase] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 0
ac dec 20 1m 1g
let va = v(oap) + v(oan)
let vb = v(bp) + v(bn)
let ip = i(vip) + i(vin)
wrdata hold_cm_i.dat va vb ip

* integration phase
alterparam hold=0
reset
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vin[acphase] = 180
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @iin[acphase] = 180
ac dec 20 1m 1g
let va = v(oap) - v(oan)
let vb = v(bp) - v(bn)
let ip = i(vip) - i(vin)
wrdata integ_dm_v.dat va vb ip
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vin[acphase] = 180
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 180
ac dec 20 1m 1g
let va = v(oap) - v(oan)
let vb = v(bp) - v(bn)
let ip = i(vip) - i(vin)
wrdata integ_dm_i.dat va vb ip
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vin[acphase] = 0
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @iin[acphase] = 0
ac dec 20 1m 1g
let va = v(oap) + v(oan)
let vb = v(bp) + v(bn)
let ip = i(vip) + i(vin)
wrdata integ_cm_v.dat va vb ip
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vin[acphase] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 0
ac dec 20 1m 1g
let va = v(oap) + v(oan)
let vb = v(bp) + v(bn)
let ip = i(vip) + i(vin)
wrdata integ_cm_i.dat va vb ip
.endc
