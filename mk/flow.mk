# slot sequencer through the stock OpenROAD flow, about 1.5 CPU-minutes

FLOW_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/flow)

.PHONY: flow

flow:
	flow/run.sh $(FLOW_DIR)
