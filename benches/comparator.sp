* StrongARM comparator decisions at 32.768 kHz

.param vdd=1.8
.csparam vdd={vdd}
* A tight truncation tolerance keeps the regeneration of millivolt inputs accurate
.option method=gear trtol=1 reltol=1e-4

* supplies
vsupply VDD 0 {vdd}
vcomparator VDD vdd_comparator 0

* phic: low from each rising edge of clk, high from the gap after phi1d, 2 ns edges through the driver's resistance
vclock clock 0 pulse(0 {vdd} 1.6e-05 2n 2n 1.45155781e-05 3.0517578125e-05)
rclock clock phic 500

* inputs through the integrators' output resistance and load
vx1p x1p_source 0 pwl(0 0.9 3.15175781e-05 0.9 3.17175781e-05 0.9 6.20351562e-05 0.9 6.22351563e-05 0.9 9.25527344e-05 0.9 9.27527344e-05 0.9005 0.000123070312 0.9005 0.000123270313 0.8995 0.000153587891 0.8995 0.000153787891 0.905 0.000184105469 0.905 0.000184305469 0.905 0.000214623047 0.905 0.000214823047 0.895 0.000245140625 0.895 0.000245340625 0.895 0.000275658203 0.895 0.000275858203 0.975 0.000306175781 0.975 0.000306375781 0.975 0.000336693359 0.975 0.000336893359 1.1 0.000367210938 1.1 0.000367410938 0.7 0.000397728516 0.7 0.000397928516 0.8 0.000428246094 0.8 0.000428446094 1)
vx1n x1n_source 0 pwl(0 0.9 3.15175781e-05 0.9 3.17175781e-05 0.9 6.20351562e-05 0.9 6.22351563e-05 0.9 9.25527344e-05 0.9 9.27527344e-05 0.8995 0.000123070312 0.8995 0.000123270313 0.9005 0.000153587891 0.9005 0.000153787891 0.895 0.000184105469 0.895 0.000184305469 0.895 0.000214623047 0.895 0.000214823047 0.905 0.000245140625 0.905 0.000245340625 0.905 0.000275658203 0.905 0.000275858203 0.825 0.000306175781 0.825 0.000306375781 0.825 0.000336693359 0.825 0.000336893359 0.7 0.000367210938 0.7 0.000367410938 1.1 0.000397728516 1.1 0.000397928516 0.8 0.000428246094 0.8 0.000428446094 1)
vx2p x2p_source 0 pwl(0 0.75 3.15175781e-05 0.75 3.17175781e-05 0.9005 6.20351562e-05 0.9005 6.22351563e-05 0.8995 9.25527344e-05 0.8995 9.27527344e-05 0.9 0.000123070312 0.9 0.000123270313 0.9 0.000153587891 0.9 0.000153787891 0.8905 0.000184105469 0.8905 0.000184305469 0.8895 0.000214623047 0.8895 0.000214823047 0.9105 0.000245140625 0.9105 0.000245340625 0.9095 0.000275658203 0.9095 0.000275858203 0.765 0.000306175781 0.765 0.000306375781 0.735 0.000336693359 0.735 0.000336893359 0.75 0.000367210938 0.75 0.000367410938 1.05 0.000397728516 1.05 0.000397928516 0.8005 0.000428246094 0.8005 0.000428446094 0.9995)
vx2n x2n_source 0 pwl(0 1.05 3.15175781e-05 1.05 3.17175781e-05 0.8995 6.20351562e-05 0.8995 6.22351563e-05 0.9005 9.25527344e-05 0.9005 9.27527344e-05 0.9 0.000123070312 0.9 0.000123270313 0.9 0.000153587891 0.9 0.000153787891 0.9095 0.000184105469 0.9095 0.000184305469 0.9105 0.000214623047 0.9105 0.000214823047 0.8895 0.000245140625 0.8895 0.000245340625 0.8905 0.000275658203 0.8905 0.000275858203 1.035 0.000306175781 1.035 0.000306375781 1.065 0.000336693359 1.065 0.000336893359 1.05 0.000367210938 1.05 0.000367410938 0.75 0.000397728516 0.75 0.000397928516 0.7995 0.000428246094 0.7995 0.000428446094 1.0005)
rx1p x1p_source x1p 10k
cx1p x1p 0 0.5p
rx1n x1n_source x1n 10k
cx1n x1n 0 0.5p
rx2p x2p_source x2p 10k
cx2p x2p 0 0.5p
rx2n x2n_source x2n 10k
cx2n x2n 0 0.5p

