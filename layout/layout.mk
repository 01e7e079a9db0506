PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)

# the drawn sizes come from the core's cells
CORE_CELLS := $(addprefix cells/,renpilot_ota.spice renpilot_qfg.spice renpilot_pres.spice renpilot_mirror.spice)

build/layout/renpilot_core.gds: layout/renpilot_core.tcl layout/extblock.py $(CORE_CELLS)
	@mkdir -p build/layout
	$(MAGIC) layout/renpilot_core.tcl </dev/null >build/layout/build.log 2>&1 || { tail -20 build/layout/build.log; exit 1; }
	@grep "renpilot_core size" build/layout/build.log
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's own DRC; a missing count line means Magic did not run to the end.
layout-drc: build/layout/renpilot_core.gds
	$(MAGIC) layout/drc.tcl </dev/null >build/layout/drc.log 2>&1 || true
	@grep -v "^ *at " build/layout/drc.log | grep "x \|magic drc errors" || true
	@grep -q "^magic drc errors: 0$$" build/layout/drc.log

layout-rules: build/layout/renpilot_core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/renpilot_core.gds

doc/layout.png: build/layout/renpilot_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/renpilot_core.gds $@

# Magic's netlist as signoff matches it, with an n-well junction added for each drawn well
build/layout/renpilot_core.spice: build/layout/renpilot_core.gds layout/wells.py
	signoff extract signoff/renpilot_core.toml renpilot_core
	$(PYTHON_EXE) layout/wells.py build/layout/renpilot_core.gds build/extracted/renpilot_core.spice \
	    --points build/layout/renpilot_core.wells --out $@

layout-wells: build/layout/renpilot_core.spice
layout: layout-wells
.PHONY: layout-wells
