* padtempadc_ctrl leakage behind the header switch

.include models.spice
.include logic_switch.spice
.include padtempadc_ctrl.spice

* Supply and inputs
* pd high, clk and bs low. The sources hold their levels for the operating
* point and ramp from 0 V in the transient.
vdd VDD 0 dc 1.98 pwl(0 0 1u 1.98)
vpd pd 0 dc 1.98 pwl(0 0 1u 1.98)
vclk clk 0 0
vbs bs 0 0

* Switch and logic
* The logic's own pd input takes the switch's reset, as in the macro.
xswitch pd VDDL lrst VDD 0 logic_switch
xlogic bs chop clk lrst rst_int valid
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ VDDL 0 padtempadc_ctrl

.control
set num_threads=1

* Operating point
op
let op_na = -i(vdd) * 1e9
let op_vddl = v(VDDL)
let op_lrst = v(lrst)
echo "leakage_op_na = $&op_na"
echo "vddl_op_v = $&op_vddl"
echo "lrst_op_v = $&op_lrst"

* Transient from 0 V
* The switched supply charges its decaps through the off switch alone, so
* the run is long enough for it to settle near the operating point.
tran 1u 5m
meas tran early_avg avg i(vdd) from=0.9m to=1m
meas tran late_avg avg i(vdd) from=4.5m to=5m
meas tran vddl_early find v(VDDL) at=1m
meas tran vddl_late find v(VDDL) at=5m
let early_na = -early_avg * 1e9
let tran_na = -late_avg * 1e9
echo "leakage_1ms_na = $&early_na"
echo "vddl_1ms_v = $&vddl_early"
echo "leakage_tran_na = $&tran_na"
echo "vddl_tran_v = $&vddl_late"
.endc

.end
