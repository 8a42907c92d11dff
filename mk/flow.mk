# OpenROAD flow of the logic

.PHONY: flow

# Harden padtempadc_ctrl on sky130hd and print its figures
flow:
	rm -rf build/flow/run
	SIGNOFF_DIR=build/flow/run python3 benches/flow.py
