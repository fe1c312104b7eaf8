CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/murmix.toml
PYTHON := python3

.PHONY: all sim test deps pytest signoff share cases

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# conversion bench at the typical corner
sim: deps
	signoff sim $(MAIN) conversion --corner tt

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# recorded runs
share:
	signoff sim $(MAIN) share --corner tt,ss_cold

cases:
	$(PYTHON) tests/cases/make_cases.py
