PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
SIGNOFF_FLAGS ?=
CONFIG = signoff/ladcc.toml

# test cells that hold no transistor and no resistor body
RING_BARE = mim_array4
RING_CHECK = $(PYTHON) -m ladcc.checks.rings $(RING_BARE:%=--bare %) build/gds/*.gds

.PHONY: all venv layouts netlists rings signoff test studies clean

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

rings: layouts
	$(RING_CHECK)

signoff: layouts netlists
	$(RING_CHECK)
	$(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

test: layouts netlists
	$(PYTHON) -m pytest -q tests
	$(RING_CHECK)
	$(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

# one corner per run, taken from the study deck's placeholders
studies:
	mkdir -p build/studies
	for run in "ss -40" "sf -40" "tt 27"; do \
		set -- $$run; \
		sed "s|@PDK_ROOT@|$$PDK_ROOT|; s|@CORNER@|$$1|; s|@TEMP@|$$2|" doc/studies/r2_1_pmos_vgs.spice > build/studies/r2_1_$$1_$$2.spice; \
		echo "r2_1 $$1 $$2 C"; ngspice -b build/studies/r2_1_$$1_$$2.spice 2>&1 | grep "_v = " || exit 1; \
	done
	echo "r2_3"; ngspice -b doc/studies/r2_3_rx_definition.spice 2>&1 | grep "_ohm = "

clean:
	rm -rf build
