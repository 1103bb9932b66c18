PYTHON ?= python3
SIGNOFF ?= signoff

CROSSINGS_OUT := build/crossings
CROSSING_NAMES := slow_cold fast_hot_low fast_hot_low_res_high fast_cold_high slow_hot_high \
	slow_passives_low fast_passives_high
CROSSING_DECKS := backend_th frontend_ladder frontend_chain backend_comparator backend_clkgen

# block deck settings
CROSSING_slow_cold := --corner ss --vdd 1.62 --temp -40 --res high
CROSSING_fast_hot_low := --corner ff --vdd 1.62 --temp 85 --res low
CROSSING_fast_hot_low_res_high := --corner ff --vdd 1.62 --temp 85 --res high
CROSSING_fast_cold_high := --corner ff --vdd 1.98 --temp -40 --res low
CROSSING_slow_hot_high := --corner ss --vdd 1.98 --temp 85 --res high
CROSSING_slow_passives_low := --corner ss --vdd 1.62 --temp -40 --res low
CROSSING_fast_passives_high := --corner ff --vdd 1.98 --temp 85 --res high

# decision bench settings
# the sign-off corners serve where their passives fit, and sweeps/crossings.toml adds the other two
DECISION_slow_cold := signoff/lace.toml --corner ss --at vdd=1.62 --at temp=-40
DECISION_fast_hot_low := signoff/lace.toml --corner ff --at vdd=1.62 --at temp=85
DECISION_fast_hot_low_res_high := sweeps/crossings.toml --corner ff_res_high --at vdd=1.62 --at temp=85
DECISION_fast_cold_high := signoff/lace.toml --corner ff --at vdd=1.98 --at temp=-40
DECISION_slow_hot_high := signoff/lace.toml --corner ss --at vdd=1.98 --at temp=85
DECISION_slow_passives_low := sweeps/crossings.toml --corner ss_res_low --at vdd=1.62 --at temp=-40
DECISION_fast_passives_high := sweeps/crossings.toml --corner ff_res_high --at vdd=1.98 --at temp=85

# step bench settings, the same as the decision bench's, and ss at 1.62 V and 85 C, where the
# preamplifiers' headroom at full scale is least
TH_STEP_NAMES := slow_hot_low $(CROSSING_NAMES)
TH_STEP_slow_hot_low := signoff/lace.toml --corner ss --at vdd=1.62 --at temp=85
$(foreach name,$(CROSSING_NAMES),$(eval TH_STEP_$(name) := $(DECISION_$(name))))

CROSSING_BLOCK_RUNS := $(foreach deck,$(CROSSING_DECKS),$(CROSSING_NAMES:%=$(CROSSINGS_OUT)/$(deck).%.log))
CROSSING_DECISION_RUNS := $(CROSSING_NAMES:%=$(CROSSINGS_OUT)/decision.%.log)
CROSSING_TH_STEP_RUNS := $(TH_STEP_NAMES:%=$(CROSSINGS_OUT)/th_step.%.log)

.PHONY: crossings
crossings: $(CROSSING_BLOCK_RUNS) $(CROSSING_DECISION_RUNS) $(CROSSING_TH_STEP_RUNS)
	@echo "crossings: logs in $(CROSSINGS_OUT)"

# each log is written under another name first, so a failed run leaves no log and runs again
# a block log depends on its own deck only, so editing one deck reruns only its crossings
.SECONDEXPANSION:
$(CROSSINGS_OUT)/%.log: benches/blocks/$$(basename $$*).sp $(wildcard benches/include/*.inc) $(wildcard cells/*.spice) \
		lace/spice.py sweeps/crossings.mk
	@mkdir -p $(@D)
	$(PYTHON) -m lace.spice benches/blocks/$(basename $*).sp $(CROSSING_$(patsubst .%,%,$(suffix $*))) \
		--folder $(CROSSINGS_OUT)/$* > $@.part
	mv $@.part $@

# the whole quantizer runs after every block deck
$(CROSSINGS_OUT)/decision.%.log: benches/decision.sp $(wildcard benches/include/*.inc) $(wildcard cells/*.spice) \
		build/gds/lace_slice.gds build/reduced/lace_slice.spice signoff/lace.toml sweeps/crossings.toml sweeps/crossings.mk | $(CROSSING_BLOCK_RUNS)
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(DECISION_$*) decision --out $(CROSSINGS_OUT)/decision.$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(CROSSINGS_OUT)/th_step.%.log: benches/th_step.sp $(wildcard benches/include/*.inc) $(wildcard cells/*.spice) \
		build/gds/lace_slice.gds build/reduced/lace_slice.spice signoff/lace.toml sweeps/crossings.toml sweeps/crossings.mk
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(TH_STEP_$*) th_step --out $(CROSSINGS_OUT)/th_step.$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
