# gigtune: set-up, build, main job, tests and sign-off

CONFIG := signoff/gigtune.toml
CORNER ?= tt
PYTHON ?= python3

include rtl/Makefile.inc

.PHONY: all setup macro test signoff bench crossed trimcheck layout netlists pictures flow outside curves clean

all: rtl

# Python packages that the measurements and tests import, installed once per requirements change
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# The whole macro at typical: trim, then the closed loop from power-down release.
# signoff sim also prints the stretch rows, which may miss; the job passes when the typical
# closed-loop row is met and fails when any simulation fails.
macro: setup rtl netlists
	sh benches/macro.sh $(CONFIG)

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl netlists
	signoff run $(CONFIG)

# One sign-off bench at one corner (every supply and sample of its rows), e.g. make bench BENCH=openloop CORNER=ss
bench: setup rtl netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench once at the crossings of the ranges, outside CI
crossed: setup rtl netlists
	sh benches/crossed.sh

# Trip error of trimmed parts (three mismatch samples at tt, one part at ss and ff), with the
# comparator's offset, outside CI
trimcheck: setup rtl netlists
	signoff sim -j 3 benches/offline.toml trimcheck --corner tt --out build/trimcheck
	signoff sim -j 2 benches/offline.toml trimcheck --corner ss,ff --samples 0 --out build/trimcheck_corners

# Store current with the carrier stopped and with the 1.2 V rails absent, and the carrier restart,
# at tt, ss and ff, outside CI
outside: setup netlists
	signoff sim -j 3 benches/offline.toml outside --corner tt,ss,ff --samples 0 --out build/outside

# The drawn blocks: each Magic script writes its GDS into build/layout
LAYOUT_CELLS := gigtune_pa gigtune_bank
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/magic.sh layout/finish_gds.py
	sh layout/magic.sh $*

# Capacitance-only extraction of the drawn blocks. Every finger of a switch sits on the same nets,
# so its fingers fold into one line for each drawn generator instance (build/merged, which every
# configuration simulates), or into one line with m for its fingers (build/fingers, exact to
# Magic's netlist finger by finger). The kit model counts its gate resistance offset once a device
# instance, so the two differ in gate resistance alone.
netlists: $(LAYOUT_CELLS:%=build/merged/%.spice) $(LAYOUT_CELLS:%=build/fingers/%.spice)
.SECONDARY: $(LAYOUT_CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/layout/%.gds spice/%.spice signoff/%.toml
	signoff extract -D extracted_netlist= --out build/signoff/extract_$* signoff/$*.toml $*
build/merged/%.spice: build/extracted/%.spice gigtune/extracted.py
	$(PYTHON) -m gigtune.extracted $< $@ --instances build/layout/$*.instances
build/fingers/%.spice: build/extracted/%.spice gigtune/extracted.py
	$(PYTHON) -m gigtune.extracted $< $@ --fingers

# The layout pictures of the README and the datasheet
pictures: layout
	$${PYTHON_EXE:-python3} layout/pictures.py $(LAYOUT_CELLS)

# The datasheet's curves from a signoff run of the macro (RUN is its spec folder)
RUN ?= build/signoff/gigtune/spec
curves: setup
	$(PYTHON) -m gigtune.datasheet $(RUN) doc

# The control logic through the kit's stock flow, timed at its slow and fast corners
flow:
	sh flow/run.sh build/flow

clean: clean-rtl
	rm -rf build spec
