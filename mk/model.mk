# real-number model. make model runs the model bench at tt (fit from block runs, then the SNDR at
# -6 dBFS). make model-curve, outside CI, records the SNDR against input level at tt and at the
# corner of the lowest model_sndr (ss_cold), and the spectrum at tt, into doc/records.
SIGNOFF      ?= signoff
CONFIG       ?= signoff/arlem.toml
PYTHON       ?= python3
MODEL_DIR    ?= build/model
MODEL_WORST  ?= ss_cold

.PHONY: model model-curve

model: rtl layout
	@rm -rf $(MODEL_DIR)/tt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_DIR)/tt

model-curve: rtl layout
	for corner in tt $(MODEL_WORST); do \
		rm -rf $(MODEL_DIR)/curve-$$corner; \
		$(SIGNOFF) sim $(CONFIG) model_curve --corner $$corner --out $(MODEL_DIR)/curve-$$corner || exit 1; \
		$(PYTHON) -m arlem.model record --run $(MODEL_DIR)/curve-$$corner/spec/model_curve/$$corner \
			--corner $$corner --out doc/records || exit 1; \
	done
