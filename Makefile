# Addquen: benches, measurements and sign-off
PYTHON := /usr/bin/python3
CONFIG := signoff/addquen.toml
SIM := build/signoff/addquen.sim.function/spec/function/tt_vcm_0.1

.PHONY: test sim signoff layout review review-blocks review-offset review-offset-ll review-bias-lines review-dr4 review-offset-range crossings crossings-ll plots-sim logic flow delay-curve plots-testmode power-curve
include mk/python.mk

test: pytest layout signoff

# Drawn preamplifier and core, into build/gds (never committed). Every target
# that simulates through $(CONFIG) needs them, because the configuration
# simulates both blocks from their extraction.
GDS := build/gds/addquen_preamp.gds build/gds/addquen_core.gds

layout:
	$(PYTHON_EXE) layout/frontend.py build/gds

$(GDS) &: layout/frontend.py
	$(PYTHON_EXE) layout/frontend.py build/gds

# Every configuration but the locked limits, then the open items.
signoff:
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sim: $(GDS)
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/plot_function.py $(SIM)/decisions.txt doc/plots/function_tt.png

# Test-mode logic through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) benches/flow.py

# Datasheet plots of the sensitivity window (tt) and of the offset's worst place
plots-sim: $(GDS)
	signoff sim $(CONFIG) window --corner tt -j 3 --out build/plots/window
	$(PYTHON) benches/plot_window.py build/plots/window/spec/window/tt doc/plots/window_fit.png
	signoff sim $(CONFIG) offset --corner ss_hot --samples 40 --at vcm=0.1 -j 3 --out build/plots/offset
	$(PYTHON) benches/plot_offset.py build/plots/offset/spec "ss_hot vcm=0.1" 40 doc/plots/offset_histogram.png

# Delay against overdrive, model and transistors at tt and ss_cold, for the datasheet
delay-curve: $(GDS)
	signoff sim benches/overdrive.toml overdrive --corner tt,ss_cold -j 2 --out build/plots/overdrive
	$(PYTHON) benches/plot_delay.py build/plots/overdrive/spec/overdrive doc/plots/delay_overdrive.png

# Power against clock rate in both ranges at tt, for the datasheet
power-curve: $(GDS)
	signoff sim $(CONFIG) power --corner tt --at ll=0 --at period=20e-9,50e-9,100e-9,200e-9 -j 3 --out build/plots/power_full
	signoff sim $(CONFIG) power --corner tt --at ll=1 --at period=200e-9,500e-9,1e-6 -j 3 --out build/plots/power_light
	rm -rf build/plots/power && mkdir -p build/plots/power
	cp -r build/plots/power_full/spec/power/* build/plots/power_light/spec/power/* build/plots/power/
	$(PYTHON) benches/plot_power.py build/plots/power doc/plots/power_clock.png

# Test-mode count against input for the first mismatch sample at tt
plots-testmode: $(GDS)
	signoff sim $(CONFIG) testmode --corner tt --samples 2 -j 2 --out build/plots/testmode
	$(PYTHON) benches/plot_testmode.py build/plots/testmode/spec/testmode/tt_sample_1 doc/plots/testmode_count.png

# Test-mode logic bench and reset test, run once as sign-off runs them
logic: $(GDS)
	signoff sim $(CONFIG) logic --corner tt -j 1 --out build/logic/sim

# Block benches of the design review, no rows. Each keeps its runs under
# build/review/BENCH, and the figures the review reads are listed at the end.
# bias and preamp_op read device currents inside the drawn preamplifier, which
# only its schematic has, so they run on it here and in crossings.
REVIEW := build/review
ALL := tt,ss_cold,ss_hot,ff_cold
FIGURES := nb_v|pb_v|pc_v|ncas_v|vrest_v|reference_ua|preamp_tail_ua|tail_margin_min_v|tail_error_max_pct|sink_ratio_vcm0p[05]|gain_vcm0p[15]|pole_ghz_vcm0p[15]|t_f_ns|t_b_ns|tb_over_tf|core_at_strobe_2mv_mv|both_low|out_changes|wrong_decisions|decision_ns_worst|zero_sense_ns_worst|latch_[a-z_]*|(high|low|mean)_ua_[a-z]*|total_u[aw]|[a-z0-9_]*_ff
review: review-blocks review-offset review-dr4

review-blocks: $(GDS)
	signoff sim $(CONFIG) bias --corner $(ALL) --schematic --out $(REVIEW)/bias
	signoff sim $(CONFIG) preamp_op --corner ss_cold,ff_cold --schematic --out $(REVIEW)/preamp_op
	signoff sim $(CONFIG) preamp_op --corner ff_cold --at vdd=1.6 --at temp=125 --schematic --out $(REVIEW)/preamp_op_ff_hot
	signoff sim $(CONFIG) preamp_ac --corner $(ALL) --out $(REVIEW)/preamp_ac
	signoff sim $(CONFIG) ramp --corner $(ALL) --out $(REVIEW)/ramp
	signoff sim $(CONFIG) core_latch --corner tt,ss_cold,ff_cold --out $(REVIEW)/core_latch
	signoff sim $(CONFIG) latch --corner tt --out $(REVIEW)/latch
	signoff sim $(CONFIG) power_blocks --corner tt --out $(REVIEW)/power_blocks
	signoff sim $(CONFIG) core_caps --corner tt --schematic --out $(REVIEW)/core_caps
	@for log in $(REVIEW)/*/spec/*/*/run.log $(REVIEW)/*/spec/*/*/command.log; do \
	  [ -f $$log ] || continue; \
	  echo "$$log" | sed 's|$(REVIEW)/||; s|/spec/.*/\([^/]*\)/[a-z]*.log| \1|'; \
	  grep -E "^($(FIGURES)) *= " $$log | sed 's/^/    /'; \
	done

