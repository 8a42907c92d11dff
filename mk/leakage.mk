# Leakage of the hardened logic in transistors, outside CI

LEAKAGE_DIR := build/leakage
LEAKAGE_CELLS := build/flow/run/padtempadc_ctrl_cells.v
LEAKAGE_KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
LEAKAGE_TIME := /usr/bin/time -v

.PHONY: logic-leakage

# Models at ff, 1.98 V, 70 C in the form of signoff's header, and the kit's cells
define LEAKAGE_MODELS
* ff_1v98_70C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $(LEAKAGE_KIT)/continuous/parameters_fet_ff.spice
.include $(LEAKAGE_KIT)/continuous/parameters_res_low.spice
.include $(LEAKAGE_KIT)/continuous/parameters_cap_low.spice
.include $(LEAKAGE_KIT)/continuous/models_global.spice
.include $(LEAKAGE_KIT)/continuous/models_fet.spice
.include $(LEAKAGE_KIT)/continuous/models_bjt.spice
.include $(LEAKAGE_KIT)/continuous/models_diodes.spice
.include $(LEAKAGE_KIT)/continuous/models_resistors.spice
.include $(LEAKAGE_KIT)/continuous/models_capacitors.spice
.include $(LEAKAGE_KIT)/corners/ff.spice
.include $(LEAKAGE_KIT)/corners/ff/specialized_cells.spice
.include $(LEAKAGE_KIT)/rescap/res_low__cap_low.spice
.include $(LEAKAGE_KIT)/rescap/res_low__cap_low__lin.spice
.option seed=1 method=gear reltol=1e-4
.temp 70
.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
endef
export LEAKAGE_MODELS

# The routed netlist comes from make flow, which this target does not run
$(LEAKAGE_CELLS):
	@echo "$@ is missing, run make flow first"; exit 1

$(LEAKAGE_DIR)/models.spice: mk/leakage.mk
	mkdir -p $(LEAKAGE_DIR)
	printf '%s\n' "$$LEAKAGE_MODELS" > $@

# Routed netlist in the kit's cell SPICE
$(LEAKAGE_DIR)/padtempadc_ctrl.spice: $(LEAKAGE_CELLS) scripts/verilog_spice.py
	mkdir -p $(LEAKAGE_DIR)
	python3 scripts/verilog_spice.py $< $@

# Run the logic straight on VDD and behind logic_switch, both at once
# Each run holds about 7 GB, so no more than these two run together. A run
# fails unless its operating point and its transient from 0 V agree within
# 10%.
logic-leakage: $(LEAKAGE_DIR)/padtempadc_ctrl.spice $(LEAKAGE_DIR)/models.spice build/xschem/logic_switch.spice
	cp flow/leakage_direct.sp flow/leakage_switch.sp build/xschem/logic_switch.spice $(LEAKAGE_DIR)/
	cd $(LEAKAGE_DIR); \
	$(LEAKAGE_TIME) ngspice -b leakage_direct.sp > direct.log 2>&1 & direct=$$!; \
	$(LEAKAGE_TIME) ngspice -b leakage_switch.sp > switch.log 2>&1 & switch=$$!; \
	status=0; wait $$direct || status=1; wait $$switch || status=1; \
	for run in direct switch; do \
	  echo "logic leakage, $$run:"; \
	  grep -E '^(leakage|vddl|lrst)_\w+ = ' $$run.log; \
	  grep -E 'Elapsed|Maximum resident' $$run.log; \
	  awk '/^leakage_op_na = /{op=$$3} /^leakage_tran_na = /{tran=$$3} \
	    END{if (op == "" || tran == "") {print "  no operating point or transient figure"; exit 1} \
	        gap = (tran - op) / op; printf "  transient against operating point %+.1f%%\n", 100 * gap; \
	        if (gap > 0.1 || gap < -0.1) exit 1}' $$run.log || status=1; \
	done; exit $$status
