# -6 dBFS sine on the whole modulator, outside CI (about four CPU-hours per corner)
SIGNOFF     ?= signoff
CONFIG      ?= signoff/arlem.toml
PYTHON      ?= python3
SINE_DIR    ?= build/sine
SINE_CORNER ?= ss_cold
# input-referred noise in band from the noise bench, uV rms
SINE_NOISE_UV ?= 28.9

.PHONY: sine-typ sine-corner

sine-typ: SINE_CORNER = tt
sine-typ: SINE_NOISE_UV = 28.9
sine-typ: sine-corner

# The figures are read again from the run log, so the noise of the corner is the one added.
sine-corner: rtl
	@mkdir -p $(SINE_DIR)
	/usr/bin/time -f "cpu_s = %U user %S system, %e s wall" -o $(SINE_DIR)/$(SINE_CORNER).time.txt \
		$(SIGNOFF) sim $(CONFIG) sine --corner $(SINE_CORNER) --out $(SINE_DIR)/$(SINE_CORNER)
	$(PYTHON) -m arlem.sine $(SINE_DIR)/$(SINE_CORNER)/spec/sine/$(SINE_CORNER)/run.log \
		--noise-uv $(SINE_NOISE_UV) > $(SINE_DIR)/$(SINE_CORNER).figures.txt; \
		status=$$?; cat $(SINE_DIR)/$(SINE_CORNER).figures.txt; exit $$status
	@cat $(SINE_DIR)/$(SINE_CORNER).time.txt
	@echo "run folder $(SINE_DIR)/$(SINE_CORNER)/spec/sine/$(SINE_CORNER)"
