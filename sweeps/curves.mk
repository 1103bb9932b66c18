CURVES_OUT := build/curves

# the datasheet's curves, from one ramp run at tt and the model bench at each corner's 1.62 V
.PHONY: curves
curves: setup build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r doc/requirements.txt
	@mkdir -p $(CURVES_OUT)
	$(SIGNOFF) sim signoff/lace.toml ramp --corner tt
	cp build/signoff/lace.sim.ramp/spec/ramp/tt/codes.txt $(CURVES_OUT)/ramp_tt_codes.txt
	for corner in tt ss ff; do \
		$(SIGNOFF) sim signoff/lace.toml model --corner $$corner --at vdd=1.62 || exit 1; \
		cp build/signoff/lace.sim.model/spec/model/$${corner}_vdd_1.62/params.json $(CURVES_OUT)/params_$$corner.json; \
		cp build/signoff/lace.sim.model/spec/model/$${corner}_vdd_1.62/thresholds.npy $(CURVES_OUT)/thresholds_$$corner.npy; \
	done
	$(PYTHON) doc/curves.py transfer $(CURVES_OUT)/ramp_tt_codes.txt doc/transfer.png
	$(PYTHON) doc/curves.py thresholds $(CURVES_OUT)/thresholds_ss.npy doc/thresholds.png \
		--title "model at ss, 1.62 V, -40 C: 10,000 instances"
	$(PYTHON) doc/curves.py decision doc/decision.png tt=$(CURVES_OUT)/params_tt.json \
		ss=$(CURVES_OUT)/params_ss.json ff=$(CURVES_OUT)/params_ff.json

# gain and offset of the transistor thresholds at each corner, for the datasheet
THRESHOLDS_OUT := build/thresholds
.PHONY: thresholds
thresholds: setup build
	@mkdir -p $(THRESHOLDS_OUT)
	for corner in tt ss ff; do \
		$(SIGNOFF) sim signoff/lace.toml agreement --corner $$corner > $(THRESHOLDS_OUT)/agreement_$$corner.log 2>&1 \
			|| { tail -20 $(THRESHOLDS_OUT)/agreement_$$corner.log; exit 1; }; \
		grep -E '^(# |threshold_error_lsb|gain_error_pct|offset_error_lsb)' build/signoff/lace.sim.agreement/spec/agreement/$$corner/command.log \
			> $(THRESHOLDS_OUT)/$$corner.txt || exit 1; \
	done
	@grep -H -E '^(gain_error_pct|offset_error_lsb)' $(THRESHOLDS_OUT)/*.txt
