# RANGE CROSSINGS
# Run once before the corners count as closed, and again after a block changes. Not part of make test.
CROSSINGS_CONFIG := signoff/crossings/lowbiq.toml
CROSSINGS        := ss_cold_high_supply,ff_hot_low_supply,ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_cold,ff_high_rc_hot
CROSSING_ROWS    := whole startup span loop
CROSSING_BLOCKS  := comparator tune_dac swing vdiba_op

comma := ,
CROSSING_NAMES := $(subst $(comma), ,$(CROSSINGS))
CORNER_NAMES   := $(subst $(comma), ,$(CORNERS))

# Every run is one bench at one corner in its own folder, so that each table.md judges that corner
# alone. The block benches also run at the five corners, because a block is judged against its range there.
# Longest runs first, so that three at a time stay busy.
CROSSING_RUNS := $(foreach bench,$(CROSSING_ROWS),$(addprefix crossing/$(bench)/,$(CROSSING_NAMES))) \
                 $(foreach bench,$(CROSSING_BLOCKS),$(addprefix crossing/$(bench)/,$(CORNER_NAMES) $(CROSSING_NAMES)))

.PHONY: crossings crossings-table $(CROSSING_RUNS)

crossings: cosim layout cells/tune_dac.spice
	@mkdir -p build/crossings
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j 3 -O $(CROSSING_RUNS); \
	echo $$(( $$(date +%s) - start )) > build/crossings/elapsed_s
	@$(MAKE) --no-print-directory crossings-table

# signoff sim exits 1 when a row is missed, which is a result here. A run that printed nothing shows in
# the table as such, and then the table's script fails the target.
$(CROSSING_RUNS): crossing/%:
	signoff sim $(CROSSINGS_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	  --out build/crossings/$* $(if $(filter whole/%,$*),--samples 0) || true

crossings-table:
	@tclsh doc/crossings.tcl build/crossings > doc/crossings.rst.tmp; \
	status=$$?; test -s doc/crossings.rst.tmp && mv doc/crossings.rst.tmp doc/crossings.rst; exit $$status
