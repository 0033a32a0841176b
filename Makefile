# ------------------------------------------------------------------------------
# Makefile    views, checks and sign-off of the downconverter core
# ------------------------------------------------------------------------------

PYTHON   ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF  ?= signoff
CONFIG   := signoff/downconverter.toml
GDS_DIR  := build/gds
CELLS    := hk_cg_device hk_cs_pair
GDS      := $(CELLS:%=$(GDS_DIR)/%.gds)
SOURCES  := $(wildcard hokvane/*.py hokvane/layout/*.py)

include xschem/netlist.mk

.PHONY: all views gds guardring pytest signoff test clean study-switch-ron

all: views signoff

views: gds netlists

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: $(GDS)

$(GDS_DIR)/%.gds: $(SOURCES)
	$(PYTHON) -m hokvane.layout.build --out $(GDS_DIR) $*

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

guardring: gds
	$(PYTHON) -m hokvane.guardring $(GDS)

pytest:
	$(PYTHON) -m pytest -q

signoff: views
	$(SIGNOFF) run $(CONFIG)

test: pytest guardring signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

# ngspice finds the kit's models through the kit's own .spiceinit
study-switch-ron:
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/
	cp benches/studies/switch_ron.spice build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b switch_ron.spice | tee switch_ron.out
