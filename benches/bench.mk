# ------------------------------------------------------------------------------
# bench.mk    ngspice decks of the xschem testbenches
# ------------------------------------------------------------------------------

BENCHES     := conversion supply pmosring noise match twotone soa dsbnoise volterra \
               conversion_frontend supply_frontend soa_frontend lopath
BENCH_OUT   := build/benches
BENCH_TCL   := set top_is_subckt 0; set lvs_netlist 0; set spiceprefix 1; set undo_type memory
BENCH_DECKS := $(BENCHES:%=$(BENCH_OUT)/%.spice)

.PHONY: benches
benches: $(BENCH_DECKS)

# The deck's first line must be its title, so the title text of the testbench
# (its first T line) is put ahead of the netlist that xschem writes.
# xschem writes an empty .subckt for a placed cell whose schematic it cannot
# open, and exits 0, so its log is searched for that too.
$(BENCH_OUT)/%.spice: benches/%.sch $(wildcard benches/*.sym benches/*.sch xschem/*.sym xschem/*.sch) $(XSCHEM_RC)
	@echo "XSCHEM $< -> $@"
	@rm -rf $(XSCHEM_WORK)/bench-$* $@ && mkdir -p $(XSCHEM_WORK)/bench-$*/home/.xschem $(@D)
	@w=$(abspath $(XSCHEM_WORK)/bench-$*); tmp=$$w/$*.spice; log=$$w/xschem.log; \
	fail() { echo "xschem netlist of bench $*: $$1" >&2; cat $$log >&2; rm -f $$tmp; exit 1; }; \
	title=`sed -n 's/^T {\([^}]*\)}.*/\1/p' $< | head -n 1`; \
	test -n "$$title" || fail "the testbench has no title text"; \
	HOME=$$w/home $(XSCHEM) $(XSCHEM_FLAGS) --tcl '$(BENCH_TCL)' \
	  -o $$w -N $$tmp $< >$$log 2>&1 </dev/null || fail "xschem exited with status $$?"; \
	test -s $$tmp || fail "no netlist written"; \
	! grep -q 'IS MISSING' $$tmp || fail "missing symbol in netlist"; \
	! grep -Eqi 'symbol not found|tcleval\(\)|Tcl_AppInit\(\) err' $$log || fail "errors in xschem log"; \
	! grep -q 'unable to open file' $$log || fail "missing schematic of a placed cell"; \
	grep -q '^\.end$$' $$tmp || fail "netlist does not end with .end"; \
	{ echo "* $$title"; cat $$tmp; } > $@
