# Bias reference sweeps outside CI

BIAS_CONFIG ?= signoff/padtempadc.toml
BIAS_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_70C

.PHONY: bias-startup-codes bias-crossings

# Start-up from a supply ramp at the lowest and highest trim codes
bias-startup-codes: netlists
	@mkdir -p build/bias
	@rm -f build/bias/startup_codes.txt
	@for corner in $(BIAS_CORNERS); do \
	  echo "start-up at $$corner, codes 0000 and 1111"; \
	  signoff sim $(BIAS_CONFIG) startup --corner $$corner --at trim_code=0,15 \
	    --out build/bias/startup_$$corner | tee -a build/bias/startup_codes.txt; \
	done
	@echo "results in build/bias/startup_codes.txt"

# Start-up and trim at the crossings of process, temperature and supply, and the stack margins at ss, 1.62 V, 0 C
bias-crossings: netlists
	@mkdir -p build/bias
	@rm -f build/bias/crossings.txt
	@signoff sim $(BIAS_CONFIG) trim --corner ss_1v62_0C --at temp=0 --at vdd=1.62 --samples 0 \
	  --out build/bias/margins_ss_0C | tee -a build/bias/crossings.txt
	@signoff sim $(BIAS_CONFIG) startup trim --corner ss_1v62_0C --at temp=70 --samples 0 \
	  --out build/bias/crossing_ss_70C | tee -a build/bias/crossings.txt
	@signoff sim $(BIAS_CONFIG) startup trim --corner ff_1v98_70C --at temp=0 --at vdd=1.62 --samples 0 \
	  --out build/bias/crossing_ff_0C | tee -a build/bias/crossings.txt
	@echo "results in build/bias/crossings.txt"
