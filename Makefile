SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG  := signoff/arlem.toml
# every configuration in signoff/ other than the modulator's
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_cold_low ff_hot_low ss_cold_passives_low ff_hot_passives_high

include mk/sequencer.mk
include mk/layout.mk
include mk/dc_sweep.mk
include mk/sine.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk
include mk/replay.mk
include mk/input_hd3.mk

.PHONY: sim-typ corners injection blocks test check gmid loop crossings block-mismatch

# about 5 CPU-minutes, most of it the 272 periods of the transistor run
sim-typ: rtl layout
	@echo "sim-typ: whole modulator at tt, +0.4 V dc, 272 periods; this takes about 5 CPU-minutes"
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --samples 0 --out build/sim-typ | tee build/sim-typ.log
	@$(PYTHON) -m arlem.summary build/sim-typ.log build/sim-typ/spec/modulator/tt/post.log tt

corners: rtl layout
	@mkdir -p build/corners
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) modulator --corner $$corner --samples 0 --out build/corners/$$corner \
			| tee build/corners/$$corner.log || exit 1; \
		$(PYTHON) -m arlem.summary build/corners/$$corner.log \
			build/corners/$$corner/spec/modulator/$$corner/post.log $$corner || exit 1; \
	done

injection: layout
	$(SIGNOFF) sim $(CONFIG) injection --corner tt --out build/injection
	$(PYTHON) -m arlem.injection --table build/injection/spec/injection/tt/run.log

# benches with no row of their own, which signoff run leaves out
blocks: rtl
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) comparator --corner $$corner --out build/signoff/blocks || exit 1; \
		$(SIGNOFF) sim $(CONFIG) sequencer_smoke --corner $$corner --out build/signoff/blocks || exit 1; \
	done

# outside CI: every block bench at the crossings of the specification's ranges, then mismatch of
# the ota loop and the injection sweep at tt
crossings: rtl layout
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim mk/crossings.toml ota_loop gmc_loop startup comparator injection modulator \
			--corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

block-mismatch: layout
	$(SIGNOFF) sim mk/crossings.toml ota_loop injection --corner tt --samples 5 --out build/block-mismatch

test:
	$(PYTHON) -m pytest -q tests

# The modulator's configuration runs beside the others, which run one after another. Each log is
# printed whole once all have ended, and the target fails if any verdict is a failure. The datasheet
# is then made from that run into build/, which shows that it can be, and leaves the committed one
# alone.
check: test rtl blocks layout
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) > build/signoff-arlem.log 2>&1 & modulator=$$!; \
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
		$(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$modulator || status=1; \
	for config in $(CONFIG) $(BLOCK_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0
	$(MAKE) -s datasheet DATASHEET=build/datasheet.md

gmid:
	$(PYTHON) -m arlem.gmid

loop:
	$(PYTHON) -m arlem.loopdesign
