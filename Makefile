CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/murmix.toml
PYTHON := python3

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/murmix_*.tcl))

.PHONY: all sim test deps pytest layout signoff codesweep share cases

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# conversion bench at the typical corner
sim: deps
	signoff sim $(MAIN) conversion --corner tt

test: pytest layout signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# each script writes its cell into the folder it runs in
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< </dev/null

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# recorded runs
codesweep:
	signoff sim $(MAIN) codesweep --corner tt,ss_cold,ss_hot,ff_cold

share:
	signoff sim $(MAIN) share --corner tt,ss_cold --schematic

cases:
	$(PYTHON) tests/cases/make_cases.py
