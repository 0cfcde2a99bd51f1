# ocarina-latch: build from source, run the macro bench at tt, and sign off

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

GENERATED := spice/ocarina_column.sp spice/ocarina_replica.sp spice/ocarina_rowdec.sp spice/ocarina_sram16x16.sp

.PHONY: all build netlists stimulus layout layout-picture bench macro test pytest signoff crossings datasheet clean

all: build macro

build: ctrl routed netlists stimulus sizing layout bench

include scripts/ctrl.mk
include scripts/tables.mk
include scripts/flow.mk

# Regular netlists and the macro stimulus are committed; these rules remake them from their generators.
netlists: $(GENERATED)

$(GENERATED) &: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py spice

stimulus: benches/macro_stimulus.inc benches/phases_stimulus.inc

benches/macro_stimulus.inc: scripts/make_stimulus.py ocarina/pattern.py
	$(PYTHON) scripts/make_stimulus.py $@

benches/phases_stimulus.inc: scripts/make_stimulus.py ocarina/pattern.py ocarina/phases.py
	$(PYTHON) scripts/make_stimulus.py --phases $@

# The drawn column; its GDS is built, never committed. PYTHON_EXE is a Python with the klayout module.
layout: build/layout/ocarina_column.gds

build/layout/ocarina_column.gds: scripts/draw_column.py
	$(PYTHON_EXE) scripts/draw_column.py $@

# The committed picture of the column, remade from the built GDS
layout-picture: doc/ocarina_column_layout.png

doc/ocarina_column_layout.png: build/layout/ocarina_column.gds scripts/plot_column.py
	$(PYTHON_EXE) scripts/plot_column.py $< $@

# The macro and standby benches place the macro's blocks at their top level, so that each supply
# terminal can be probed, and the standby bench can feed the array's supplies apart.
bench: build/bench/macro_top.inc build/bench/standby_top.inc

build/bench/macro_top.inc: scripts/macro_top.py spice/ocarina_sram16x16.sp
	$(PYTHON) scripts/macro_top.py spice/ocarina_sram16x16.sp $@

build/bench/standby_top.inc: scripts/macro_top.py spice/ocarina_sram16x16.sp
	$(PYTHON) scripts/macro_top.py --array-apart spice/ocarina_sram16x16.sp $@

# The main job: the whole macro with its logic at the typical corner
macro: build
	signoff sim signoff/ocarina.toml macro --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

# Memory bounds the runs at once, not cores: the standby bench and every macro-sized run peak at
# 2.6 to 2.8 GiB, so six at once take at most 16.8 GiB of the machine's 23.5 GiB. The column's own
# configuration runs beside it on the other two cores, because its runs hold under 0.5 GiB each;
# its log is printed once the macro's configuration is done.
signoff: build
	@echo 'open items, signoff/pending:'
	@cat signoff/pending
	@mkdir -p build
	signoff run -j 2 signoff/ocarina_column.toml > build/signoff_column.log 2>&1 & column=$$!; \
	signoff run -j 6 signoff/ocarina.toml; models=$$?; \
	wait $$column; drawn=$$?; \
	cat build/signoff_column.log; \
	test $$models -eq 0 && test $$drawn -eq 0

# Shortest benches and the macro bench at the crossings of the supply and temperature ranges,
# outside CI, three runs at once; writes doc/crossings.md
crossings: build
	$(PYTHON) scripts/crossings.py --jobs 3

# Outside CI: the datasheet's tables and plots from the last signoff run in build/signoff, whose
# commit must be named, e.g. make datasheet RUN_COMMIT=abc1234
datasheet:
	@test -n "$(RUN_COMMIT)" || { echo "make datasheet: name the run's commit in RUN_COMMIT" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --commit $(RUN_COMMIT)

test: build pytest signoff

clean:
	rm -rf build
