# real-number model. make model runs the model bench at tt (fit from block runs, then the SNDR at
# -6 dBFS). make model-curve, outside CI, records the SNDR against input level at tt and at the
# two other corners, and the spectrum at tt, into doc/records.
SIGNOFF      ?= signoff
CONFIG       ?= signoff/arlem.toml
PYTHON       ?= python3
MODEL_DIR    ?= build/model
MODEL_CURVE_CORNERS ?= tt ss_cold ff_hot

.PHONY: model model-curve

model: rtl layout
	@rm -rf $(MODEL_DIR)/tt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_DIR)/tt

model-curve: rtl layout
	for corner in $(MODEL_CURVE_CORNERS); do \
		rm -rf $(MODEL_DIR)/curve-$$corner; \
		$(SIGNOFF) sim $(CONFIG) model_curve --corner $$corner --out $(MODEL_DIR)/curve-$$corner || exit 1; \
		$(PYTHON) -m arlem.model record --run $(MODEL_DIR)/curve-$$corner/spec/model_curve/$$corner \
			--corner $$corner --out doc/records || exit 1; \
	done