# One-edge offset search against a three-cycle search, three samples at ss_hot.
# signoff also judges offset_sigma on these three samples, which says nothing
# about a 40-sample sigma, so its exit status is ignored here. The comparison
# fails on its own if a sample's figure is missing.
review-offset: $(GDS)
	-signoff sim $(CONFIG) offset offset_cycles --corner ss_hot --samples 3 --at vcm=0.3 --out $(REVIEW)/offset
	$(PYTHON) benches/compare_offsets.py $(REVIEW)/offset/spec

# The same with LL high, the three cycles at 5 MHz
review-offset-ll: $(GDS)
	-signoff sim $(CONFIG) offset offset_cycles --corner ss_hot --samples 3 --at vcm=0.3 --at ll=1 --at period=200e-9 --out $(REVIEW)/offset_ll
	$(PYTHON) benches/compare_offsets.py $(REVIEW)/offset_ll/spec

# Each bias line's shift from its DC point and its ripple under the clock, in
# both ranges, at tt and ss_hot
review-bias-lines: $(GDS)
	signoff sim $(CONFIG) bias_clocked --corner tt,ss_hot --at ll=0 --at period=20e-9 --out $(REVIEW)/bias_lines
	signoff sim $(CONFIG) bias_clocked --corner tt,ss_hot --at ll=1 --at period=200e-9 --out $(REVIEW)/bias_lines_ll
	@grep -H -E "^[a-z]+_(shift|ripple)_mv" $(REVIEW)/bias_lines*/spec/*/*/run.log | sed 's|$(REVIEW)/||; s|/spec/bias_clocked/| |; s|/run.log:| |'

# The function bench on a copy whose preamp tail mirror is 3% high
review-dr4:
	rm -rf $(REVIEW)/dr4 && mkdir -p $(REVIEW)/dr4
	tar --exclude=./build --exclude=./.git -cf - . | tar -C $(REVIEW)/dr4 -xf -
	cd $(REVIEW)/dr4 && patch -p1 < benches/variants/preamp_tail_high.patch
	cd $(REVIEW)/dr4 && $(PYTHON_EXE) layout/frontend.py build/gds
	cd $(REVIEW)/dr4 && signoff sim $(CONFIG) function --corner tt,ss_cold,ss_hot,ff_cold

# The offset search with 25 mV added at the input, beyond its range, must
# print no offset_mv, so the run fails and both logs say why.
review-offset-range: $(GDS)
	! signoff sim $(CONFIG) offset --corner tt --samples 2 --at vcm=0.3 --at vos=0.025 --out $(REVIEW)/offset_range
	test $$(grep -l "beyond the +-20 mV search range" $(REVIEW)/offset_range/spec/offset/*/run.log | wc -l) -eq 2

# Each block's shortest bench and the whole-circuit function and delay, once at
# the crossings of process, supply, temperature and passives. Kept out of CI.
CROSSINGS := ff_hot_low,ss_cold_rc_low,ff_cold_rc_high,sf_cold,sf_hot,fs_cold,fs_hot
# Every bench runs even after one fails, and the target fails at the end.
crossings: $(GDS)
	@failed=""; \
	for bench in bias preamp_op; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --schematic --out build/crossings/$$bench || failed="$$failed $$bench"; \
	done; \
	for bench in preamp_ac ramp core_latch latch function delay; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed in$$failed"; exit 1; fi

# The whole-circuit function and delay benches at the crossings with LL high at 5 MHz
crossings-ll: $(GDS)
	signoff sim benches/crossings.toml function delay --corner $(CROSSINGS) --at ll=1 --at period=200e-9 --out build/crossings/light_load
