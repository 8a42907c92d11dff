# Whole-macro runs outside CI

CONV_CONFIG ?= signoff/padtempadc.toml

.PHONY: conv-mismatch

# The conversion at tt, nominal and with two fixed mismatch samples, each against its own ideal code
conv-mismatch: all
	rm -rf build/conv_mismatch
	signoff sim $(CONV_CONFIG) conv --corner tt_1v80_27C --samples 2 --out build/conv_mismatch; \
	  status=$$?; grep -h -E "^(code|code_ideal|code_error_lsb|x1_peak_v|latch_changes) =" \
	  build/conv_mismatch/spec/conv/*/command.log; exit $$status
