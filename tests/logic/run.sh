#!/usr/bin/env bash
# Logic tests of padtempadc_ctrl
set -euo pipefail
cd "$(dirname "$0")/../.."

# With --figures a failing test only shows in its printed count, so that a
# bench reads the count, and a test that prints no count still fails.
figures_only=0
reset_only=0
model=0
for option in "$@"; do
  case $option in
    --figures) figures_only=1 ;;
    --reset) reset_only=1 ;;
    --model) model=1 ;;
    *) echo "logic test: unknown option $option"; exit 2 ;;
  esac
done

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
NETLIST=build/synth/padtempadc_ctrl.v
OUT=build/logic
mkdir -p "$OUT"
broken=0
failed=0

# Run one compiled bench, keep its log and read its count
run() {
  local name=$1 figure=$2
  shift 2
  echo "logic test: $name"
  vvp -n "$OUT/$name.vvp" "$@" 2>&1 | tee "$OUT/$name.log" || true
  local count
  count=$(sed -n "s/^$figure = \([0-9]*\)$/\1/p" "$OUT/$name.log" | tail -1)
  if [[ -z "$count" ]]; then
    echo "logic test: $name printed no $figure, see $OUT/$name.log"
    broken=1
  elif (( count != 0 )); then
    echo "logic test: $name has $count $figure"
    failed=1
  fi
}

# Compile the RTL benches
iverilog -g2012 -o "$OUT/rtl_bench.vvp" tests/logic/tb_padtempadc_ctrl.sv rtl/padtempadc_ctrl.sv
iverilog -g2012 -o "$OUT/rtl_reset.vvp" tests/logic/tb_reset.sv rtl/padtempadc_ctrl.sv

# Compile the same benches around the synthesised netlist on the kit's cell models
test -f "$NETLIST" || { echo "logic test: $NETLIST is missing, run make synth"; exit 1; }
GATES=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v" "$NETLIST")
iverilog -g2012 -DNETLIST -o "$OUT/netlist_bench.vvp" tests/logic/tb_padtempadc_ctrl.sv "${GATES[@]}"
iverilog -g2012 -o "$OUT/netlist_reset.vvp" tests/logic/tb_reset.sv "${GATES[@]}"

# Compile the model's bench around the RTL and around the netlist, which takes the place of the
# model's padtempadc_ctrl
MODEL_PARAMS=+model_params=tests/cases/model_nominal.params
iverilog -g2012 -o "$OUT/model_bench.vvp" tests/logic/tb_model.sv rtl/padtempadc_model.sv rtl/padtempadc_ctrl.sv
iverilog -g2012 -o "$OUT/netlist_model_bench.vvp" tests/logic/tb_model.sv rtl/padtempadc_model.sv "${GATES[@]}"

# With --reset only the reset tests run, as the signoff bench of the reset row
if (( !reset_only )); then
  run rtl_bench failures
fi
run rtl_reset unknown_outputs
if (( !reset_only )); then
  run netlist_bench failures +quick +settle=50
fi
run netlist_reset unknown_outputs

# The model's bench runs by default, or with --reset when --model asks for it
if (( !reset_only || model )); then
  run model_bench failures "$MODEL_PARAMS"
  run netlist_model_bench failures "$MODEL_PARAMS" +settle=50
fi

if (( broken )); then
  exit 2
fi
if (( failed && !figures_only )); then
  echo "logic test: failed"
  exit 1
fi
echo "logic test: done"
