import re
from pathlib import Path

import pytest

from arlem.model import MODEL_KEYS, RunError, compose


def write_deck(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\nR1 a 0 1k\n.control\nop\necho \"gain = 1\"\ndc v1 0 1 0.1\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a\n.ends cell\n")
    return template, netlist


def test_deck_stops_after_the_last_line_read(tmp_path):
    template, netlist = write_deck(tmp_path)
    deck = compose(template, "header.spice", netlist, tmp_path / "out.sp", 'echo "gain = 1"')
    lines = deck.read_text().splitlines()
    assert lines[0] == "bench title"
    assert lines[-3:] == ['echo "gain = 1"', ".endc", ".end"]
    assert not any(line.startswith("dc ") for line in lines)
    whole = compose(template, "header.spice", netlist, tmp_path / "whole.sp").read_text()
    assert "dc v1 0 1 0.1" in whole


def test_missing_last_line_fails(tmp_path):
    template, netlist = write_deck(tmp_path)
    with pytest.raises(RunError, match="has no line"):
        compose(template, "header.spice", netlist, tmp_path / "out.sp", 'echo "other = 1"')


def test_every_parameter_that_the_model_needs_is_passed():
    source = (Path(__file__).resolve().parents[1] / "model" / "arlem_model.sv").read_text()
    needed = set(re.findall(r'need\("(\w+)"\)', source))
    assert needed - {"ts", "steps", "periods"} == set(MODEL_KEYS)
