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

.PHONY: study-layout-cost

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
