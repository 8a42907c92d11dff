# OpenROAD flow of the logic

.PHONY: flow logic-supply

# Harden padtempadc_ctrl on sky130hd and print its figures
flow:
	rm -rf build/flow/run
	SIGNOFF_DIR=build/flow/run python3 benches/flow.py

# Write the switched supply's load for the macro's deck from the last flow run
logic-supply:
	python3 scripts/logic_supply.py
