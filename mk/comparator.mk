# COMPARATOR
.PHONY: comparator_corners comparator_mismatch
comparator_corners:
	signoff sim signoff/lowbiq.toml comparator --corner tt,ss_cold,ff_hot -j 2

comparator_mismatch:
	signoff sim signoff/lowbiq.toml comparator --corner tt --samples 10 -j 2
