# modulator at typical over five dc inputs, plain and corrected mean error and gain error of each

DC_SWEEP_POINTS := -0.6 -0.3 0 0.3 0.6
DC_SWEEP_DIR    ?= build/dc_sweep
DC_SWEEP_RUNS   := $(addprefix dc-sweep-point-,$(DC_SWEEP_POINTS))

.PHONY: dc-sweep $(DC_SWEEP_RUNS)

# each point has its own run folder, so make -j3 dc-sweep runs three at once
dc-sweep: $(DC_SWEEP_RUNS)
	$(PYTHON) -m arlem.modulator --sweep \
		$(foreach point,$(DC_SWEEP_POINTS),$(DC_SWEEP_DIR)/$(point)/spec/modulator/tt_vin_dc_*/run.log)

$(DC_SWEEP_RUNS): dc-sweep-point-%: rtl
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --samples 0 --at vin_dc=$* --out $(DC_SWEEP_DIR)/$*
