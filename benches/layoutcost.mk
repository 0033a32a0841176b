# ------------------------------------------------------------------------------
# layoutcost.mk    core benches with one cell taken from its layout
# ------------------------------------------------------------------------------

LAYOUT_COST_CELL    ?= hk_gm_half
LAYOUT_COST_CORNERS ?= typical,slow,slow_lowres
LAYOUT_COST_JOBS    ?= 2
LAYOUT_COST_MINUTES ?= 240
LAYOUT_COST_BENCHES := noise match twotone
LAYOUT_COST_OUT      = build/studies/layoutcost/$(LAYOUT_COST_CELL)
LAYOUT_COST_CONFIG   = $(LAYOUT_COST_OUT)/layoutcost.toml
LAYOUT_COST_NETLIST  = $(LAYOUT_COST_OUT)/extracted/$(LAYOUT_COST_CELL).spice

.PHONY: study-layout-cost study-layout-gain study-layout-split

# signoff replaces every library cell in a deck by its own netlist, so the
# extracted cell is written into the decks under a new name, together with
# renamed copies of the cells above it. Both runs take --schematic, so that
# every other cell is its schematic; without it signoff would take the layout
# of each cell below the renamed copies that has one.
#
# The extraction simulates every finger as a device of its own, and the
# two-tone bench with hk_cs_pair extracted ran past signoff's 30 minutes, so
# the extracted benches get LAYOUT_COST_MINUTES.
study-layout-cost: gds netlists benches
	rm -f $(LAYOUT_COST_NETLIST)
	$(SIGNOFF) extract $(CONFIG) $(LAYOUT_COST_CELL) --to $(LAYOUT_COST_OUT)/extracted --out $(LAYOUT_COST_OUT)/extract
	for bench in $(LAYOUT_COST_BENCHES); do \
	  $(PYTHON) -m hokvane.bench.layoutdeck $(BENCH_OUT)/$$bench.spice $(LAYOUT_COST_NETLIST) \
	    $(LAYOUT_COST_CELL) --out $(LAYOUT_COST_OUT)/$${bench}_layout.spice || exit 1; done
	{ printf 'include = "%s"\n' $(CONFIG); \
	  for bench in $(LAYOUT_COST_BENCHES); do \
	    for side in schematic layout; do \
	      deck=$(BENCH_OUT)/$$bench.spice; \
	      test $$side = schematic || deck=$(LAYOUT_COST_OUT)/$${bench}_layout.spice; \
	      printf '\n[[bench]]\nname = "%s"\ndeck = "%s"\n' $${bench}_$$side $$deck; \
	      test $$side = schematic || printf 'minutes = %s\n' $(LAYOUT_COST_MINUTES); \
	      test $$bench != twotone || printf 'post = "python3 -m hokvane.bench.twotone"\n'; \
	    done; \
	  done; } > $(LAYOUT_COST_CONFIG)
	$(SIGNOFF) validate $(LAYOUT_COST_CONFIG)
	$(SIGNOFF) sim $(LAYOUT_COST_CONFIG) $(LAYOUT_COST_BENCHES:%=%_schematic) --schematic --samples 0 \
	  --corner $(LAYOUT_COST_CORNERS) -j $(LAYOUT_COST_JOBS) --out $(LAYOUT_COST_OUT)/schematic
	$(SIGNOFF) sim $(LAYOUT_COST_CONFIG) $(LAYOUT_COST_BENCHES:%=%_layout) --schematic --samples 0 \
	  --corner $(LAYOUT_COST_CORNERS) -j $(LAYOUT_COST_JOBS) --out $(LAYOUT_COST_OUT)/layout
	$(PYTHON) -m hokvane.bench.layoutcost $(LAYOUT_COST_OUT)/schematic $(LAYOUT_COST_OUT)/layout \
	  --corners $(LAYOUT_COST_CORNERS) > $(LAYOUT_COST_OUT)/deltas.txt; \
	  status=$$?; cat $(LAYOUT_COST_OUT)/deltas.txt; exit $$status

# ------------------------------------------------------------------------------
# Gain at the top of the band, and the split of the cost
# ------------------------------------------------------------------------------

# Both take the extracted netlist that study-layout-cost wrote. The conversion
# bench runs at 1.2 GHz and the PMOS ring at its row's 0.6 GHz, both at
# slow_lowres, where the rows are least; a transient of the extracted core
# takes about 23 minutes.
LAYOUT_COST_NEEDED = test -f $(LAYOUT_COST_NETLIST) || \
                     { echo "$(LAYOUT_COST_NETLIST): run make study-layout-cost first" >&2; exit 1; }
