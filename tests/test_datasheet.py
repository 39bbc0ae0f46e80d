import math
import struct
import zlib
from pathlib import Path

import pytest

from arlem.datasheet import (RECORD_COLUMNS, DatasheetError, crossing_text, curves_section, loop_crossing, main,
                             margin, png_text, read_configuration, read_pending, read_record, read_values,
                             settled_down_to, spec_table, state_note, unit_state)

CASES = Path(__file__).parent / "cases" / "datasheet"


def table(values="values.csv"):
    config = read_configuration(CASES, "config.toml")
    return spec_table(CASES, config, read_values(CASES / values), read_pending(CASES / "pending"))


def test_known_rows_and_margins():
    lines = table()
    assert lines[0] == "| parameter | row | limit | tt | ss_cold | margin | status | source |"
    # worst of 83 and 66 against at least 55 is (66 - 55) / 55
    assert "| phase margin of the test loop | phase_margin | at least 55 deg | 83.0 | 66.0 | 20 % | met " \
           "| schematic |" in lines
    assert "| supply_power | supply_power | at most 180 uW | 99.0 |  | 45 % | met | schematic |" in lines
    assert "| model_sndr | model_sndr | at least 72 dB |  |  | | not measured, pending | |" in lines


def test_margin_takes_the_worst_in_either_order():
    for values in ([0.02, 0.09], [0.09, 0.02]):
        share, holds = margin({"max": 0.1}, values)
        assert share == pytest.approx(0.1) and holds
    for values in ([40.0, 83.0], [83.0, 40.0]):
        share, holds = margin({"min": 55}, values)
        assert share == pytest.approx(-15 / 55) and not holds


def test_row_without_value_must_be_pending(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nphase_margin,tt,83.0,deg,schematic\n")
    config = read_configuration(CASES, "config.toml")
    with pytest.raises(DatasheetError, match="supply_power has no value"):
        spec_table(CASES, config, read_values(values), read_pending(CASES / "pending"))


def test_missing_values_fail_and_write_nothing(tmp_path):
    out = tmp_path / "datasheet.md"
    status = main(["--arlem", str(tmp_path / "absent.csv"), "--frontend", str(CASES / "values.csv"),
                   "--out", str(out)])
    assert status == 1
    assert not out.exists()
    with pytest.raises(DatasheetError, match="absent.csv"):
        read_values(tmp_path / "absent.csv")


def test_garbled_value_line_fails():
    with pytest.raises(DatasheetError, match="line 3"):
        read_values(CASES / "values_garbled.csv")


def test_record_reads_header_and_columns():
    fields, data = read_record(CASES / "ota_loop.csv", RECORD_COLUMNS["ota_loop"])
    assert fields["make target"] == "records-ota"
    assert data["gain_db"] == [-5, 5, 10, -10, -30]


def test_record_without_date_fails():
    with pytest.raises(DatasheetError, match="lacks the header field date"):
        read_record(CASES / "ota_loop_no_date.csv", RECORD_COLUMNS["ota_loop"])


def test_garbled_record_line_fails():
    with pytest.raises(DatasheetError, match="line 7"):
        read_record(CASES / "ota_loop_garbled.csv", RECORD_COLUMNS["ota_loop"])


def test_loop_crossing_takes_the_falling_edge():
    _, data = read_record(CASES / "ota_loop.csv", RECORD_COLUMNS["ota_loop"])
    unity, phase_margin = loop_crossing(data)
    # halfway between 1 and 10 MHz on a log scale, at -100 deg
    assert unity == pytest.approx(math.sqrt(1e13))
    assert phase_margin == pytest.approx(80)


def test_bias_crossing_interpolates_in_either_order():
    # 0.05 % at 2 uA and 0.2 % at 1 uA cross 0.1 % halfway on log scales, at sqrt(2) uA
    for points in ([(2.0, 0.05), (1.0, 0.2), (0.5, 0.9)], [(0.5, 0.9), (1.0, 0.2), (2.0, 0.05)]):
        assert crossing_text(points, 0.1) == "about 1.41 uA (between 1.00 and 2.00)"
    assert crossing_text([(2.0, 0.05), (1.0, 0.08)], 0.1) == "holds down to 1.00 uA"
    assert crossing_text([(2.0, 0.15), (1.0, 0.3)], 0.1).startswith("misses at every current")


def test_sequencer_states():
    assert [unit_state(0, h) for h in range(8)] == ["charge", "idle", "dump", "dump", "dump", "idle", "charge",
                                                     "charge"]
    assert [unit_state(1, h) for h in range(8)] == ["charge", "charge", "idle", "dump", "dump", "idle", "charge",
                                                     "charge"]
    assert [unit_state(3, h) for h in range(8)] == ["dump", "idle", "charge", "charge", "charge", "charge",
                                                     "idle", "dump"]


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def test_png_text_reads_the_stamp(tmp_path):
    image = tmp_path / "plot.png"
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    image.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"tEXt", b"Source\0a.csv 2026-01-05 runs")
                      + chunk(b"IEND", b""))
    assert png_text(image) == {"Source": "a.csv 2026-01-05 runs"}
    image.write_bytes(b"not a png")
    with pytest.raises(DatasheetError, match="not a PNG"):
        png_text(image)


def test_model_curves_may_be_missing_only_while_the_model_is_pending(tmp_path):
    with pytest.raises(DatasheetError, match="no record model_spectrum_tt.csv"):
        curves_section(CASES, tmp_path, tmp_path, tmp_path, [], 0.1)
    with pytest.raises(DatasheetError, match="no record injection_tt.csv"):
        curves_section(CASES, tmp_path, tmp_path, tmp_path, [("model", "not built")], 0.1)


def test_settled_range_stops_at_the_first_late_point():
    points = [(0.5, 0.05), (2.0, 0.01), (1.0, 0.3), (1.5, 0.02)]
    assert settled_down_to(points, 0.1) == "1.50 uA"
    assert settled_down_to([(2.0, 0.2)], 0.1) == "not at any current"


def test_record_takes_free_text_and_further_columns_but_needs_its_own():
    fields, data = read_record(CASES / "model_sndr_vs_level_tt.csv", RECORD_COLUMNS["model_sndr_vs_level"])
    assert fields["source"] == "real-number model fitted at tt"
    assert data["sndr_db"] == [40.1, 80.2] and data["spread_db"] == [0.5, 0.4]
    with pytest.raises(DatasheetError, match="expected freq_hz,dbfs"):
        read_record(CASES / "model_sndr_vs_level_tt.csv", RECORD_COLUMNS["model_spectrum"])


def test_injection_row_names_the_state_it_is_read_at():
    root = Path(__file__).parent.parent
    for name in ("signoff/arlem.toml", "signoff/arlem_frontend.toml"):
        note = state_note(read_configuration(root, name))
        assert note == ["", "The injection_nonlinearity row is read from one period of dumps with a fixed bit "
                            "from x1 = 0, input at its dc value."]
    assert state_note(read_configuration(CASES, "config.toml")) == []
