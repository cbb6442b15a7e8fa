# LAYOUT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Each script draws the cell of its name, the core last
LAYOUT_CELLS = filter_capacitors gate_feed vdiba_bias comparator lowbiq_core

.PHONY: layout layout-png

layout: build/layout/lowbiq_core.gds

# Magic keeps going after a Tcl error and waits at its prompt, so it reads /dev/null and every
# script's log is searched for an error before the next one runs.
build/layout/lowbiq_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "magic layout/$$cell.tcl"; \
	  (cd build/layout && $(MAGIC) ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) || exit 1; \
	  if grep -E "invalid command name|can't read|wrong # args|no such variable|Error while reading|^Error" build/layout/$$cell.log; then \
	    echo "layout/$$cell.tcl failed, see build/layout/$$cell.log"; exit 1; \
	  fi; \
	  test -s build/layout/$$cell.gds || { echo "missing build/layout/$$cell.gds"; exit 1; }; \
	done

layout-png: build/layout/lowbiq_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/lowbiq_core.gds doc/lowbiq_core_layout.png 900