LAYOUT_GAIN_OUT    = $(LAYOUT_COST_OUT)/gain
LAYOUT_GAIN_CONFIG = $(LAYOUT_GAIN_OUT)/gain.toml

study-layout-gain: gds netlists benches
	$(LAYOUT_COST_NEEDED)
	mkdir -p $(LAYOUT_GAIN_OUT)
	for bench in conversion pmosring; do \
	  $(PYTHON) -m hokvane.bench.layoutdeck $(BENCH_OUT)/$$bench.spice $(LAYOUT_COST_NETLIST) \
	    $(LAYOUT_COST_CELL) --out $(LAYOUT_GAIN_OUT)/$${bench}_layout.spice || exit 1; done
	{ printf 'include = "%s"\n' $(CONFIG); \
	  for bench in conversion pmosring; do \
	    printf '\n[[bench]]\nname = "%s_schematic"\ndeck = "%s"\n' $$bench $(BENCH_OUT)/$$bench.spice; \
	    printf '\n[[bench]]\nname = "%s_layout"\ndeck = "%s"\nminutes = %s\n' $$bench \
	      $(LAYOUT_GAIN_OUT)/$${bench}_layout.spice $(LAYOUT_COST_MINUTES); \
	  done; } > $(LAYOUT_GAIN_CONFIG)
	$(SIGNOFF) validate $(LAYOUT_GAIN_CONFIG)
	$(SIGNOFF) sim $(LAYOUT_GAIN_CONFIG) conversion_schematic conversion_layout --schematic --samples 0 \
	  --corner slow_lowres --at frf=1.2e9 -j $(LAYOUT_COST_JOBS) --out $(LAYOUT_GAIN_OUT)/conversion
	$(SIGNOFF) sim $(LAYOUT_GAIN_CONFIG) pmosring_schematic pmosring_layout --schematic --samples 0 \
	  --corner slow_lowres -j $(LAYOUT_COST_JOBS) --out $(LAYOUT_GAIN_OUT)/pmosring

# The noise bench with the extracted half and one part of its parasitics taken
# away: NAME:OPTION:NETS, the option of hokvane.bench.layoutdeck and its nets.
# The configuration includes that of study-layout-cost, whose noise_schematic
# and noise_layout are the two ends of the split.
LAYOUT_SPLIT_OUT    = $(LAYOUT_COST_OUT)/split
LAYOUT_SPLIT_CONFIG = $(LAYOUT_SPLIT_OUT)/split.toml
LAYOUT_SPLIT_PARTS  = all_c:--drop-capacitance:all gm_c:--drop-capacitance:GM \
                      g2_c:--drop-capacitance:g2 all_r:--short-resistance:all \
                      gm_r:--short-resistance:GM g2_r:--short-resistance:g2 \
                      vss_r:--short-resistance:VSS

study-layout-split: gds netlists benches
	$(LAYOUT_COST_NEEDED)
	mkdir -p $(LAYOUT_SPLIT_OUT)
	for part in $(LAYOUT_SPLIT_PARTS); do \
	  name=$${part%%:*}; rest=$${part#*:}; option=$${rest%%:*}; nets=$${rest#*:}; \
	  $(PYTHON) -m hokvane.bench.layoutdeck $(BENCH_OUT)/noise.spice $(LAYOUT_COST_NETLIST) \
	    $(LAYOUT_COST_CELL) $$option $$nets --out $(LAYOUT_SPLIT_OUT)/noise_$$name.spice || exit 1; done
	{ printf 'include = "%s"\n' $(LAYOUT_COST_CONFIG); \
	  for name in $(foreach part,$(LAYOUT_SPLIT_PARTS),$(firstword $(subst :, ,$(part)))); do \
	    printf '\n[[bench]]\nname = "noise_%s"\ndeck = "%s"\n' $$name $(LAYOUT_SPLIT_OUT)/noise_$$name.spice; \
	  done; } > $(LAYOUT_SPLIT_CONFIG)
	$(SIGNOFF) validate $(LAYOUT_SPLIT_CONFIG)
	$(SIGNOFF) sim $(LAYOUT_SPLIT_CONFIG) noise_schematic noise_layout \
	  $(foreach part,$(LAYOUT_SPLIT_PARTS),noise_$(firstword $(subst :, ,$(part)))) \
	  --schematic --samples 0 --corner slow_lowres --at frf=6e8,1.2e9 -j $(LAYOUT_COST_JOBS) \
	  --out $(LAYOUT_SPLIT_OUT)/run
