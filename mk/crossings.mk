# RANGE CROSSINGS
# Run once before the corners count as closed, and again after a block changes. Not part of make test.
CROSSINGS_CONFIG := signoff/crossings/lowbiq.toml
CROSSINGS_REPORT := build/signoff/lowbiq-crossings/report.json

.PHONY: crossings crossings-table

# signoff run exits 1 when a row is missed, which is a result here. A run that left no report, or a
# report without its rows, makes the page's script fail the target.
crossings: cosim layout model cells/tune_dac.spice
	@mkdir -p build/crossings
	@start=$$(date +%s); \
	signoff run $(CROSSINGS_CONFIG) --only spec > build/crossings/run.log 2>&1; \
	echo $$(( $$(date +%s) - start )) > build/crossings/elapsed_s; \
	tail -n 1 build/crossings/run.log
	@$(MAKE) --no-print-directory crossings-table

crossings-table:
	@tclsh doc/crossings.tcl $(CROSSINGS_REPORT) build/crossings/elapsed_s > doc/crossings.rst.tmp; \
	status=$$?; test $$status -eq 0 && mv doc/crossings.rst.tmp doc/crossings.rst; rm -f doc/crossings.rst.tmp; exit $$status
