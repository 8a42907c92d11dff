* StrongARM comparator input-referred offset on x2, by binary search

.param vdd=1.8
.csparam vdd={vdd}
* A tight truncation tolerance keeps the regeneration of microvolt inputs accurate
.option method=gear trtol=1 reltol=1e-4

* supplies
vsupply VDD 0 {vdd}

* phic: reset until 5 ns, then one decision, 2 ns edges through the driver's resistance
vclock clock 0 pulse(0 {vdd} 5n 2n 2n 1u 2u)
rclock clock phic 500

* inputs at 0.9 V common mode through the integrators' output resistance and load;
* x1 stays at zero and the search sets x2's difference
vx1p x1p_source 0 0.9
vx1n x1n_source 0 0.9
vx2p x2p_source 0 0.9
vx2n x2n_source 0 0.9
rx1p x1p_source x1p 10k
cx1p x1p 0 0.5p
rx1n x1n_source x1n 10k
cx1n x1n 0 0.5p
rx2p x2p_source x2p 10k
cx2p x2p 0 0.5p
rx2n x2n_source x2n 10k
cx2n x2n 0 0.5p

xdut phic x1p x1n x2p x2n bs bsb VDD 0 comparator
cbs bs 0 5f
cbsb bsb 0 5f

* Hold the last decision at bs = 0, as between decisions in the loop. Left to
* the operating point, the SR latch sits between its states and its outputs
* move during the decision, coupling into the regenerative nodes.
.ic v(bs)=0 v(bsb)={vdd}

.control
save v(bs) v(bsb)

* Each run makes one decision from the reset state on an x2 difference of
* diff volts, read 50 ns after phic rises. A run in which bs and bsb have not
* both reached their rails counts as undecided.
let low = -100m
let high = 100m
let steps = 20
let cm = 0.9
let undecided = 0

* Vectors that outlive each run's plot must exist before the first run
let low_ok = 0
let high_ok = 0
let step = 0
let offset_mv = 0
let resolution_uv = 0

* Check the bracket: the low end must decide 0 and the high end 1
let diff = low
alter vx2p dc = cm + diff/2
alter vx2n dc = cm - diff/2
tran 10p 60n 0 100p
meas tran bs_low find v(bs) at=58n
meas tran bsb_low find v(bsb) at=58n
let low_ok = bs_low lt 0.1*vdd and bsb_low gt 0.9*vdd
destroy all

let diff = high
alter vx2p dc = cm + diff/2
alter vx2n dc = cm - diff/2
tran 10p 60n 0 100p
meas tran bs_high find v(bs) at=58n
meas tran bsb_high find v(bsb) at=58n
let high_ok = bs_high gt 0.9*vdd and bsb_high lt 0.1*vdd
destroy all

if low_ok and high_ok
  * Halve the bracket at each decision
  while step lt steps
    let diff = (low + high)/2
    alter vx2p dc = cm + diff/2
    alter vx2n dc = cm - diff/2
    tran 10p 60n 0 100p
    meas tran bs_end find v(bs) at=58n
    meas tran bsb_end find v(bsb) at=58n
    if bs_end gt 0.9*vdd and bsb_end lt 0.1*vdd
      let high = diff
    else
      if bs_end lt 0.1*vdd and bsb_end gt 0.9*vdd
        let low = diff
      else
        let undecided = undecided + 1
      end
    end
    destroy all
    let step = step + 1
  end

  * Report only a search in which every decision settled
  if undecided eq 0
    let offset_mv = 1e3*(low + high)/2
    let resolution_uv = 1e6*(high - low)
    print offset_mv
    print resolution_uv
  else
    echo "comparator_offset: $&undecided decisions did not settle"
  end
else
  echo "comparator_offset: the search bracket does not hold the offset"
end
.endc

.end
