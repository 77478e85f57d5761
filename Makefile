PYTHON ?= python3
SIGNOFF ?= signoff

COSIM_LIB = build/cosim/vanbor_ctrl.so
COSIM_SOURCES = cosim/vanbor_ctrl_cosim.sv rtl/vanbor_ctrl.sv cosim/build.sh

.PHONY: all cosim sim cosim-check pytest signoff test clean layout layout-plot

all: cosim

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES)
	sh cosim/build.sh

# whole circuit at the typical corner
sim: $(COSIM_LIB)
	$(SIGNOFF) sim signoff/vanbor.toml trip --corner tt --samples 0 --at temp=27

# controller alone in ngspice: bit length, search length and the supply dip
cosim-check: $(COSIM_LIB)
	mkdir -p build/tb
	sed 's#\$$ROOT#$(CURDIR)#g' tb/ctrl_cosim.sp > build/tb/ctrl_cosim.sp
	cd build/tb && ngspice -b ctrl_cosim.sp > ctrl_cosim.log 2>&1
	$(PYTHON) tb/check_cosim.py build/tb/ctrl_cosim.log

# bandgap core layout, gds and mag in build/layout
LAYOUT_GDS = build/layout/vanbor_bandgap.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/vanbor_bandgap.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/vanbor_bandgap.tcl < /dev/null

# layout plot for doc/, from the built gds
layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) doc/bandgap_layout.png 900

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM_LIB) $(LAYOUT_GDS)
	$(SIGNOFF) run signoff/bandgap.toml
	$(SIGNOFF) run signoff/vanbor.toml

test: cosim cosim-check pytest signoff

clean:
	rm -rf build
