* padtempadc_ctrl leakage with its supply straight on VDD

.include models.spice
.include padtempadc_ctrl.spice

* Supply and inputs
* pd high, clk and bs low. The sources hold their levels for the operating
* point and ramp from 0 V in the transient.
vdd VDD 0 dc 1.98 pwl(0 0 1u 1.98)
vpd pd 0 dc 1.98 pwl(0 0 1u 1.98)
vclk clk 0 0
vbs bs 0 0

* Logic
xlogic bs chop clk pd rst_int valid
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ VDD 0 padtempadc_ctrl

.control
set num_threads=1

* Operating point
op
let op_na = -i(vdd) * 1e9
echo "leakage_op_na = $&op_na"

* Transient from 0 V
tran 10n 4u
meas tran tran_avg avg i(vdd) from=3.5u to=4u
let tran_na = -tran_avg * 1e9
echo "leakage_tran_na = $&tran_na"
.endc

.end
