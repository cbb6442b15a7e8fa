# TUNE DAC
cells/tune_dac.spice: cells/tune_dac.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

.PHONY: tune_dac_corners
tune_dac_corners: cells/tune_dac.spice
	signoff sim signoff/lowbiq.toml tune_dac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
