# Addquen: benches, measurements and sign-off
PYTHON := /usr/bin/python3
CONFIG := signoff/addquen.toml
SIM := build/signoff/addquen.sim.function/spec/function/tt_vcm_0.1

.PHONY: test sim signoff review
include mk/python.mk

test: pytest signoff

# Every configuration but the locked limits, then the open items.
signoff:
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/plot_function.py $(SIM)/decisions.txt doc/plots/function_tt.png

# Block benches of the design review, no rows
REVIEW := build/review
review:
	mkdir -p $(REVIEW)
	for corner in ss_cold ff_cold; do \
	  signoff sim $(CONFIG) preamp_op --corner $$corner; \
	done > $(REVIEW)/preamp_op.txt 2>&1
	for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim $(CONFIG) preamp_ac --corner $$corner; \
	done > $(REVIEW)/preamp_ac.txt 2>&1
	for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim $(CONFIG) ramp --corner $$corner; \
	done > $(REVIEW)/ramp.txt 2>&1
	for corner in tt ss_cold ff_cold; do \
	  signoff sim $(CONFIG) core_latch --corner $$corner; \
	done > $(REVIEW)/core_latch.txt 2>&1
	signoff sim $(CONFIG) latch --corner tt > $(REVIEW)/latch.txt 2>&1
	grep -h "^[a-z_]* [a-z_]*:" $(REVIEW)/*.txt
