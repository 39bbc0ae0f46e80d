# Third harmonic of the input path from dac windows of the extracted frontend at one corner, outside
# CI: 45 transients of 700 ns, 5 to 7 CPU-minutes. make input-hd3 CORNER=ss_cold
SIGNOFF       ?= signoff
PYTHON        ?= python3
CORNER        ?= tt
INPUT_HD3_DIR ?= build/input-hd3

INPUT_HD3_RUN = $(INPUT_HD3_DIR)/$(CORNER)

.PHONY: input-hd3

input-hd3: layout
	$(SIGNOFF) sim mk/input_hd3.toml input_hd3 --corner $(CORNER) -D frontend_gds=$(LAYOUT_GDS) \
		--out $(INPUT_HD3_RUN)
	$(PYTHON) -m arlem.inputpath --table $(INPUT_HD3_RUN)/spec/input_hd3/$(CORNER)/run.log \
		> $(INPUT_HD3_RUN)/figures.txt; status=$$?; cat $(INPUT_HD3_RUN)/figures.txt; exit $$status
