# =============================================================================
# test_plots.py  Datasheet plots written from test records
# =============================================================================

from pathlib import Path

import pytest

from bucket_scope import plots
from bucket_scope import records as recs

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    recs.write(recs.read_run(CASES / "records_run", ROOT, CASES / "mismatch_mc_record.md"), folder)
    return recs.load(folder)


def test_every_plot_is_written(records, tmp_path):
    plots.write_all(records, tmp_path)
    for name in plots.FILES.values():
        data = (tmp_path / name).read_bytes()
        assert data.startswith(b"\x89PNG"), name
        assert len(data) < 80_000, name


def test_command_line(records, tmp_path):
    recs.write(records, tmp_path / "records")
    assert plots.main([str(tmp_path / "records"), str(tmp_path / "doc")]) == 0
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == sorted(plots.FILES.values())


def test_missing_records(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing"), str(tmp_path)]) == 1
    assert "plots: " in capsys.readouterr().err
