# Addquen: benches, measurements and sign-off
PYTHON := /usr/bin/python3
CONFIG := signoff/addquen.toml
SIM := build/signoff/addquen.sim.function/spec/function/tt_vcm_0.1

.PHONY: test sim signoff review review-offset review-dr4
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

# One-edge offset search against a three-cycle search, three samples at ss_hot
review-offset:
	signoff sim $(CONFIG) offset offset_cycles --corner ss_hot --samples 3 --at vcm=0.3 --out $(REVIEW)/offset
	$(PYTHON) benches/compare_offsets.py $(REVIEW)/offset/spec

# The function bench on a copy whose preamp tail mirror is 3% high
review-dr4:
	rm -rf $(REVIEW)/dr4 && mkdir -p $(REVIEW)/dr4
	tar --exclude=./build --exclude=./.git -cf - . | tar -C $(REVIEW)/dr4 -xf -
	cd $(REVIEW)/dr4 && patch -p1 < benches/variants/preamp_tail_high.patch
	cd $(REVIEW)/dr4 && signoff sim $(CONFIG) function --corner tt,ss_cold,ss_hot,ff_cold
