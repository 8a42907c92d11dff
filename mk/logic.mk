# Logic: co-simulation library, synthesis and logic tests

LOGIC_RTL := rtl/padtempadc_ctrl.sv
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# Keep out the power-gating and probe cells, and xor3 and xnor3, which leak
# about six times an xnor2 at the fast corner while pd holds the logic.
LOGIC_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* \
  -dont_use sky130_fd_sc_hd__xor3_* -dont_use sky130_fd_sc_hd__xnor3_*
COSIM_LIB := build/cosim/padtempadc_ctrl_cosim.so
SYNTH_NETLIST := build/synth/padtempadc_ctrl.v

.PHONY: cosim synth test-logic

cosim: $(COSIM_LIB)
synth: $(SYNTH_NETLIST)

# Build the d_cosim library. vlnggen refuses a folder that holds an inputs.h,
# so it runs in a scratch folder, and it names its output after the first .v
# file it is given, so the top goes in through a .v link read with -sv.
$(COSIM_LIB): $(LOGIC_RTL) rtl/padtempadc_ctrl_cosim.sv
	rm -rf build/cosim/scratch
	mkdir -p build/cosim/scratch
	ln -s $(CURDIR)/rtl/padtempadc_ctrl_cosim.sv build/cosim/scratch/padtempadc_ctrl_cosim.v
	cd build/cosim/scratch && ngspice vlnggen -- -sv --top-module padtempadc_ctrl_cosim \
	  padtempadc_ctrl_cosim.v $(CURDIR)/rtl/padtempadc_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f build/cosim/scratch/padtempadc_ctrl_cosim.so || { cat build/cosim/scratch/vlnggen.log; exit 1; }
	mv build/cosim/scratch/padtempadc_ctrl_cosim.so $@

# Map to sky130_fd_sc_hd at tt_025C_1v80. abc needs a writable TMPDIR.
$(SYNTH_NETLIST): $(LOGIC_RTL)
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "\
	  read_slang $(LOGIC_RTL) --top padtempadc_ctrl; \
	  read_liberty -lib $(LOGIC_LIB); \
	  synth -top padtempadc_ctrl -flatten; \
	  dfflibmap $(LOGIC_DONT_USE) -liberty $(LOGIC_LIB); \
	  abc $(LOGIC_DONT_USE) -liberty $(LOGIC_LIB); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setundef -zero; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -q -o build/synth/stat.txt stat -liberty $(LOGIC_LIB); \
	  write_verilog -noattr -noexpr -nohex -nodec $@"
	grep -E "cells|Chip area" build/synth/stat.txt | head -3

test-logic: $(SYNTH_NETLIST)
	bash tests/logic/run.sh
