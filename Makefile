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
# Sampler array layout
# ------------------------------------------------------------------------------

ARRAY_CONFIG := signoff/sample_array.toml
ARRAY_GDS    := build/gds/sample_array.gds
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY   ?= $(PYTHON_EXE)

.PHONY: array array-lvs array-png

array:
	@mkdir -p $(dir $(ARRAY_GDS))
	rm -f $(ARRAY_GDS)
	$(MAGIC) layout/sample_array.tcl < /dev/null > build/gds/sample_array.log 2>&1
	@test -s $(ARRAY_GDS) || { echo "Magic wrote no $(ARRAY_GDS), see build/gds/sample_array.log"; exit 1; }

array-lvs: netlist array
	signoff run $(ARRAY_CONFIG) --only drc,lvs

array-png: array
	$(KLAYOUT_PY) layout/sample_array_png.py $(ARRAY_GDS) doc/sample_array.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
