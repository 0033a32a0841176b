# ------------------------------------------------------------------------------
# netlist.mk    LVS netlists of the xschem cells
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# top_is_subckt is the name xschem 3.4.7 uses for netlisting the top as a .subckt.
# Undo is kept in memory, because parallel runs can otherwise cut a netlist short.
XSCHEM          ?= xschem
XSCHEM_RC       := xschem/xschemrc
XSCHEM_CELLS    := $(foreach cell,$(ALL_CELLS),$(if $(wildcard xschem/$(cell).sch),$(cell)))
XSCHEM_OUT      := build/xschem
XSCHEM_WORK     := $(XSCHEM_OUT)/.work
XSCHEM_TCL      := set top_is_subckt 1; set lvs_netlist 1; set spiceprefix 1; set undo_type memory
XSCHEM_FLAGS    := -n -s -q -x -r --rcfile $(XSCHEM_RC)
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_OUT)/%.spice)

# A listed cell whose schematic has not landed yet is left out with a warning,
# so that the core still builds. signoff fails every item that needs it.
XSCHEM_MISSING  := $(filter-out $(XSCHEM_CELLS),$(ALL_CELLS))
ifneq ($(XSCHEM_MISSING),)
$(warning no schematic yet of $(XSCHEM_MISSING), left out of the netlists)
endif

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: netlists
netlists: $(XSCHEM_NETLISTS)

# HOME is pointed at a private folder under build/, because xschem needs a writable
# $HOME/.xschem. The log is searched for errors, because xschem exits 0 after a
# missing symbol or a failed Tcl script. A netlist holds a copy of every cell
# below it, so it depends on every schematic.
$(XSCHEM_OUT)/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch xschem/*.sym) $(XSCHEM_RC)
	@echo "XSCHEM $< -> $@"
	@rm -rf $(XSCHEM_WORK)/$* $@ && mkdir -p $(XSCHEM_WORK)/$*/home/.xschem $(@D)
	@w=$(abspath $(XSCHEM_WORK)/$*); tmp=$$w/$*.spice; log=$$w/xschem.log; \
	ports=`sed -n 's/^B 5 .*{.*name=\([^ }]*\).*/\1/p' xschem/$*.sym | tr '\n' ' ' | sed 's/ *$$//'`; \
	fail() { echo "xschem netlist of $*: $$1" >&2; cat $$log >&2; rm -f $$tmp; exit 1; }; \
	HOME=$$w/home $(XSCHEM) $(XSCHEM_FLAGS) --tcl '$(XSCHEM_TCL)' \
	  -o $$w -N $$tmp $< >$$log 2>&1 </dev/null || fail "xschem exited with status $$?"; \
	test -s $$tmp || fail "no netlist written"; \
	! grep -q 'IS MISSING' $$tmp || fail "missing symbol in netlist"; \
	! grep -Eqi 'symbol not found|tcleval\(\)|Tcl_AppInit\(\) err' $$log || fail "errors in xschem log"; \
	subckt=`awk '/^\.subckt/{s=$$0; while ((getline l) > 0 && l ~ /^\+/) s = s " " substr(l, 2); gsub(/[ \t]+/, " ", s); print s; exit}' $$tmp`; \
	test "$$subckt" = ".subckt $* $$ports" || fail "bad subckt line '$$subckt', expected '.subckt $* $$ports'"; \
	test "`grep -v '^[[:space:]]*$$' $$tmp | tail -n 1`" = ".ends" || fail "netlist does not end with .ends"; \
	mv $$tmp $@
