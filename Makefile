CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/murmix.toml
PYTHON := python3

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/murmix_*.tcl))

.PHONY: all sim test deps pytest layout signoff records codesweep crossings mismatch lolevel lowave ifcap30 share plots cases

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# conversion bench at the typical corner
sim: deps layout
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

# recorded runs, outside CI
CROSSINGS := signoff/records/crossings.toml

records: codesweep crossings mismatch lolevel lowave ifcap30 share

codesweep: layout
	signoff sim $(MAIN) codesweep --corner tt,ss_cold,ss_hot,ff_cold

# every bench runs, and the target fails if any of them did
crossings: layout
	status=0; for bench in conversion s11 ifband cmkick; do \
	  signoff sim $(CROSSINGS) $$bench --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high || status=1; \
	done; exit $$status

# the 300 lo feedthrough samples on the schematic, which the specification names for that row
mismatch: layout
	signoff sim $(MAIN) loleak --corner tt --samples 300 --schematic
	signoff sim $(MAIN) conversion --corner tt --samples 30

# lo at -3, 0 and +3 dBm
lolevel: layout
	signoff sim $(MAIN) conversion --corner tt,ss_cold --at alo=0.3166,0.4472,0.6317

lowave:
	signoff sim $(MAIN) lowave --corner tt,ff_cold --schematic

# the ifband row at ss_hot on a copy whose IF low-pass capacitor is 30 % larger
ifcap30: layout
	rm -rf build/ifcap30 && mkdir -p build/ifcap30/build
	cp -r spice benches measure signoff tests layout build/ifcap30/ && cp -r build/layout build/ifcap30/build/
	cd build/ifcap30 && patch -p1 < tests/cases/if_capacitor_30.patch && signoff sim signoff/murmix.toml ifband --corner ss_hot

share:
	signoff sim $(MAIN) share --corner tt,ss_cold --schematic

# layout pictures for the documents, through the klayout module
plots: layout
	$(PYTHON_EXE) doc/layout_png.py $(DRAWN)

cases:
	$(PYTHON) tests/cases/make_cases.py
