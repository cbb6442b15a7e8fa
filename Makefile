CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all whole test measure-tests signoff pending vdiba-op comparator-bench blocks

all: cosim

include $(sort $(wildcard mk/*.mk))

# MAIN JOB
whole: cosim
	signoff sim signoff/lowbiq.toml whole --corner tt --samples 0

# TESTS
test: cosim measure-tests logic-cases logic-reset signoff pending

measure-tests:
	@for test in tests/measure/*.test; do tclsh $$test || exit 1; done

signoff: cosim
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

comparator-bench:
	signoff sim signoff/lowbiq.toml comparator --corner $(CORNERS) --out build/blocks/comparator

blocks: vdiba-op comparator-bench tune_dac_corners
