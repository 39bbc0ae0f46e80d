from pathlib import Path

import pytest

from arlem.datasheet import DatasheetError
from arlem.records import late_charge, record_header

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_late_charge_reads_the_bit_that_leaves_x1_near_zero():
    # four slots: 0.0003 of a full charge of (0.05 + 0.45) / 2 at -0.6 V; the large-swing bits
    # (0.002, -0.001) are not read
    four, one = late_charge(CASES / "settle", 118)
    assert four == pytest.approx(0.12)
    assert one == pytest.approx(0.04)
    with pytest.raises(DatasheetError, match="not 140"):
        late_charge(CASES / "settle", 140)


def test_record_names_run_folders_inside_the_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/work/run").mkdir(parents=True)
    log = tmp_path / "build/work/run/run.log"
    log.write_text("")
    header = record_header("records-ota", [tmp_path / "build/work/run"], "schematic", [log])
    assert "# run folder: build/work/run" in header
    with pytest.raises(DatasheetError, match="outside the project"):
        record_header("records-ota", [tmp_path.parent], "schematic", [log])
