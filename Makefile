# gigtune: set-up, build, main job, tests and sign-off

CONFIG := signoff/gigtune.toml
CORNER ?= tt
PYTHON ?= python3

include rtl/Makefile.inc

.PHONY: all setup macro test signoff bench crossed trimcheck clean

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
macro: setup rtl
	sh benches/macro.sh $(CONFIG)

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

# One sign-off bench at one corner (every supply and sample of its rows), e.g. make bench BENCH=openloop CORNER=ss
bench: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench once at the crossings of the ranges, outside CI
crossed: setup rtl
	sh benches/crossed.sh

# Trip error of trimmed parts (three mismatch samples at tt, one part at ss and ff), with the
# comparator's offset, outside CI
trimcheck: setup rtl
	signoff sim -j 3 benches/offline.toml trimcheck --corner tt --out build/trimcheck
	signoff sim -j 2 benches/offline.toml trimcheck --corner ss,ff --samples 0 --out build/trimcheck_corners

clean: clean-rtl
	rm -rf build spec
