CONFIG := signoff/raise.toml
CORNER ?= tt
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all build ctrl sizing test fast_load hold_load no_load signoff pending clean

all: build

build: ctrl

ctrl: build/ctrl/raise_ctrl.sp

build/ctrl/raise_ctrl.v: rtl/raise_ctrl.sv rtl/raise_ctrl.ys
	mkdir -p build/ctrl
	ln -sfn $(STDCELL_LIB) build/ctrl/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -s rtl/raise_ctrl.ys

build/ctrl/raise_ctrl.sp: build/ctrl/raise_ctrl.v scripts/cells_to_spice.py
	python3 scripts/cells_to_spice.py build/ctrl/raise_ctrl.v $@

sizing:
	python3 sizing/make_tables.py

test: build
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

# one bench at one corner, no mismatch samples: make fast_load CORNER=slow
fast_load hold_load no_load: build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

signoff: build
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
