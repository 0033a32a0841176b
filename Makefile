# ------------------------------------------------------------------------------
# Makefile    views, checks and sign-off of the downconverter core
# ------------------------------------------------------------------------------

PYTHON   ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF  ?= signoff
CONFIG   := signoff/downconverter.toml
GDS_DIR  := build/gds
CELLS    := hk_cg_device hk_cs_pair hk_switch_quad hk_cmim_array_2p hk_cmim_array_4p \
            hk_rppd_300 hk_rppd_20k hk_rppd_10k hk_rppd_divider hk_bias
GDS      := $(CELLS:%=$(GDS_DIR)/%.gds)
SOURCES  := $(wildcard hokvane/*.py hokvane/layout/*.py)

include xschem/netlist.mk
include benches/bench.mk

.PHONY: all views gds guardring pytest signoff test clean study-switch-ron study-cmim-capacitance study-rppd study-operating-point \
        test-volterra study-volterra study-volterra-plot study-volterra-shift

all: views signoff

views: gds netlists benches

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
	cp benches/studies/switch_ron.spice benches/studies/switch_ron_typical.spice build/studies/
	cd build/studies && for deck in switch_ron switch_ron_typical; do \
	  PDK=ihp-sg13g2 ngspice -b $$deck.spice > $$deck.out; status=$$?; cat $$deck.out; \
	  test $$status -eq 0 || exit $$status; done

# the deck reads the extracted arrays from ../extracted and exits 1 when either is off
study-cmim-capacitance: gds netlists
	$(SIGNOFF) extract $(CONFIG) hk_cmim_array_2p hk_cmim_array_4p --to build/extracted
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/studies/cmim_capacitance.spice build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b cmim_capacitance.spice > cmim_capacitance.out; \
	  status=$$?; cat cmim_capacitance.out; exit $$status

# resistance at the typical corner and current density at slow and fast, on the extracted cells
study-rppd: gds netlists
	$(SIGNOFF) extract $(CONFIG) hk_rppd_300 hk_rppd_20k hk_rppd_10k hk_rppd_divider --to build/extracted
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/studies/rppd_resistance.spice \
	  benches/studies/rppd_density.spice build/studies/
	cd build/studies && for deck in rppd_resistance rppd_density; do \
	  PDK=ihp-sg13g2 ngspice -b $$deck.spice > $$deck.out; status=$$?; cat $$deck.out; \
	  test $$status -eq 0 || exit $$status; done

# signoff supplies the corners, models and cells of the schematic; the study
# is registered in a configuration of its own, so it is no row of the core
study-operating-point: netlists
	mkdir -p build/studies
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "oppoint"\ndeck = "benches/studies/operating_point.spice"\n' \
	  > build/studies/oppoint.toml
	$(SIGNOFF) sim build/studies/oppoint.toml oppoint --schematic

# ------------------------------------------------------------------------------
# Volterra model
# ------------------------------------------------------------------------------

VOLTERRA_CONFIG := build/studies/volterra.toml
VOLTERRA_OUT    := build/studies/volterra
VOLTERRA_BENCH  := build/studies/volterra_bench
VOLTERRA_JOBS   ?= 2
VOLTERRA_IBCS   := 25u,40u,53.34u,71.13u,80u,87u,94.85u,103u,112u,120u,126.49u,150u,168.68u,224.94u,300u,330u

test-volterra:
	$(PYTHON) -m pytest -q tests/test_volterra.py

# the sweep deck runs in a configuration of its own, so it is no row of the core
$(VOLTERRA_CONFIG): $(CONFIG)
	mkdir -p $(@D)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "volterra"\ndeck = "build/benches/volterra.spice"\npost = "python3 -m hokvane.volterra --table"\n' > $@

# model at typical and slow, then the two-tone bench at the same CS biases
study-volterra: netlists benches $(VOLTERRA_CONFIG)
	$(SIGNOFF) sim $(VOLTERRA_CONFIG) volterra --schematic --corner typical,slow -j $(VOLTERRA_JOBS) --out $(VOLTERRA_OUT)
	$(SIGNOFF) sim $(CONFIG) twotone --schematic --samples 0 --corner typical,slow -j $(VOLTERRA_JOBS) \
	  --at ibcs=$(VOLTERRA_IBCS) --out $(VOLTERRA_BENCH)
	$(PYTHON) -m hokvane.volterra.compare $(VOLTERRA_OUT)/spec/volterra $(VOLTERRA_BENCH)/spec/twotone

# the plot of the study's document, which needs matplotlib
study-volterra-plot:
	$(PYTHON) -m hokvane.volterra.compare $(VOLTERRA_OUT)/spec/volterra $(VOLTERRA_BENCH)/spec/twotone \
	  --plot doc/volterra_iip3.png

# the two-tone bench at slow with one threshold moved by -1, 0 and +1 Pelgrom
# sigma (mn2 3.12 mV, mn3 5.41 mV, from the kit's mismatch library), to confirm
# the model's sensitivities; the shift lines go in front of the deck's control block
VOLTERRA_SHIFT := build/studies/volterra_shift
build/studies/twotone_shift.spice: build/benches/twotone.spice benches/studies/threshold_shift.spice
	mkdir -p $(@D)
	awk '/^\.control$$/ && !done { while ((getline line < "benches/studies/threshold_shift.spice") > 0) print line; done = 1 } { print }' \
	  $< > $@.tmp
	mv $@.tmp $@

study-volterra-shift: netlists benches build/studies/twotone_shift.spice
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "twotone_shift"\ndeck = "build/studies/twotone_shift.spice"\npost = "python3 -m hokvane.bench.twotone"\n' \
	  > build/studies/twotone_shift.toml
	$(SIGNOFF) sim build/studies/twotone_shift.toml twotone_shift --schematic --samples 0 --corner slow \
	  -j $(VOLTERRA_JOBS) --at device=1 --at dvt=-3.12m,0,3.12m --out $(VOLTERRA_SHIFT)/mn2
	$(SIGNOFF) sim build/studies/twotone_shift.toml twotone_shift --schematic --samples 0 --corner slow \
	  -j $(VOLTERRA_JOBS) --at device=2 --at dvt=-5.41m,5.41m --out $(VOLTERRA_SHIFT)/mn3
