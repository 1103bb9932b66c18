PYTHON ?= python3
SIGNOFF ?= signoff

# Magic's netlist of the slice against the reduced one that the quantizer benches simulate, at ss
REDUCE_OUT := build/reduce_compare
REDUCE_BENCHES := th_step decision kickback threshold8
REDUCE_NETLISTS := magic reduced
REDUCE_NETLIST_magic := build/extracted/lace_slice.spice
REDUCE_NETLIST_reduced := build/reduced/lace_slice.spice
REDUCE_AT_decision := --at temp=-40
REDUCE_AT_th_step := --at temp=-40
REDUCE_FIGURES := step_mv|time_ns|peak_mv|threshold8_mv|crossing8_mv
REDUCE_RUNS := $(foreach netlist,$(REDUCE_NETLISTS),$(REDUCE_BENCHES:%=$(REDUCE_OUT)/$(netlist).%.log))

.PHONY: reduce-compare
reduce-compare: $(REDUCE_RUNS)
	@for bench in $(REDUCE_BENCHES); do for netlist in $(REDUCE_NETLISTS); do \
		printf '%-10s %-8s ' $$bench $$netlist; \
		awk -F' = ' '$$1 == "peak_mv" { taps++; if ($$2 > worst) { worst = $$2; tap = taps } next } \
			{ printf "%s %s  ", $$1, $$2 } END { if (taps) printf "peak_mv %s (tap %d)", worst, tap; print "" }' \
			$(REDUCE_OUT)/$$netlist.$$bench.log; done; done

# both netlists come from the same make slice, so each run depends on the reduced one
# GNU time gives the CPU seconds of the whole signoff sim, ngspice and the post script included
.SECONDEXPANSION:
$(REDUCE_OUT)/%.log: build/reduced/lace_slice.spice benches/$$(subst .,,$$(suffix $$*)).sp $(wildcard benches/include/*.inc) \
		$(wildcard cells/*.spice) signoff/lace.toml sweeps/reduce.toml sweeps/reduce.mk
	@mkdir -p $(@D)
	/usr/bin/time -f "%U" -o $@.cpu $(SIGNOFF) sim -j 1 sweeps/reduce.toml $(subst .,,$(suffix $*)) --corner ss \
		$(REDUCE_AT_$(subst .,,$(suffix $*))) -D slice_netlist=$(REDUCE_NETLIST_$(basename $*)) \
		--out $(REDUCE_OUT)/$* > $@.run 2>&1 || { cat $@.run; exit 1; }
	{ cat $(REDUCE_OUT)/$*/spec/*/*/run.log; cat $(REDUCE_OUT)/$*/spec/*/*/post.log 2>/dev/null; } \
		| grep -E '^($(REDUCE_FIGURES)) = ' > $@.part
	echo "cpu_s = $$(cat $@.cpu)" >> $@.part
	mv $@.part $@
