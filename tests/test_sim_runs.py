# =============================================================================
# test_sim_runs.py  Judging the runs that signoff sim leaves
# =============================================================================

import pytest

from bucket_scope import records as recs
from bucket_scope.reconstruction import RecordError

GOOD_DECK = "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 65\nphase_margin_deg = 79.3211\n"
GOOD_COMMAND = "error_mv = 1.4581\navdd_average_ma = 0.7659\n"
PRINTED = ("ota tt: pm_clamped_deg=79.321, phase_margin_deg=79.321\n"
           "capture tt: error_mv=1.4581, avdd_average_ma=0.7659\n"
           "row ota_stability, met on the schematic: 79.3211 deg (at least 60) at tt\n")


def leave(out, bench, where, log, text):
    folder = out / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


@pytest.fixture
def out(tmp_path):
    for corner in ("tt", "ff_hot"):
        leave(tmp_path, "ota", corner, "run.log", GOOD_DECK)
        leave(tmp_path, "capture", corner, "command.log", GOOD_COMMAND)
    return tmp_path


def test_every_run_left_figures(out):
    recs.check_runs(out, ["ota", "capture"], ["tt", "ff_hot"], output=PRINTED)
    assert recs.run_figures(out / "spec" / "capture" / "tt") == {"error_mv": 1.4581,
                                                                 "avdd_average_ma": 0.7659}


def test_missing_corner(out):
    with pytest.raises(RecordError, match=r"ota/ss_cold: no run.log"):
        recs.check_runs(out, ["ota"], ["tt", "ss_cold"])


def test_ngspice_error(out):
    (out / "spec" / "ota" / "ff_hot" / "run.log").write_text(
        "Error: unknown subckt: xrbusy busy_in avdd 0 receiver\n    Simulation interrupted due to error!\n")
    with pytest.raises(RecordError, match="(?s)failed or left no figures.*unknown subckt"):
        recs.check_runs(out, ["ota"], ["tt", "ff_hot"])


def test_log_without_figures(out):
    (out / "spec" / "capture" / "tt" / "command.log").write_text("no line of figures\n")
    with pytest.raises(RecordError, match="no 'name = number'"):
        recs.check_runs(out, ["capture"], ["tt", "ff_hot"])


def test_command_exit_status_from_the_output(out):
    printed = PRINTED + ("capture ff_hot: the command of bench capture exited with 3: "
                         "error_mv = 1.4581; see build/x/spec/capture/ff_hot/command.log\n")
    with pytest.raises(RecordError, match="capture ff_hot: the command of bench capture exited"):
        recs.check_runs(out, ["capture"], ["tt", "ff_hot"], output=printed)


def test_samples(tmp_path):
    for n in (1, 2):
        leave(tmp_path, "mismatch", f"tt_sample_{n}", "command.log", "gain_spread_pct = 1.9\n")
    recs.check_runs(tmp_path, ["mismatch"], ["tt"], samples=2)
    with pytest.raises(RecordError, match="tt_sample_3"):
        recs.check_runs(tmp_path, ["mismatch"], ["tt"], samples=3)


def test_command_line(out, tmp_path, capsys):
    printed = tmp_path / "printed.log"
    printed.write_text(PRINTED)
    assert recs.main(["--runs", str(out), "--benches", "ota,capture", "--corners", "tt,ff_hot",
                      "--output", str(printed)]) == 0
    assert recs.main(["--runs", str(out), "--benches", "ota", "--corners", "ss_cold"]) == 1
    assert "ss_cold" in capsys.readouterr().err
