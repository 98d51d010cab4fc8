# =============================================================================
# test_spice.py  Run set-up from the signoff environment
# =============================================================================

import pytest

from bucket_scope.spice import ARRAY, Setup, SimulationError


def environment(folder, netlist_text):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_VDD": "1.8", "SIGNOFF_DVDD": "1.8", "SIGNOFF_VRAIL": "1.8"}


def test_schematic_array_is_included(tmp_path):
    setup = Setup(environment(tmp_path, ".subckt sample_cell SBUS S MUX COL AVSS\n.ends\n"))
    assert not setup.defines("sample_array")
    assert f".include {ARRAY}" in setup.includes()


def test_drawn_array_replaces_the_schematic(tmp_path):
    text = ".subckt sample_array_top A\n.ends\n.SUBCKT sample_array SBUS COL\n.ends\n"
    setup = Setup(environment(tmp_path, text))
    assert setup.defines("sample_array")
    assert str(ARRAY) not in setup.includes()


def test_similar_name_is_not_the_array(tmp_path):
    setup = Setup(environment(tmp_path, ".subckt sample_array_top A\n.ends\n"))
    assert not setup.defines("sample_array")


def test_missing_netlist_fails(tmp_path):
    env = environment(tmp_path, "")
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SimulationError):
        Setup(env)


DRAWN = (".subckt sample_array SBUS COL S0\n"
         "X1 xcell0_hold S0 SBUS AVSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
         ".ends\n")


def test_drawn_array_nodes_are_flattened(tmp_path):
    setup = Setup(environment(tmp_path, DRAWN))
    vectors = ["v(xcore.xarray.xcell15.hold)", "v(xarray.xdummy2.hold)", "v(xcore.sbus)"]
    assert setup.nodes(vectors) == ["v(xcore.xarray.xcell15_hold)", "v(xarray.xdummy2_hold)",
                                    "v(xcore.sbus)"]


def test_schematic_array_nodes_are_kept(tmp_path):
    setup = Setup(environment(tmp_path, ".subckt sample_cell SBUS S MUX COL AVSS\n.ends\n"))
    vectors = ["v(xcore.xarray.xcell15.hold)", "v(xcore.sbus)"]
    assert setup.nodes(vectors) == vectors
