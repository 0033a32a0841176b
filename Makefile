# ------------------------------------------------------------------------------
# Makefile    views, checks and sign-off of the downconverter and LO path
# ------------------------------------------------------------------------------

PYTHON   ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF  ?= signoff
CONFIG   := signoff/downconverter.toml
FRONTEND := signoff/frontend.toml
GDS_DIR  := build/gds

# The cells come from the [library] lists of both configurations, every one
# for the netlists and those with a layout for the GDS.
ALL_CELLS := $(shell python3 -m hokvane.celllist $(CONFIG) $(FRONTEND))
CELLS     := $(shell python3 -m hokvane.celllist --drawn $(CONFIG) $(FRONTEND))
ifeq ($(strip $(ALL_CELLS)),)
$(error no cell list read from $(CONFIG) and $(FRONTEND))
endif
ifeq ($(strip $(CELLS)),)
$(error no drawn cell read from $(CONFIG) and $(FRONTEND))
endif
GDS      := $(CELLS:%=$(GDS_DIR)/%.gds)

# The rows of the core run on its finger-merged view (doc/layout_downconverter.rst,
# section 5); Magic's full netlist is the variable core_extracted set empty.
REDUCED_DIR := build/reduced
REDUCED     := $(REDUCED_DIR)/hk_downconverter.spice
MAGIC_VIEW  := -D core_extracted=
SOURCES  := $(wildcard hokvane/*.py hokvane/layout/*.py)

# The crossings of the supply and temperature ranges (architecture, section 4)
# are run outside CI, in a configuration of their own that adds them to the
# locked corners; resistors and capacitors are typical at the skewed corners.
CROSSINGS_CONFIG := build/studies/crossings.toml
CROSSINGS        := slow_cold,fast_hot_low,fast_highres,sf_hot_low,fs_hot_low
CROSSINGS_JOBS   ?= 2
CROSSINGS_OUT    := build/studies/crossings

include xschem/netlist.mk
include benches/bench.mk
include benches/layoutcost.mk

.PHONY: all views gds reduced guardring pytest signoff signoff-frontend test clean study-switch-ron study-soa-warnings study-cmim-capacitance study-rppd study-operating-point \
        study-crossings study-crossings-extracted study-fresh-draw study-noise-share \
        test-volterra study-volterra study-volterra-plot study-volterra-shift study-layout-cost \
        layout-plot study-netcap study-loss-budget

all: views signoff signoff-frontend

views: gds netlists benches reduced

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: $(GDS)

$(GDS_DIR)/%.gds: $(SOURCES)
	$(PYTHON) -m hokvane.layout.build --out $(GDS_DIR) $*

reduced: $(REDUCED)

$(REDUCED): $(GDS) $(XSCHEM_NETLISTS) hokvane/reduce.py
	$(SIGNOFF) extract $(CONFIG) hk_downconverter $(MAGIC_VIEW) --to build/extracted
	mkdir -p $(@D)
	$(PYTHON) -m hokvane.reduce build/extracted/hk_downconverter.spice --out $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

guardring: gds
	$(PYTHON) -m hokvane.guardring $(GDS)

pytest:
	$(PYTHON) -m pytest -q

signoff: views
	$(SIGNOFF) run $(CONFIG)

signoff-frontend: views
	$(SIGNOFF) run $(FRONTEND)

# the whole runs come last, the core's first, and each ends on its verdict
test: pytest guardring cace-check signoff .WAIT signoff-frontend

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

# ngspice's own SOA warnings of the kit's lv MOS models, on one NMOS and one PMOS
study-soa-warnings:
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/studies/soa_warnings.spice build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b soa_warnings.spice > soa_warnings.out; \
	  status=$$?; awk '/^case|^end of cases/ { if (name) print name ": " count " warnings"; \
	  name = $$0; count = 0 } /exceeded/ { count++ }' soa_warnings.out; exit $$status

# resistance at the typical corner and current density at slow and fast, on the extracted cells
study-rppd: gds netlists
	$(SIGNOFF) extract $(CONFIG) hk_rppd_300 hk_rppd_350 hk_rppd_20k hk_rppd_10k hk_rppd_divider --to build/extracted
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/studies/rppd_resistance.spice \
	  benches/studies/rppd_density.spice build/studies/
	cd build/studies && for deck in rppd_resistance rppd_density; do \
	  PDK=ihp-sg13g2 ngspice -b $$deck.spice > $$deck.out; status=$$?; cat $$deck.out; \
	  test $$status -eq 0 || exit $$status; done

# signoff supplies the corners, models and cells of the schematic; the study
# is registered in a configuration of its own, so it is no row of the core
# at the four corners and the five crossings; the table gives VDS - VDSAT of
# every biased device and exits 1 where the least is under the aim of 50 mV
OPPOINT_OUT := build/studies/oppoint
study-operating-point: netlists $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) oppoint --schematic \
	  --corner typical,slow,slow_lowres,fast,$(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(OPPOINT_OUT)
	$(PYTHON) -m hokvane.bench.headroom --table $(OPPOINT_OUT)

# ------------------------------------------------------------------------------
# Crossings and studies of the sizing
# ------------------------------------------------------------------------------

# the configuration of the crossings also holds the operating-point and the
# noise-share decks, so that they run at the locked corners and the crossings
$(CROSSINGS_CONFIG): $(CONFIG) Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "$(CONFIG)"' '' \
	  '[[corner]]' 'name = "slow_cold"' 'process = "ss"' 'vdd = 0.81' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' '' \
	  '[[corner]]' 'name = "fast_hot_low"' 'process = "ff"' 'vdd = 0.81' 'temp = 85' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' '' \
	  '[[corner]]' 'name = "fast_highres"' 'process = "ff"' 'vdd = 0.99' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' '' \
	  '[[corner]]' 'name = "sf_hot_low"' 'process = "sf"' 'vdd = 0.81' 'temp = 85' '' \
	  '[[corner]]' 'name = "fs_hot_low"' 'process = "fs"' 'vdd = 0.81' 'temp = 85' '' \
	  '[[bench]]' 'name = "oppoint"' 'deck = "benches/studies/operating_point.spice"' \
	  'post = "python3 -m hokvane.bench.headroom"' '' \
	  '[[bench]]' 'name = "noiseshare"' 'deck = "benches/studies/noise_contributions.spice"' > $@
	$(SIGNOFF) validate $@

# every bench of the core once at each crossing, on the schematic and on the
# extracted core (its finger-merged view)
study-crossings: views $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) conversion supply pmosring noise match twotone --schematic \
	  --samples 0 --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)

study-crossings-extracted: views $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) conversion supply pmosring noise match twotone \
	  --samples 0 --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)_extracted

# a fresh mismatch draw on the extracted core, seed 23: the two-tone bench at
# slow and the noise bench at slow_lowres, 20 samples each
FRESH_OUT  := build/studies/fresh
FRESH_SEED ?= 23

study-fresh-draw: views
	status=0; \
	$(SIGNOFF) sim $(CONFIG) twotone --corner slow --samples 20 --seed $(FRESH_SEED) \
	  -j $(CROSSINGS_JOBS) --out $(FRESH_OUT)/twotone_slow || status=1; \
	$(SIGNOFF) sim $(CONFIG) noise --corner slow_lowres --samples 20 --seed $(FRESH_SEED) \
	  -j $(CROSSINGS_JOBS) --out $(FRESH_OUT)/noise_slow_lowres || status=1; \
	exit $$status

# share of each device in the output noise at 0.6 GHz, in percent
NOISESHARE_OUT := build/studies/noiseshare
study-noise-share: netlists $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) noiseshare --schematic \
	  --corner typical,slow,slow_lowres,fast,$(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(NOISESHARE_OUT)

# ------------------------------------------------------------------------------
# Volterra model
# ------------------------------------------------------------------------------

VOLTERRA_CONFIG := build/studies/volterra.toml
VOLTERRA_OUT    := build/studies/volterra
VOLTERRA_BENCH  := build/studies/volterra_bench
VOLTERRA_JOBS   ?= 2
VOLTERRA_IBCS   := 25u,40u,53.34u,71.13u,80u,87u,94.85u,103u,110u,112u,115u,126.49u,150u,168.68u,224.94u,300u,330u

test-volterra:
	$(PYTHON) -m pytest -q tests/test_volterra.py

# the sweep deck runs in a configuration of its own, so it is no row of the core
$(VOLTERRA_CONFIG): $(CONFIG)
	mkdir -p $(@D)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "volterra"\ndeck = "build/benches/volterra.spice"\npost = "python3 -m hokvane.volterra --table"\n' > $@

# model at typical and slow, then the two-tone bench at the same CS biases.
# Far from the present bias the iip3 row misses, so signoff sim exits 1 there,
# which the study takes; it exits 2 on an error, and the comparison fails on
# any two-tone run that left no figures.
study-volterra: netlists benches $(VOLTERRA_CONFIG)
	$(SIGNOFF) sim $(VOLTERRA_CONFIG) volterra --schematic --corner typical,slow -j $(VOLTERRA_JOBS) --out $(VOLTERRA_OUT)
	$(SIGNOFF) sim $(CONFIG) twotone --schematic --samples 0 --corner typical,slow -j $(VOLTERRA_JOBS) \
	  --at ibcs=$(VOLTERRA_IBCS) --out $(VOLTERRA_BENCH) || test $$? -eq 1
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

# ------------------------------------------------------------------------------
# LO leakage by hand
# ------------------------------------------------------------------------------

# The conversion deck with RS moved from SRC to INJ and a tone at flo in
# series (benches/studies/lo_injection.spice), on the schematic at typical and
# 0.6 GHz. The bench runs alone first, for the figure without the tone. The
# row of the study holds lo_leakage_dbm within 0.1 dB of the hand value.
LOLEAK_OUT    := build/studies/lo_leakage
LOLEAK_DECK   := build/studies/lo_leakage.spice
LOLEAK_CONFIG := build/studies/lo_leakage.toml
LOLEAK_LEVELS ?= -40,-80

.PHONY: study-lo-leakage

$(LOLEAK_DECK): build/benches/conversion.spice benches/studies/lo_injection.spice
	mkdir -p $(@D)
	awk '/^RS SRC PORT / { sub(/^RS SRC PORT /, "RS INJ PORT "); moved = 1 } \
	  /^\*\*\.ends$$/ && !done { while ((getline line < "benches/studies/lo_injection.spice") > 0) print line; done = 1 } \
	  { print } END { if (!moved || !done) { print "no RS or no end of the top level in $<" > "/dev/stderr"; exit 1 } }' \
	  $< > $@.tmp
	mv $@.tmp $@

$(LOLEAK_CONFIG): $(CONFIG) Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "$(CONFIG)"' '' \
	  '[[bench]]' 'name = "lo_injection"' 'deck = "$(LOLEAK_DECK)"' '' \
	  '[[spec]]' 'name = "lo_leakage_hand"' 'figure = "lo_injection.lo_hand_error_db"' 'max = 0.1' \
	  'unit = "dB"' 'about = "lo_leakage_dbm off the hand value of a tone at flo in series with RS"' > $@
	$(SIGNOFF) validate $@

study-lo-leakage: netlists benches $(LOLEAK_DECK) $(LOLEAK_CONFIG)
	$(SIGNOFF) sim $(CONFIG) conversion --schematic --corner typical --at frf=6e8 -j 1 --out $(LOLEAK_OUT)/bench
	$(SIGNOFF) sim $(LOLEAK_CONFIG) lo_injection --schematic --corner typical --at frf=6e8 \
	  --at inject_dbm=$(LOLEAK_LEVELS) -j 2 --out $(LOLEAK_OUT)/injected

# ------------------------------------------------------------------------------
# LO path by hand
# ------------------------------------------------------------------------------

# The deck runs on the cells of the lopath bench's netlist, whose kit devices
# carry the X that ngspice needs (the LVS netlists of build/xschem carry M).
# A copy of hk_booster with X and B on ports, hk_booster_probed, is added so
# that the deck can inject current at those nets.
LOHAND_CELLS := build/studies/lo_hand_cells.spice

.PHONY: study-lo-hand

$(LOHAND_CELLS): $(BENCH_OUT)/lopath.spice
	mkdir -p $(@D)
	awk '/^\.subckt / { keep = 1; name = $$2; copy = "" } \
	  keep { print; if (name == "hk_booster") copy = copy $$0 "\n" } \
	  keep && /^\.ends/ { keep = 0; if (name == "hk_booster") { \
	    probed = sub(/^\.subckt hk_booster IN OUT VDDLO VSS\n/, ".subckt hk_booster_probed IN OUT VDDLO VSS X B\n", copy); \
	    printf "%s", copy } } \
	  END { if (!probed) { print "no .subckt hk_booster IN OUT VDDLO VSS in $<" > "/dev/stderr"; exit 1 } }' \
	  $< > $@.tmp
	mv $@.tmp $@

study-lo-hand: netlists $(LOHAND_CELLS)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/studies/lopath_hand.spice build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b lopath_hand.spice > lopath_hand.out; \
	  status=$$?; cat lopath_hand.out; exit $$status

# The conversion bench of hk_frontend with LO2 at 40 and 60 % duty at the
# locked corners, against the runs at 50 % of the whole signoff run.
LODUTY_OUT  := build/studies/loduty
LODUTY_JOBS ?= 2

.PHONY: study-lo-duty

study-lo-duty: netlists benches
	$(SIGNOFF) sim $(FRONTEND) conversion --schematic --corner typical,slow,slow_lowres,fast \
	  --at duty=0.4,0.6 --samples 0 -j $(LODUTY_JOBS) --out $(LODUTY_OUT)

# ------------------------------------------------------------------------------
# Layout of the half
# ------------------------------------------------------------------------------

# the floorplan picture of doc/layout_gm_half.rst, written from the GDS
layout-plot: $(GDS_DIR)/hk_gm_half.gds $(GDS_DIR)/hk_downconverter.gds
	$(PYTHON) -m hokvane.layout.plot $(GDS_DIR)/hk_gm_half.gds --out doc/img/hk_gm_half.png --width 1200
	$(PYTHON) -m hokvane.layout.plot $(GDS_DIR)/hk_downconverter.gds --out doc/img/hk_downconverter.png --width 1200

# extracted wiring capacitance and junctions of the RF and GM nets of the half,
# and of the nets of its cells that are part of GM
study-netcap: $(GDS_DIR)/hk_gm_half.gds
	$(SIGNOFF) extract $(CONFIG) hk_gm_half hk_cs_pair hk_pmos_source hk_rppd_300 --to build/studies/netcap
	$(PYTHON) -m hokvane.layout.netcap build/studies/netcap/hk_gm_half.spice RF GM
	$(PYTHON) -m hokvane.layout.netcap build/studies/netcap/hk_cs_pair.spice D
	$(PYTHON) -m hokvane.layout.netcap build/studies/netcap/hk_pmos_source.spice D
	$(PYTHON) -m hokvane.layout.netcap build/studies/netcap/hk_rppd_300.spice PLUS MINUS

# ------------------------------------------------------------------------------
# Magic's netlist of the core against its finger-merged view
# ------------------------------------------------------------------------------

# Each bench once at the corner where its row is least, on both views. The
# transients run from a configuration that gives them VIEWS_MINUTES, because
# a transient of Magic's netlist takes up to 20 times as long as the view.
# A missed row does not stop the runs, but fails the target at the end.
VIEWS_OUT     := build/studies/views
VIEWS_JOBS    ?= 2
VIEWS_MINUTES ?= 120
VIEWS_CONFIG  := $(VIEWS_OUT)/long.toml

.PHONY: study-core-views

$(VIEWS_CONFIG): $(CONFIG) Makefile
	mkdir -p $(@D)
	{ printf 'include = "%s"\n' $(CONFIG); \
	  for bench in conversion supply pmosring twotone; do \
	    printf '\n[[bench]]\nname = "%s_long"\ndeck = "%s"\nminutes = %s\n' \
	      $$bench $(BENCH_OUT)/$$bench.spice $(VIEWS_MINUTES); \
	    test $$bench != twotone || printf 'post = "python3 -m hokvane.bench.twotone"\n'; \
	  done; } > $@
	$(SIGNOFF) validate $@

study-core-views: views $(VIEWS_CONFIG)
	status=0; for view in magic reduced; do \
	  flags=`test $$view = magic && echo "$(MAGIC_VIEW)"`; out=$(VIEWS_OUT)/$$view; \
	  $(SIGNOFF) sim $(VIEWS_CONFIG) noise match $$flags --corner typical,slow,slow_lowres,fast \
	    --samples 0 -j $(VIEWS_JOBS) --out $$out/noise_match || status=1; \
	  $(SIGNOFF) sim $(VIEWS_CONFIG) conversion_long $$flags --corner slow_lowres --at frf=1.2e9 \
	    --samples 0 -j 1 --out $$out/conversion || status=1; \
	  $(SIGNOFF) sim $(VIEWS_CONFIG) supply_long $$flags --corner fast --samples 0 -j 1 \
	    --out $$out/supply || status=1; \
	  $(SIGNOFF) sim $(VIEWS_CONFIG) pmosring_long $$flags --corner slow_lowres --samples 0 -j 1 \
	    --out $$out/pmosring || status=1; \
	  $(SIGNOFF) sim $(VIEWS_CONFIG) twotone_long $$flags --corner slow --samples 0 -j 1 \
	    --out $$out/twotone || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Loss budget of the extracted core
# ------------------------------------------------------------------------------

# The conversion bench at 1.2 GHz and the noise bench, both at slow_lowres, on
# the view and on the schematic, then each line of the budget on copies of the
# view's two run folders. The view misses both rows there, so signoff sim
# exits 1, which the study takes.
LOSS_OUT        := build/studies/lossbudget
LOSS_JOBS       ?= 2
LOSS_CONVERSION := spec/conversion/slow_lowres_frf_1200000000.0
LOSS_NOISE      := spec/noise/slow_lowres_frf_600000000.0

study-loss-budget: views
	for side in view schematic; do \
	  flags=`test $$side = schematic && echo --schematic`; \
	  $(SIGNOFF) sim $(CONFIG) conversion $$flags --corner slow_lowres --at frf=1.2e9 --samples 0 \
	    -j 1 --out $(LOSS_OUT)/$${side}_conversion || test $$? -eq 1 || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) noise $$flags --corner slow_lowres --samples 0 \
	    -j 1 --out $(LOSS_OUT)/$${side}_noise || test $$? -eq 1 || exit 1; \
	done
	$(PYTHON) -m hokvane.bench.lossbudget $(LOSS_OUT)/view_conversion/$(LOSS_CONVERSION) \
	  $(LOSS_OUT)/view_noise/$(LOSS_NOISE) $(LOSS_OUT)/schematic_conversion/$(LOSS_CONVERSION) \
	  $(LOSS_OUT)/schematic_noise/$(LOSS_NOISE) -j $(LOSS_JOBS) --out $(LOSS_OUT)/lines

# ------------------------------------------------------------------------------
# DSB noise figure from transient noise
# ------------------------------------------------------------------------------

# The long form of the dsbnoise bench and the check of its sizing with the LO
# static run from a configuration of their own (doc/dsb_noise.rst). The
# sizing row holds one device source alone and the port source alone within
# 10 % of .noise.
DSB_OUT    := build/studies/dsbnoise
DSB_CONFIG := build/studies/dsbnoise.toml
DSB_RECORD ?= 20

.PHONY: study-dsb-noise-long study-dsb-sizing

$(DSB_CONFIG): $(CONFIG) Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "$(CONFIG)"' '' \
	  '[[bench]]' 'name = "dsbnoise_long"' 'cell = "hk_downconverter"' \
	  'command = "python3 -m hokvane.bench.dsbnoise --record $(DSB_RECORD) --minutes 100"' \
	  'minutes = 120' '' \
	  '[[bench]]' 'name = "dsbsizing"' 'cell = "hk_downconverter"' \
	  'command = "python3 -m hokvane.bench.dsbnoise --check"' '' \
	  '[[spec]]' 'name = "dsb_sizing"' 'figure = "dsbsizing.sizing_error_pct"' 'max = 10' \
	  'unit = "%"' 'at = {frf = 6.0e8}' 'corners = ["typical"]' \
	  'reason = "the sizing is checked where the stretch row is measured"' \
	  'about = "transient density of one source alone, LO static, off its .noise share"' > $@
	$(SIGNOFF) validate $@

study-dsb-noise-long: views $(DSB_CONFIG)
	$(SIGNOFF) sim $(DSB_CONFIG) dsbnoise_long --corner typical --at frf=6e8 -j 1 --out $(DSB_OUT)/long

study-dsb-sizing: views $(DSB_CONFIG)
	$(SIGNOFF) sim $(DSB_CONFIG) dsbsizing --corner typical --at frf=6e8 -j 1 --out $(DSB_OUT)/sizing

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# The row table of doc/downconverter.rst: the whole signoff run (make signoff)
# gives the extracted core, the runs below the schematic.
DATASHEET_OUT  := build/studies/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_ROWS := doc/downconverter_rows.inc
DATASHEET_VALUES ?= build/signoff/downconverter/spec/values.csv
DATASHEET_RUN    ?= the whole signoff run (make signoff)

.PHONY: datasheet-rows datasheet-table

datasheet-rows: views
	test -s $(DATASHEET_VALUES) || { echo "$(DATASHEET_VALUES): run make signoff first" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) conversion supply pmosring noise match twotone soa --schematic \
	  --corner typical,slow,slow_lowres,fast --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_OUT)/corners
	$(SIGNOFF) sim $(CONFIG) noise twotone --schematic --corner typical --samples 10 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_OUT)/typical_mismatch
	$(SIGNOFF) sim $(CONFIG) twotone noise --schematic --corner slow --samples 10 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_OUT)/slow_mismatch
	$(SIGNOFF) sim $(CONFIG) noise --schematic --corner slow_lowres --samples 10 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_OUT)/slow_lowres_mismatch
	$(MAKE) datasheet-table

# the table alone, from runs already made
datasheet-table:
	{ head -n 1 $(DATASHEET_OUT)/corners/spec/values.csv; \
	  for run in corners typical_mismatch slow_mismatch slow_lowres_mismatch; do \
	    tail -n +2 $(DATASHEET_OUT)/$$run/spec/values.csv; done; } > $(DATASHEET_OUT)/schematic.csv
	$(PYTHON) -m hokvane.datasheet $(CONFIG) $(DATASHEET_VALUES) \
	  $(DATASHEET_OUT)/schematic.csv --out $(DATASHEET_ROWS) \
	  --run "$(DATASHEET_RUN) for the extracted core and make datasheet-rows for the schematic"

# The crossings table of doc/downconverter.rst, after make study-crossings and
# make study-crossings-extracted.
DATASHEET_CROSSINGS := doc/downconverter_crossings.inc

.PHONY: datasheet-crossings

datasheet-crossings: $(CROSSINGS_CONFIG)
	$(PYTHON) -m hokvane.datasheet $(CROSSINGS_CONFIG) $(CROSSINGS_OUT)_extracted/spec/values.csv \
	  $(CROSSINGS_OUT)/spec/values.csv --corners $(CROSSINGS) --out $(DATASHEET_CROSSINGS) \
	  --run "make study-crossings-extracted (extracted core) and make study-crossings (schematic)"

# ------------------------------------------------------------------------------
# CACE datasheet
# ------------------------------------------------------------------------------

# The templates of cace/templates are made from the benches and committed. The
# layout source of CACE (rcx) is the finger-merged view that signoff simulates,
# copied to CACE's rcx netlist path after the GDS, so CACE finds it newer than
# the layout and runs no extraction of its own for the simulations.
CACE_SHEET     := cace/hk_downconverter.yaml
CACE_OUT       := build/cace
CACE_JOBS      ?= 4
CACE_RCX       := $(CACE_OUT)/netlist/rcx/hk_downconverter.spice
CACE_CORNERS   := $(CACE_OUT)/corners/typical.spice
CACE_TEMPLATES := $(addprefix cace/templates/,conversion.sch noise.sch match.sch twotone.sch supply.sch supply_sweep.sch)
CACE_HOME      := $(abspath $(CACE_OUT)/home)
CACE_RUN       := HOME=$(CACE_HOME) PDK=ihp-sg13g2 COLUMNS=160 $(PYTHON) -m cace $(CACE_SHEET) --no-progress-bar

CACE_WRITE_conversion := --write gain_db,feedthrough_db,lo_leakage_dbm
CACE_WRITE_noise      := --write nf_db
CACE_WRITE_match      := --curve s11_curve
CACE_WRITE_twotone    := --write vbcs_v
CACE_WRITE_supply     := --write idd_ma

.PHONY: cace-templates cace-ready cace-check datasheet

cace-templates: $(CACE_TEMPLATES)

cace/templates/supply_sweep.sch: benches/supply.sch hokvane/cace/template.py
	$(PYTHON) -m hokvane.cace.template $< $(CACE_WRITE_supply) --header supply --out $@

cace/templates/%.sch: benches/%.sch hokvane/cace/template.py
	$(PYTHON) -m hokvane.cace.template $< $(CACE_WRITE_$*) --out $@

$(CACE_RCX): $(REDUCED)
	mkdir -p $(@D)
	cp $< $@

$(CACE_CORNERS): $(CROSSINGS_CONFIG) hokvane/cace/corners.py
	$(PYTHON) -m hokvane.cace.corners $(CROSSINGS_CONFIG) \
	  --models $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models --out $(@D)

cace-ready: $(CACE_TEMPLATES) $(CACE_RCX) $(CACE_CORNERS)
	mkdir -p $(CACE_HOME)/.xschem

# the short run of CI: the supply current at typical on the extracted core
cace-check: cace-ready
	rm -rf $(CACE_OUT)/check
	$(CACE_RUN) -s rcx -p supply_current_typical -j 2 --run-path $(CACE_OUT)/check

# Every parameter on the extracted core, then the rows at typical (noise and
# match at every corner) by signoff sim for the agreement records, the table
# of doc/downconverter.rst and the plots. CACE exits 2 when a parameter misses
# a limit somewhere, which the report lists; any other failure stops here.
CACE_SIGNOFF := $(CACE_OUT)/signoff
CACE_NOTE    := make datasheet, $(shell date +%F), commit $(shell git describe --always --dirty 2>/dev/null)

datasheet: views cace-ready
	rm -rf $(CACE_OUT)/runs
	$(CACE_RUN) -s rcx -j $(CACE_JOBS) --run-path $(CACE_OUT)/runs || test $$? -eq 2
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) noise match --corner typical,slow,slow_lowres,fast,$(CROSSINGS) \
	  --samples 0 -j $(CACE_JOBS) --out $(CACE_SIGNOFF)/corners
	$(SIGNOFF) sim $(CONFIG) conversion twotone --corner typical --at frf=6e8 --samples 0 \
	  -j $(CACE_JOBS) --out $(CACE_SIGNOFF)/typical
	$(SIGNOFF) sim $(CONFIG) supply --corner typical --samples 0 -j 1 --out $(CACE_SIGNOFF)/supply
	$(PYTHON) -m hokvane.cace.report $(CACE_SHEET) $(CACE_OUT)/runs --limits signoff/downconverter.limits.toml \
	  --signoff $(CACE_SIGNOFF)/corners/spec/values.csv $(CACE_SIGNOFF)/typical/spec/values.csv \
	  $(CACE_SIGNOFF)/supply/spec/values.csv --run "$(CACE_NOTE)" \
	  --table doc/downconverter_cace.inc --records doc/cace --plots doc/img/cace
	$(PYTHON) -m hokvane.cace.agreement doc/cace --table doc/downconverter_agreement.inc
