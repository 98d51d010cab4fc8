# ==============================================================================
# Makefile  Netlists, benches and tests of bucket-scope
# ==============================================================================

CONFIG     := signoff/bucket_scope.toml
NETLIST    := build/netlist
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(NETLIST)/%.spice,$(SCHEMATICS))
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON     := python3
CORNERS    := tt,ss_cold,ff_hot
MC_SAMPLES ?= 8
SIM        := build/signoff/bucket_scope.sim

.PHONY: setup netlist typ corners mc test clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

$(NETLIST)/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $< is missing or empty"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# signoff sim exits non-zero while any row it touches is unmeasured (the model
# row), so each target judges its run by the files that the run leaves.
typ: netlist
	-signoff sim $(CONFIG) capture --corner tt --out $(SIM).typ
	@echo "Range 1 at tt, schematic, reconstructed samples against the ring:"
	@cat $(SIM).typ/spec/capture/tt/samples.txt

corners: netlist
	-signoff sim $(CONFIG) capture capture_r2 strobe ota frontend readout --corner $(CORNERS) --out $(SIM).corners
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	    echo "Range 1 at $$corner, schematic:"; \
	    cat $(SIM).corners/spec/capture/$$corner/samples.txt; \
	done

mc: netlist
	-signoff sim $(CONFIG) mismatch --samples $(MC_SAMPLES) --out $(SIM).mc
	@grep -h '^offset_after_cds_mv\|^offset_before_cds_mv\|^gain_spread_pct' $(SIM).mc/spec/mismatch/*/command.log

comma := ,

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
