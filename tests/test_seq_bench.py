# =============================================================================
# test_seq_bench.py  Result lines of the sequencer testbenches
# =============================================================================

import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("seq_bench", ROOT / "benches" / "seq_bench.py")
seq_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_bench)


def log(name):
    return (CASES / f"seq_log_{name}.txt").read_text()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_failures_read():
    assert seq_bench.read_count(log("known"), "failures") == 3


def test_reset_unknowns_read():
    assert seq_bench.read_count(log("reset"), "reset_unknowns") == 0


def test_counts_kept_apart():
    with pytest.raises(seq_bench.BenchError, match="no 'reset_unknowns"):
        seq_bench.read_count(log("known"), "reset_unknowns")


# -----------------------------------------------------------------------------
# Bad logs
# -----------------------------------------------------------------------------

def test_missing_line():
    with pytest.raises(seq_bench.BenchError, match="no 'failures"):
        seq_bench.read_count(log("missing"), "failures")


def test_garbled_line():
    with pytest.raises(seq_bench.BenchError, match="garbled"):
        seq_bench.read_count(log("garbled"), "failures")


def test_repeated_line():
    with pytest.raises(seq_bench.BenchError, match="2 'failures' lines"):
        seq_bench.read_count(log("repeated"), "failures")


@pytest.mark.parametrize("line", ["failures =", "failures = -1", "failures: 0", "failures=0",
                                  "failures = 0 0"])
def test_garbled_forms(line):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_count(line + "\n", "failures")