xdut phic x1p x1n x2p x2n bs bsb vdd_comparator 0 comparator
cbs bs 0 5f
cbsb bsb 0 5f

.control
save v(phic) v(bs) v(bsb) i(vcomparator)
tran 10n 0.00048828125 0 200n

* Read each decision late in its cycle, then time it from the phic edge
let half = vdd/2
let wrong = 0
* case 1: x2 +1 mV, expect bs = 1
meas tran bs_1 find v(bs) at=7.65351562e-05
meas tran bsb_1 find v(bsb) at=7.65351562e-05
meas tran decision_1 trig v(phic) val=$&half td=4.64675781e-05 rise=1 targ v(bs) val=$&half td=4.64675781e-05 cross=1
let ok = bs_1 gt 0.95*vdd and bsb_1 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 2: x2 -1 mV, expect bs = 0
meas tran bs_2 find v(bs) at=0.000107052734
meas tran bsb_2 find v(bsb) at=0.000107052734
meas tran decision_2 trig v(phic) val=$&half td=7.69851562e-05 rise=1 targ v(bs) val=$&half td=7.69851562e-05 cross=1
let ok = bsb_2 gt 0.95*vdd and bs_2 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 3: x1 +1 mV, expect bs = 1
meas tran bs_3 find v(bs) at=0.000137570312
meas tran bsb_3 find v(bsb) at=0.000137570312
meas tran decision_3 trig v(phic) val=$&half td=0.000107502734 rise=1 targ v(bs) val=$&half td=0.000107502734 cross=1
let ok = bs_3 gt 0.95*vdd and bsb_3 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 4: x1 -1 mV, expect bs = 0
meas tran bs_4 find v(bs) at=0.000168087891
meas tran bsb_4 find v(bsb) at=0.000168087891
meas tran decision_4 trig v(phic) val=$&half td=0.000138020313 rise=1 targ v(bs) val=$&half td=0.000138020313 cross=1
let ok = bsb_4 gt 0.95*vdd and bs_4 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 5: cancel, sum +1 mV, expect bs = 1
meas tran bs_5 find v(bs) at=0.000198605469
meas tran bsb_5 find v(bsb) at=0.000198605469
meas tran decision_5 trig v(phic) val=$&half td=0.000168537891 rise=1 targ v(bs) val=$&half td=0.000168537891 cross=1
let ok = bs_5 gt 0.95*vdd and bsb_5 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 6: cancel, sum -1 mV, expect bs = 0
meas tran bs_6 find v(bs) at=0.000229123047
meas tran bsb_6 find v(bsb) at=0.000229123047
meas tran decision_6 trig v(phic) val=$&half td=0.000199055469 rise=1 targ v(bs) val=$&half td=0.000199055469 cross=1
let ok = bsb_6 gt 0.95*vdd and bs_6 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 7: cancel, sum +1 mV, expect bs = 1
meas tran bs_7 find v(bs) at=0.000259640625
meas tran bsb_7 find v(bsb) at=0.000259640625
meas tran decision_7 trig v(phic) val=$&half td=0.000229573047 rise=1 targ v(bs) val=$&half td=0.000229573047 cross=1
let ok = bs_7 gt 0.95*vdd and bsb_7 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 8: cancel, sum -1 mV, expect bs = 0
meas tran bs_8 find v(bs) at=0.000290158203
meas tran bsb_8 find v(bsb) at=0.000290158203
meas tran decision_8 trig v(phic) val=$&half td=0.000260090625 rise=1 targ v(bs) val=$&half td=0.000260090625 cross=1
let ok = bsb_8 gt 0.95*vdd and bs_8 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 9: large cancel, sum +30 mV, expect bs = 1
meas tran bs_9 find v(bs) at=0.000320675781
meas tran bsb_9 find v(bsb) at=0.000320675781
meas tran decision_9 trig v(phic) val=$&half td=0.000290608203 rise=1 targ v(bs) val=$&half td=0.000290608203 cross=1
let ok = bs_9 gt 0.95*vdd and bsb_9 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 10: large cancel, sum -30 mV, expect bs = 0
meas tran bs_10 find v(bs) at=0.000351193359
meas tran bsb_10 find v(bsb) at=0.000351193359
meas tran decision_10 trig v(phic) val=$&half td=0.000321125781 rise=1 targ v(bs) val=$&half td=0.000321125781 cross=1
let ok = bsb_10 gt 0.95*vdd and bs_10 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 11: full swing, expect bs = 1
meas tran bs_11 find v(bs) at=0.000381710937
meas tran bsb_11 find v(bsb) at=0.000381710937
meas tran decision_11 trig v(phic) val=$&half td=0.000351643359 rise=1 targ v(bs) val=$&half td=0.000351643359 cross=1
let ok = bs_11 gt 0.95*vdd and bsb_11 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 12: full swing, expect bs = 0
meas tran bs_12 find v(bs) at=0.000412228516
meas tran bsb_12 find v(bsb) at=0.000412228516
meas tran decision_12 trig v(phic) val=$&half td=0.000382160938 rise=1 targ v(bs) val=$&half td=0.000382160938 cross=1
let ok = bsb_12 gt 0.95*vdd and bs_12 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 13: x2 +1 mV at vcm 0.8 V, expect bs = 1
meas tran bs_13 find v(bs) at=0.000442746094
meas tran bsb_13 find v(bsb) at=0.000442746094
meas tran decision_13 trig v(phic) val=$&half td=0.000412678516 rise=1 targ v(bs) val=$&half td=0.000412678516 cross=1
let ok = bs_13 gt 0.95*vdd and bsb_13 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end
* case 14: x2 -1 mV at vcm 1.0 V, expect bs = 0
meas tran bs_14 find v(bs) at=0.000473263672
meas tran bsb_14 find v(bsb) at=0.000473263672
meas tran decision_14 trig v(phic) val=$&half td=0.000443196094 rise=1 targ v(bs) val=$&half td=0.000443196094 cross=1
let ok = bsb_14 gt 0.95*vdd and bs_14 lt 0.05*vdd
if ok eq 0
  let wrong = wrong + 1
end

* Report
print wrong
let decision_ns_max = 0
if decision_1 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_1 * 1e9
end
if decision_2 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_2 * 1e9
end
if decision_3 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_3 * 1e9
end
if decision_4 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_4 * 1e9
end
if decision_5 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_5 * 1e9
end
if decision_6 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_6 * 1e9
end
if decision_7 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_7 * 1e9
end
if decision_8 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_8 * 1e9
end
if decision_9 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_9 * 1e9
end
if decision_10 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_10 * 1e9
end
if decision_11 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_11 * 1e9
end
if decision_12 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_12 * 1e9
end
if decision_13 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_13 * 1e9
end
if decision_14 * 1e9 gt decision_ns_max
  let decision_ns_max = decision_14 * 1e9
end
print decision_ns_max
meas tran static_current avg i(vcomparator) from=0.000444246094 to=0.000457263672
let static_na = abs(static_current)*1e9
print static_na
.endc

.end
