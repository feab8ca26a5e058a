PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
SIGNOFF_FLAGS ?=
CONFIG = signoff/ladcc.toml

.PHONY: all venv layouts netlists signoff test clean

all: signoff

venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

layouts: venv
	$(PYTHON) -m ladcc.cells build/gds

netlists: venv
	mkdir -p build/netlist
	$(PYTHON) -m ladcc.budget --spice build/netlist/swing.spice

signoff: layouts netlists
	$(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

test: layouts netlists
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

clean:
	rm -rf build
