# ==============================================================================
# Makefile  Netlists, benches and tests of bucket-scope
# ==============================================================================

CONFIG     := signoff/bucket_scope.toml
NETLIST    := build/netlist
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(NETLIST)/%.spice,$(SCHEMATICS))
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist
netlist: $(NETLISTS)

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

$(NETLIST)/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $< is missing or empty"; rm -f $@; exit 1; }
