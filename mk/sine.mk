# -6 dBFS sine on the whole modulator, outside CI, 5 cycles in 4096 periods after 256 of settling with
# SINE_PERIODS=4096 SINE_CYCLES=5. At reltol 3e-5 the first 100 periods at ff_hot took 7.75 CPU-seconds
# each on an idle machine, more than twice what the modulator deck takes a period. The run prints its CPU time after 100 periods, and it is stopped
# there when the whole record would take more than SINE_LIMIT_MIN CPU-minutes.
SIGNOFF      ?= signoff
CONFIG       ?= signoff/arlem.toml
PYTHON       ?= python3
SINE_DIR     ?= build/sine
SINE_CORNER  ?= ss_cold
SINE_PERIODS ?= 8192
SINE_CYCLES  ?= 9
# input-referred noise in band from the noise bench, uV rms
SINE_NOISE_UV ?= 28.9
SINE_SETTLE   ?= 256
SINE_LIMIT_MIN ?= 300

SINE_RUN = $(SINE_DIR)/$(SINE_CORNER)-$(SINE_PERIODS)

.PHONY: sine-typ sine-corner

sine-typ: SINE_CORNER = tt
sine-typ: SINE_NOISE_UV = 28.9
sine-typ: sine-corner

# The figures are read again from the run log, so the noise of the corner is the one added.
sine-corner: rtl layout
	@mkdir -p $(SINE_DIR)
	rm -f $(SINE_RUN)/spec/sine/*/run.log
	setsid /usr/bin/time -f "cpu_s = %U user %S system, %e s wall" -o $(SINE_RUN).time.txt \
		$(SIGNOFF) sim $(CONFIG) sine --corner $(SINE_CORNER) --at periods=$(SINE_PERIODS) \
		--at cycles=$(SINE_CYCLES) --out $(SINE_RUN) & run=$$!; \
	$(PYTHON) -m arlem.sine '$(SINE_RUN)/spec/sine/*/run.log' \
		--watch $$(( $(SINE_SETTLE) + $(SINE_PERIODS) )) --limit-min $(SINE_LIMIT_MIN) \
		|| { kill -- -$$run; wait $$run; exit 1; }; \
	wait $$run
	log=$$(ls $(SINE_RUN)/spec/sine/*/run.log) && \
	$(PYTHON) -m arlem.sine $$log --noise-uv $(SINE_NOISE_UV) > $(SINE_RUN).figures.txt; \
		status=$$?; cat $(SINE_RUN).figures.txt; exit $$status
	@cat $(SINE_RUN).time.txt
	@echo "run folder $$(dirname $$(ls $(SINE_RUN)/spec/sine/*/run.log))"
