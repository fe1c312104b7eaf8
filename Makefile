CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/murmix.toml
PYTHON := python3

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/murmix_*.tcl))

.PHONY: all sim test deps pytest layout rtl signoff records codesweep bandedge crossings mismatch lolevel lowave headroom ifcap30 share linearity modelrecords s11curve inject detector codestep modes plots cases

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# conversion bench at the typical corner
sim: deps layout rtl
	signoff sim $(MAIN) conversion --corner tt

test: pytest layout signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# the sequencer for d_cosim, in the search bench
rtl: build/rtl/murmix_search

build/rtl/murmix_search: rtl/murmix_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# each script writes its cell into the folder it runs in
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< </dev/null

# the other configurations run beside the main one at a lower priority, so that they take the cores
# that its longest benches leave idle; their reports follow the main one's
OTHERS := $(filter-out $(MAIN),$(CONFIGS))
signoff: layout rtl
	@mkdir -p build/logs; rm -f $(OTHERS:signoff/%.toml=build/logs/%.txt) $(OTHERS:signoff/%.toml=build/logs/%.rc)
	@for config in $(OTHERS); do \
	  name=$$(basename $$config .toml); \
	  (nice -n 10 signoff run $$config > build/logs/$$name.txt 2>&1; echo $$? > build/logs/$$name.rc) & \
	done; \
	status=0; echo "signoff run $(MAIN)"; signoff run $(MAIN) || status=1; \
	wait; \
	for config in $(OTHERS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "signoff run $$config"; cat build/logs/$$name.txt || status=1; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# recorded runs, outside CI
CROSSINGS := signoff/records/crossings.toml

records: codesweep bandedge crossings mismatch lolevel lowave headroom ifcap30 share linearity modelrecords s11curve inject detector codestep modes

codesweep: layout
	signoff sim $(MAIN) codesweep --corner tt,ss_cold,ss_hot,ff_cold

# image rejection at if 300 and 500 MHz
bandedge: layout
	signoff sim $(MAIN) bandedge --corner tt,ss_cold,ss_hot,ff_cold

# every bench runs, and the target fails if any of them did
crossings: layout
	status=0; for bench in conversion s11 ifband cmkick ifkick quadcurrent; do \
	  signoff sim $(CROSSINGS) $$bench --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high || status=1; \
	done; exit $$status

# the 300 lo feedthrough samples on the schematic, which the specification names for that row, and
# 30 extracted ones at ff_cold, where the if stage attenuates the lo least
mismatch: layout
	signoff sim $(MAIN) loleak --corner tt --samples 300 --schematic
	signoff sim $(MAIN) conversion --corner tt --samples 30
	signoff sim $(MAIN) loleak --corner ff_cold

# lo at -3, 0 and +3 dBm
lolevel: layout
	signoff sim $(MAIN) conversion --corner tt,ss_cold --at alo=0.3166,0.4472,0.6317

lowave:
	signoff sim $(MAIN) lowave --corner tt,ss_cold,ss_hot,ff_cold --schematic

# operating-point margins of the bleeders, cascodes, pair, sinks and switches
headroom:
	signoff sim $(MAIN) headroom --corner tt,ss_cold,ss_hot,ff_cold --schematic

# the ifband row at ss_hot on a copy whose IF low-pass capacitor is 30 % larger
ifcap30: layout
	rm -rf build/ifcap30 && mkdir -p build/ifcap30/build
	cp -r spice benches measure signoff tests layout build/ifcap30/ && cp -r build/layout build/ifcap30/build/
	cd build/ifcap30 && patch -p1 < tests/cases/if_capacitor_30.patch && signoff sim signoff/murmix.toml ifband --corner ss_hot

share:
	signoff sim $(MAIN) share --corner tt,ss_cold,ss_hot,ff_cold --schematic

# intercept and compression at tt, then at ff_cold. each corner runs both benches and fails if either did.
# the intercept at tt is kept in model/linearity.txt for the model's third-order term
TWOTONE_LOG := build/signoff/murmix.sim.twotone/spec/twotone/tt/post.log
linearity: layout
	status=0; for bench in twotone compression; do \
	  signoff sim $(MAIN) $$bench --corner tt || status=1; \
	done; exit $$status
	grep -E '^(iip3_dbm|pin_m40_dbm|if400_m40_dbv|if600_m40_dbv) = ' $(TWOTONE_LOG) > build/linearity.txt
	test $$(wc -l < build/linearity.txt) -eq 4
	{ echo "# written by make linearity from the two-tone bench at tt, core blocks extracted"; \
	  cat build/linearity.txt; } > model/linearity.txt
	status=0; for bench in twotone compression; do \
	  signoff sim $(MAIN) $$bench --corner ff_cold || status=1; \
	done; exit $$status

# the model's long records at every corner, written to build/records
modelrecords: layout
	signoff sim $(MAIN) modelrecords --corner tt,ss_cold,ss_hot,ff_cold

# s11 from 1 to 3 GHz at the trimmed code, recorded in build/records for the plots
s11curve: layout
	signoff sim $(MAIN) s11curve --corner tt,ss_cold,ss_hot,ff_cold

# the injected tone against a -25 dBm image from the source, its harmonics and its load with tone_en low
inject: layout
	signoff sim $(MAIN) inject --corner tt,ss_cold,ss_hot,ff_cold

# the detector's eight readings with an image at -20, -25 and -30 dBm from the source, then with
# the injected square tone
detector: layout
	signoff sim $(MAIN) detector --corner tt,ff_cold --at arf=44.72m,25.15m,14.142m
	signoff sim $(MAIN) detector --corner tt,ff_cold --at tone=1

# the detector's reading after a step of bank bit 2 and of bit 0, which sets the sequencer's settle count
codestep: layout
	signoff sim $(MAIN) codestep --corner tt,ss_cold,ss_hot,ff_cold

# the search's mode changes at tt: no tone, reset and search falling mid-search, the tone with search low.
# measure.modes runs each case in its own ngspice process, because icarus runs once in a process
modes: layout rtl
	signoff sim $(MAIN) modes --corner tt

# layout pictures through the klayout module, then the curves of the records in build/records
plots: layout
	$(PYTHON_EXE) doc/layout_png.py $(DRAWN)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py

cases:
	$(PYTHON) tests/cases/make_cases.py
