# comparator replay at the loop decks' solver settings, outside CI
# One run per tolerance of REPLAY_RELTOLS, then the table of arlem.replay; -j2 runs two at once.

SIGNOFF        ?= signoff
PYTHON         ?= python3
REPLAY_DIR     ?= build/replay
REPLAY_RELTOLS ?= 1e-3 3e-4 1e-4 3e-5 1e-5 1e-6
REPLAY_BAND_MV ?= 0.5
# CORNER is read once here, so the defaults of other make files do not change it
REPLAY_CORNER  := $(if $(CORNER),$(CORNER),ff_hot)

REPLAY_CONFIG := $(REPLAY_DIR)/replay.toml
REPLAY_RUNS   := $(foreach reltol,$(REPLAY_RELTOLS),$(REPLAY_DIR)/$(REPLAY_CORNER)/reltol_$(reltol).done)

.PHONY: comparator-replay comparator-replay-cases

# The bench is not a row of signoff/arlem.toml, so a configuration of its own is written here with
# the corners and cells of that one.
define REPLAY_TOML
include = "signoff/arlem.limits.toml"
name = "comparator_replay"

[library]
cells = ["arlem_frontend", "arlem_ota", "arlem_dac", "arlem_gmc_core", "arlem_gmc_cmfb", "arlem_comparator", "arlem_bias"]
schematic = "cells/{cell}.spice"
layout = ""

[[bench]]
name = "comparator_replay"
deck = "benches/comparator_replay.sp"
minutes = 30
endef
export REPLAY_TOML

$(REPLAY_CONFIG): mk/replay.mk
	@mkdir -p $(@D)
	printf '%s\n' "$$REPLAY_TOML" > $@

$(REPLAY_DIR)/$(REPLAY_CORNER)/reltol_%.done: $(REPLAY_CONFIG) benches/comparator_replay.sp tests/cases/comparator_replay/y.txt | rtl
	@mkdir -p $(@D)
	/usr/bin/time -f "cpu_s = %U user %S system, %e s wall" -o $(REPLAY_DIR)/$(REPLAY_CORNER)/reltol_$*.time.txt \
		$(SIGNOFF) sim $(REPLAY_CONFIG) comparator_replay --corner $(REPLAY_CORNER) --samples 0 \
		--at reltol_loop=$* --out $(REPLAY_DIR)/$(REPLAY_CORNER)/reltol_$* > $(REPLAY_DIR)/$(REPLAY_CORNER)/reltol_$*.log
	touch $@

comparator-replay: $(REPLAY_RUNS)
	$(PYTHON) -m arlem.replay --band $(REPLAY_BAND_MV) --cases tests/cases/comparator_replay/cases.csv \
		$(foreach reltol,$(REPLAY_RELTOLS),$(REPLAY_DIR)/$(REPLAY_CORNER)/reltol_$(reltol)/spec/comparator_replay/*/run.log) \
		| tee $(REPLAY_DIR)/$(REPLAY_CORNER)/table.md

# the cases again from a modulator record (wrdata of v(strobe) v(xa.x2p) v(xa.x2n))
comparator-replay-cases:
	@test -n "$(REPLAY_RECORD)" || { echo "give REPLAY_RECORD=file" >&2; exit 1; }
	$(PYTHON) tests/cases/comparator_replay/generate.py $(REPLAY_RECORD)
