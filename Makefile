# haygm build and simulation targets

CORNER ?= tt
CONFIG := signoff/haygm.toml
BENCHES := ac power cmfb headroom startup tm trim thd
PYTHON ?= python3

.PHONY: all typical test rtl signoff devices law-table clean $(BENCHES)

all: rtl test

# run the filter at the typical corner
typical: rtl
	signoff sim $(CONFIG) ac --corner tt

# run the project's own tests
test: rtl
	$(PYTHON) -m pytest -q tests

# compile the counter for co-simulation
rtl: build/rtl/haygm_counter_cosim.vvp

build/rtl/haygm_counter_cosim.vvp: rtl/haygm_counter.sv rtl/haygm_counter_cosim.sv rtl/build.sh
	bash rtl/build.sh build/rtl

# one bench at one corner, for example 'make tm CORNER=ss'
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every row at every corner
signoff: rtl
	signoff run $(CONFIG)

# device operating points at the headroom and linearity corners
devices:
	bash benches/devices/run.sh build/devices

# regenerate the trim law table
law-table:
	$(PYTHON) trim/make_law_table.py

clean:
	rm -rf build
