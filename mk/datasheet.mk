# DATASHEET
# Run after the design changes, never by CI. The responses, noise and power are taken at the code
# that calibration finds at tt, read from the whole run's log.
DATASHEET_CONFIG  := signoff/datasheet/lowbiq.toml
DATASHEET_BUILD   := build/datasheet
DATASHEET_VENV    := $(DATASHEET_BUILD)/venv
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold
DATASHEET_CODE_LOG := $(DATASHEET_BUILD)/whole/spec/whole/tt/run.log
# source resistances behind the inputs, 50 Ohm being the testbenches' own
DATASHEET_SOURCES := 1,25,50,100

.PHONY: datasheet-plots datasheet-runs datasheet-whole datasheet-codes datasheet-at-code

datasheet-plots: datasheet-runs $(DATASHEET_VENV)/installed
	$(DATASHEET_VENV)/bin/python doc/datasheet_plots.py $(DATASHEET_BUILD) doc

# The whole run and the code sweep go side by side, two simulations at a time, and the runs at the
# found code follow the whole run.
datasheet-runs: cosim layout cells/tune_dac.spice
	@mkdir -p $(DATASHEET_BUILD)
	$(MAKE) --no-print-directory -j 2 datasheet-whole datasheet-codes
	$(MAKE) --no-print-directory datasheet-at-code

datasheet-whole:
	signoff sim signoff/lowbiq.toml whole --corner tt --samples 0 --out $(DATASHEET_BUILD)/whole

datasheet-codes:
	signoff sim $(DATASHEET_CONFIG) datasheet_codes --corner $(DATASHEET_CORNERS) -j 1 --out $(DATASHEET_BUILD)/codes

datasheet-at-code:
	@code=$$(sed -n 's/^code_found = \([0-9][0-9]*\)$$/\1/p' $(DATASHEET_CODE_LOG) | tail -n 1); \
	test -n "$$code" || { echo "no code_found in $(DATASHEET_CODE_LOG)"; exit 1; }; \
	echo "signoff sim $(DATASHEET_CONFIG) datasheet_responses datasheet_power --corner tt --at code=$$code -j 2"; \
	signoff sim $(DATASHEET_CONFIG) datasheet_responses datasheet_power --corner tt --at code=$$code -j 2 \
	  --out $(DATASHEET_BUILD)/at_code && \
	echo "signoff sim $(DATASHEET_CONFIG) datasheet_responses --corner tt --at code=$$code --at source_ohm=$(DATASHEET_SOURCES) -j 2" && \
	signoff sim $(DATASHEET_CONFIG) datasheet_responses --corner tt --at code=$$code --at source_ohm=$(DATASHEET_SOURCES) -j 2 \
	  --out $(DATASHEET_BUILD)/sources

# PLOTTING ENVIRONMENT
$(DATASHEET_VENV)/installed:
	python3 -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/pip install --quiet matplotlib==3.11.2
	touch $@
