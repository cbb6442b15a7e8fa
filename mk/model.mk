# VERILOG-A MODEL
MODEL_DIR  := build/model
MODEL_OSDI := $(MODEL_DIR)/lowbiq.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lowbiq.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

# MODEL RECORDS
# Too long for CI. Each corner is characterised as the model bench does, the comparator's bench gives
# the comparator model its offset and aperture, and the records run on the model, with one distortion
# transient of the transistor filter at the model's code to compare against. signoff sim exits 1
# when a row is missed, which is a result here, and a step that gave nothing is failed on the page.
MODEL_CORNERS     := tt ss_cold ss_hot ff_cold ff_hot ss_low_rc_cold
MODEL_RECORDS     := build/model_records
MODEL_RECORD_RUNS := $(addprefix model-record/,$(MODEL_CORNERS))

.PHONY: model-records model-records-page $(MODEL_RECORD_RUNS)

model-records: model cosim layout
	@rm -rf $(MODEL_RECORDS)
	@mkdir -p $(MODEL_RECORDS)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j 2 -O $(MODEL_RECORD_RUNS); \
	echo $$(( $$(date +%s) - start )) > $(MODEL_RECORDS)/elapsed_s
	@$(MAKE) --no-print-directory model-records-page

$(MODEL_RECORD_RUNS): model-record/%:
	signoff sim signoff/lowbiq.toml model --corner $* --out $(MODEL_RECORDS)/$*/model || true
	signoff sim signoff/lowbiq.toml comparator --corner $* --out $(MODEL_RECORDS)/$*/comparator || true
	tclsh benches/model_records.tcl $* $(MODEL_RECORDS)/$* $(MODEL_RECORDS)/$*/results.txt

model-records-page:
	@tclsh doc/model_records.tcl $(MODEL_RECORDS) > doc/model_records.rst.tmp; \
	status=$$?; test -s doc/model_records.rst.tmp && mv doc/model_records.rst.tmp doc/model_records.rst; exit $$status
