# SCHEMATIC WITH ESTIMATED WIRE LOADS
# signoff/lowbiq_schematic.toml simulates the core from these copies of its blocks. The drawn core's
# LVS reads the blocks in cells/, which hold no ideal element.
WIRED_CELLS := lowbiq_core vdiba comparator

.PHONY: schematic

schematic: $(WIRED_CELLS:%=build/schematic/%.spice)

build/schematic/%.spice: cells/%.spice cells/wire_loads.tcl
	tclsh cells/wire_loads.tcl $< $@
