CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all whole test measure-tests signoff pending vdiba-op swing blocks

all: cosim

include $(sort $(wildcard mk/*.mk))

# MAIN JOB
# The benches simulate the extracted core, so the layout is built with the controller
whole: cosim layout cells/tune_dac.spice
	signoff sim signoff/lowbiq.toml whole --corner tt --samples 0

# TESTS
test: cosim layout model measure-tests logic-cases logic-reset logic-synth signoff pending

measure-tests:
	@for test in tests/measure/*.test; do tclsh $$test || exit 1; done

signoff: cosim layout model schematic
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# BLOCK BENCHES
vdiba-op:
	signoff sim signoff/lowbiq.toml vdiba_op --corner $(CORNERS) --out build/blocks/vdiba_op

swing:
	signoff sim signoff/lowbiq.toml swing --corner $(CORNERS) --out build/blocks/swing

blocks: vdiba-op swing comparator_corners comparator_mismatch tune_dac_corners
