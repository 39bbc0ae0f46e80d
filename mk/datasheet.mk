# The datasheet reads the last sign-off run and the committed records in doc/records. The records
# are runs outside CI on the extracted frontend (make layout first).
SIGNOFF ?= signoff
PYTHON  ?= python3
ARLEM_VALUES    ?= build/signoff/arlem/spec/values.csv
FRONTEND_VALUES ?= build/signoff/arlem_frontend/spec/values.csv
DATASHEET       ?= doc/datasheet.md
RECORDS_CONFIG  := mk/records.toml
RECORDS_RUNS    ?= build/work/datasheet
# reference resistor lengths in um, 118 is the design value
RECORDS_LSETS   := 85 100 118 140 170 200 240 340 480
RECORDS_CORNERS := tt ss_cold

runs_of = $(foreach corner,$(RECORDS_CORNERS),$(foreach lset,$(RECORDS_LSETS),$(RECORDS_RUNS)/$(1)/$(corner)-$(lset)/ok))
INJECTION_RUNS := $(call runs_of,injection)
BIAS_RUNS      := $(call runs_of,bias)
SETTLE_RUNS    := $(call runs_of,settle)

.PHONY: datasheet plots records records-injection records-bias records-ota

# The sweep runs a schematic copy of arlem_bias whose reference resistor (XR and its replica XRSU)
# takes the length lset, and the injection bench with that copy in place of the cell. Both are
# made here from the product's own files, so that the cell itself takes no parameter.
TRIM_BIAS := build/records/arlem_bias_trim.spice
TRIM_INJECTION := build/records/injection_trim.sp

$(TRIM_BIAS): cells/arlem_bias.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt arlem_bias \(.*\)$$/.subckt arlem_bias_trim \1 lset=118/' \
		-e '/^XR \|^XRSU /s/ l=118$$/ l={lset}/' -e 's/^\.ends arlem_bias$$/.ends arlem_bias_trim/' $< > $@
	test $$(grep -c 'l={lset}$$' $@) -eq 2 && grep -q '^\.ends arlem_bias_trim$$' $@

$(TRIM_INJECTION): benches/injection.sp
	@mkdir -p $(@D)
	sed -e 's/^\(XBIAS .*\) arlem_bias$$/\1 arlem_bias_trim lset={lset}/' \
		-e 's|^\.include cells/arlem_gmc.spice$$|&\n.include $(TRIM_BIAS)\n.param lset=118|' $< > $@
	grep -q 'arlem_bias_trim lset={lset}$$' $@ && grep -q '^\.include $(TRIM_BIAS)$$' $@

# The plots are not remade here, so that the sheet needs no matplotlib. A plot made from other
# records than those committed fails the sheet.
datasheet:
	$(PYTHON) -m arlem.datasheet --arlem $(ARLEM_VALUES) --frontend $(FRONTEND_VALUES) --out $(DATASHEET)

plots:
	$(PYTHON) -m arlem.plots --records doc/records --out doc/plots

# each injection run takes 4 to 6 CPU-minutes, so use make -j3
records: records-injection records-bias records-ota

# Every run leaves an ok file, so that an interrupted sweep resumes where it stopped.
$(RECORDS_RUNS)/injection/%/ok: $(TRIM_BIAS) $(TRIM_INJECTION)
	rm -rf $(@D) && mkdir -p $(dir $(@D))
	$(SIGNOFF) sim $(RECORDS_CONFIG) injection --corner $(firstword $(subst -, ,$*)) \
		--at lset=$(lastword $(subst -, ,$*)) --out $(@D) > $(@D).log 2>&1 || (cat $(@D).log; exit 1)
	touch $@

$(RECORDS_RUNS)/bias/%/ok: $(TRIM_BIAS) $(TRIM_INJECTION)
	rm -rf $(@D) && mkdir -p $(dir $(@D))
	$(SIGNOFF) sim $(RECORDS_CONFIG) bias_current --corner $(firstword $(subst -, ,$*)) \
		--at lset=$(lastword $(subst -, ,$*)) --out $(@D) > $(@D).log 2>&1 || (cat $(@D).log; exit 1)
	touch $@

$(RECORDS_RUNS)/settle/%/ok: $(TRIM_BIAS) $(TRIM_INJECTION)
	rm -rf $(@D) && mkdir -p $(dir $(@D))
	$(SIGNOFF) sim $(RECORDS_CONFIG) injection_settle --corner $(firstword $(subst -, ,$*)) \
		--at lset=$(lastword $(subst -, ,$*)) --out $(@D) > $(@D).log 2>&1 || (cat $(@D).log; exit 1)
	touch $@

$(RECORDS_RUNS)/ota/tt/ok:
	rm -rf $(@D) && mkdir -p $(dir $(@D))
	$(SIGNOFF) sim $(RECORDS_CONFIG) ota_loop --corner tt --out $(@D) > $(@D).log 2>&1 || (cat $(@D).log; exit 1)
	touch $@

records-injection: $(RECORDS_RUNS)/injection/tt-118/ok
	$(PYTHON) -m arlem.records injection --make-target records-injection --lset 118 \
		--run $(RECORDS_RUNS)/injection/tt-118 --out doc/records/injection_tt.csv

records-bias: $(INJECTION_RUNS) $(BIAS_RUNS) $(SETTLE_RUNS)
	$(PYTHON) -m arlem.records bias --make-target records-bias --runs $(RECORDS_RUNS) \
		--corners $(RECORDS_CORNERS) --lsets $(RECORDS_LSETS) --out doc/records/injection_vs_bias.csv

records-ota: $(RECORDS_RUNS)/ota/tt/ok
	$(PYTHON) -m arlem.records ota --make-target records-ota \
		--run $(RECORDS_RUNS)/ota/tt --out doc/records/ota_loop_tt.csv
