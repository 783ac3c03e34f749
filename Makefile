CONFIG := signoff/raise.toml
CORNER ?= tt
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all build ctrl ctrl_power layout sizing test fast_load hold_load no_load kick model core_load logic flow crossings bursts signoff pending datasheet load_points clean

all: build

build: ctrl layout

ctrl: build/ctrl/raise_ctrl.sp build/ctrl/raise_ctrl.vvp build/ctrl/raise_ctrl_cells.sp

build/ctrl/raise_ctrl.v: rtl/raise_ctrl.sv rtl/raise_ctrl.ys
	mkdir -p build/ctrl
	ln -sfn $(STDCELL_LIB) build/ctrl/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -s rtl/raise_ctrl.ys

# transistor level, for ctrl_power
build/ctrl/raise_ctrl_cells.sp: build/ctrl/raise_ctrl.v scripts/cells_to_spice.py
	python3 scripts/cells_to_spice.py --name raise_ctrl_cells build/ctrl/raise_ctrl.v $@

# event-driven, for the whole-circuit benches
build/ctrl/raise_ctrl.sp: build/ctrl/raise_ctrl.v build/ctrl/raise_ctrl.vvp scripts/cosim_to_spice.py
	python3 scripts/cosim_to_spice.py build/ctrl/raise_ctrl.v $(CURDIR)/build/ctrl/raise_ctrl.vvp $@

# icarus rejects ifnone on edge-sensitive paths; every path delay in the
# models is zero, so the keyword is dropped in a build copy
build/ctrl/sg13g2_stdcell_icarus.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p build/ctrl
	sed -E 's/^\s*ifnone\s*$$//' $< > $@

# the kit's timescale comes first so that the netlist inherits it
build/ctrl/raise_ctrl.vvp: build/ctrl/raise_ctrl.v build/ctrl/sg13g2_stdcell_icarus.v
	iverilog -g2012 -s raise_ctrl -o $@ build/ctrl/sg13g2_stdcell_icarus.v $(STDCELL)/verilog/sg13g2_udp.v build/ctrl/raise_ctrl.v

# the core's layout, and its well junctions in cells/raise_core_wells.sp
layout: build/layout/raise_core.gds

build/layout/raise_core.gds: layout/raise_core.py
	python3 layout/raise_core.py

sizing:
	python3 sizing/make_tables.py

test: build
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

# one bench at one corner, no mismatch samples: make fast_load CORNER=slow
fast_load hold_load no_load ctrl_power kick model: build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# the controller around the model and its stock flow, which no corner bears on
logic flow: build
	signoff sim $(CONFIG) $@ --corner tt

# the drawn core with the schematic blocks around it: make core_load CORNER=slow
core_load: build
	signoff sim signoff/raise_core.toml $@ --corner $(CORNER) --samples 0

# the crossings outside CI: the whole circuit hot and fast at low supply and
# fast at high supply and cold, then the core's bench against the passives'
# corners
crossings: build
	signoff sim $(CONFIG) fast_load --corner fast --at vdd=1.08 --samples 0
	signoff sim $(CONFIG) no_load --corner fast --at vdd=1.08 --samples 0
	signoff sim $(CONFIG) no_load --corner fast --at temp=-40 --samples 0
	signoff sim crossings/raise_core.toml core_load --corner fast_low_cap_bcs --samples 0
	signoff sim crossings/raise_core.toml core_load --corner slow_cap_wcs --samples 0

# the controller's RTL with the model's tt and slow parameters through 2 ms
# of duty-cycled bursts, outside CI
bursts:
	mkdir -p build/model
	echo "parameters,vout_min_v,power_mean_uw,run" > build/model/bursts.tmp
	for corner in tt slow; do \
	  iverilog -g2012 -P'raise_bursts.CORNER="'$$corner'"' -s raise_bursts -o build/model/bursts_$$corner.vvp \
	    model/raise_bursts.sv model/raise_model.sv rtl/raise_ctrl.sv && \
	  vvp -n build/model/bursts_$$corner.vvp > build/model/bursts_$$corner.log || exit 1; \
	  cat build/model/bursts_$$corner.log; \
	  vout=$$(sed -n 's/^lowest_vout_v = //p' build/model/bursts_$$corner.log); \
	  power=$$(sed -n 's/^power_uw = //p' build/model/bursts_$$corner.log); \
	  [ -n "$$vout" ] && [ -n "$$power" ] || { echo "bursts: no figures at $$corner"; exit 1; }; \
	  echo "$$corner,$$vout,$$power,make bursts of $$(git rev-parse --short HEAD)" >> build/model/bursts.tmp; \
	done
	mv build/model/bursts.tmp build/model/bursts.csv

signoff: build
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# the datasheet's tables and plots from a finished sign-off run of both
# configurations: make datasheet RUN="clean-clone .ci/run of commit abc1234"
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give RUN, the name of the sign-off run"; exit 1; }
	python3 doc/datasheet.py "$(RUN)"

# fast_load at tt at other loads, for the Vout against load plot
LOAD_POINTS := 10u,30u,70u,100u
# signoff sim exits non-zero because the 50 uA rows are judged at the other
# loads too; load_points.py refuses any run that printed no vout
load_points: build
	-signoff sim $(CONFIG) fast_load --corner tt --samples 0 --at i_load=$(LOAD_POINTS) -j 2 --out build/load_points
	python3 doc/load_points.py build/load_points doc/load_points_tt.csv

clean:
	rm -rf build
