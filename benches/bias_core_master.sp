* bias_core master current at its trimmed code

* Trim code, stepped by the search below
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}

* Supply, power-down release and trim pins
vsupply VDD 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.05u 0)
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}

xcore pd trim0 trim1 trim2 trim3 imaster VDD 0 bias_core

* Load as bias_dist's input: diode-connected 2/8 units, two of them
vmaster imaster load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vmaster)
let target = 250e-9
let master = vector(16)
let early = vector(16)
let unsettled = 0

* Release pd at each code. The transient starts powered down, so it never
* begins from the zero-current state.
let index = 0
while index < 16
  alterparam code = $&index
  reset
  tran 100n 30u 0 500n
  meas tran final find i(vmaster) at=29.5u
  meas tran before find i(vmaster) at=23.5u
  let master[index] = final
  let early[index] = before
  if abs(final - before) > 0.002 * abs(final)
    let unsettled = unsettled + 1
  end
  let index = index + 1
end

* Pick the code nearest 250 nA
let best = 0
let index = 1
while index < 16
  if abs(master[index] - target) < abs(master[best] - target)
    let best = index
  end
  let index = index + 1
end

* Steps between neighbouring codes, as a share of the lower current
let largest = -100
let smallest = 100
let index = 1
while index < 16
  let step = 100 * (master[index] - master[index - 1]) / master[index - 1]
  if step > largest
    let largest = step
  end
  if step < smallest
    let smallest = step
  end
  let index = index + 1
end

let imaster_na = master * 1e9
echo "currents in nA by code: $&imaster_na"
echo "largest_step_pct = $&largest"
echo "smallest_step_pct = $&smallest"

* Print the error only for a settled, even trim. Each step is designed at
* about 5%, and one unit too many or too few in a binary segment moves a
* step by about 2.4%, so a step outside 4 to 6% withholds the figure.
let sound = 1
if unsettled > 0
  echo "master current still moving at $&unsettled codes"
  let sound = 0
end
if smallest < 4
  echo "a trim step of $&smallest % is below 4 %"
  let sound = 0
end
if largest > 6
  echo "a trim step of $&largest % is above 6 %"
  let sound = 0
end
if sound > 0
  let master_na = master[best] * 1e9
  let error_pct = 100 * abs(master[best] - target) / target
  let code_0_na = master[0] * 1e9
  let code_8_na = master[8] * 1e9
  echo "code = $&best"
  echo "master_na = $&master_na"
  echo "error_pct = $&error_pct"
  echo "code_0_na = $&code_0_na"
  echo "code_8_na = $&code_8_na"
end
.endc

.end
