# =============================================================================
# test_readme_table.py  README results table against its record
# =============================================================================

from pathlib import Path

import pytest

from bucket_scope import records as recs
from bucket_scope.reconstruction import RecordError

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def records():
    return recs.load(ROOT / "doc" / "records")


def test_readme_table_is_the_record(records):
    recs.check_readme((ROOT / "README.md").read_text(), records)


def test_a_changed_figure_is_caught(records):
    text = (ROOT / "README.md").read_text()
    figure = next(item for item in records.figures if item["row"] == "strobe_window")
    shown = recs.show(figure["value"])
    section = recs.readme_section(text)
    assert f"| {shown} |" in section
    changed = text.replace(section, section.replace(f"| {shown} |", "| 0.00 |", 1))
    with pytest.raises(RecordError):
        recs.check_readme(changed, records)
