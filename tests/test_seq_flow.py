# =============================================================================
# test_seq_flow.py  Slack, derate and route readers of the flow bench
# =============================================================================

from pathlib import Path

import pytest

from benches.seq_flow import (FlowError, existing, read_derate_pct, read_slacks,
                              route_violations, worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_slacks_of_one_corner():
    assert read_slacks(case("seq_flow_sta_slow.txt")) == pytest.approx((28.3297, 0.4238), abs=1e-9)
    assert read_slacks(case("seq_flow_sta_fast.txt")) == pytest.approx((29.3675, 0.2201), abs=1e-9)


def test_negative_slack_keeps_its_sign():
    assert read_slacks(case("seq_flow_sta_slow_failing.txt")) == pytest.approx((-1.204, -0.035), abs=1e-9)


@pytest.mark.parametrize("slow, fast, expected", [
    ("seq_flow_sta_slow.txt", "seq_flow_sta_fast.txt", (28.3297, 0.2201)),
    ("seq_flow_sta_slow_failing.txt", "seq_flow_sta_fast.txt", (-1.204, -0.035)),
    ("seq_flow_sta_slow.txt", "seq_flow_sta_fast_failing.txt", (28.3297, -0.0412)),
    ("seq_flow_sta_slow_failing.txt", "seq_flow_sta_fast_failing.txt", (-1.204, -0.0412)),
], ids=["setup slow, hold fast", "both slow", "hold fast failing", "hold fast, setup slow"])
@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_of_the_corners(slow, fast, expected, order):
    corners = {"slow": read_slacks(case(slow)), "fast": read_slacks(case(fast))}
    if order == "fast first":
        corners = dict(reversed(corners.items()))
    assert worst_slacks(corners) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["seq_flow_sta_no_hold.txt", "seq_flow_sta_garbled.txt"])
def test_bad_timing_report(name):
    with pytest.raises(FlowError):
        read_slacks(case(name))


@pytest.mark.parametrize("text", [
    "",
    "worst slack max INF\nworst slack min 0.2201\n",
    "worst slack max 28.3297\nworst slack min 0.2201\nworst slack min 0.3000\n",
], ids=["empty", "unconstrained", "twice"])
def test_timing_report_without_one_figure(text):
    with pytest.raises(FlowError):
        read_slacks(text)


def test_no_corner_timed():
    with pytest.raises(FlowError):
        worst_slacks({})


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("seq_flow_written.sdc", 5.0),
    ("seq_flow_written_late.sdc", 3.0),
    ("seq_flow_written_split.sdc", 3.0),
    ("seq_flow_written_instance.sdc", 2.0),
    ("seq_flow_written_cells_only.sdc", 0.0),
])
def test_derate(name, expected):
    assert read_derate_pct(case(name)) == pytest.approx(expected, abs=1e-9)


def test_derate_is_not_doubled_or_inverted():
    text = case("seq_flow_written.sdc").replace("-early 0.9500", "-early 0.9000")
    assert read_derate_pct(text) == pytest.approx(5.0, abs=1e-9)
    text = case("seq_flow_written.sdc").replace("-late 1.0500", "-late 0.9500")
    assert read_derate_pct(text) == pytest.approx(-5.0, abs=1e-9)


def test_constraints_without_derate():
    text = "".join(line for line in case("seq_flow_written.sdc").splitlines(keepends=True)
                   if not line.startswith("set_timing_derate"))
    assert read_derate_pct(text) == 0.0


@pytest.mark.parametrize("name", ["seq_flow_written_garbled.sdc", "seq_flow_written_no_clock.sdc"])
def test_bad_written_constraints(name):
    with pytest.raises(FlowError):
        read_derate_pct(case(name))


@pytest.mark.parametrize("line", [
    "set_timing_derate 1.0500",
    "set_timing_derate -late",
    "set_timing_derate -late -early 1.0500",
    "set_timing_derate -late -sideways 1.0500",
    "set_timing_derate -late 1.05 1.06",
])
def test_garbled_derate_line(line):
    with pytest.raises(FlowError):
        read_derate_pct(case("seq_flow_written.sdc") + line + "\n")


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

def test_clean_route():
    assert route_violations(case("seq_flow_route_clean.rpt"), case("seq_flow_router_clean.txt")) == 0


def test_route_with_violations():
    assert route_violations(case("seq_flow_route_three.rpt"), case("seq_flow_router_three.txt")) == 3


@pytest.mark.parametrize("report, log", [
    ("seq_flow_route_garbled.rpt", "seq_flow_router_three.txt"),
    ("seq_flow_route_three.rpt", "seq_flow_router_no_count.txt"),
    ("seq_flow_route_three.rpt", "seq_flow_router_clean.txt"),
    ("seq_flow_route_clean.rpt", "seq_flow_router_three.txt"),
], ids=["garbled report", "no count in the log", "report longer", "report empty"])
def test_bad_route_record(report, log):
    with pytest.raises(FlowError):
        route_violations(case(report), case(log))


def test_route_report_cut_short():
    lines = case("seq_flow_route_three.rpt").splitlines(keepends=True)
    with pytest.raises(FlowError):
        route_violations("".join(lines[:-1]), case("seq_flow_router_three.txt"))


# -----------------------------------------------------------------------------
# Flow results
# -----------------------------------------------------------------------------

def test_missing_database(tmp_path):
    with pytest.raises(FlowError):
        existing(tmp_path / "6_final.odb")


def test_present_database(tmp_path):
    (tmp_path / "6_final.odb").write_bytes(b"odb")
    assert existing(tmp_path / "6_final.odb") == tmp_path / "6_final.odb"
