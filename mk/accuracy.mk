# Model accuracy against the kit's resistor coefficient and IE2/IE1, outside CI

ACCURACY_CONFIG ?= signoff/padtempadc.toml
ACCURACY_CORNERS := tt_1v80_27C ss_1v62_0C
ACCURACY_DIR := build/accuracy

.PHONY: accuracy-sensitivity

# Run the model bench's block runs once a corner, then replay the model with
# changed parameters. signoff sim exits with 1 when a row misses, and the
# script fails by itself if a run left no parameters.
accuracy-sensitivity: netlists layout
	@rm -rf $(ACCURACY_DIR)
	@mkdir -p $(ACCURACY_DIR)
	@for corner in $(ACCURACY_CORNERS); do \
	  echo "model block runs at $$corner"; \
	  signoff sim $(ACCURACY_CONFIG) model --corner $$corner --samples 0 \
	    --out $(ACCURACY_DIR)/model_$$corner > $(ACCURACY_DIR)/model_$$corner.log 2>&1; \
	  status=$$?; cat $(ACCURACY_DIR)/model_$$corner.log; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	done
	@set -o pipefail; python3 scripts/accuracy_sensitivity.py --out $(ACCURACY_DIR)/replay \
	  $(ACCURACY_CORNERS:%=$(ACCURACY_DIR)/model_%) | tee $(ACCURACY_DIR)/sensitivity.txt
	@echo "results in $(ACCURACY_DIR)/sensitivity.txt"
