import pytest

from arlem.report import MeasurementError
from arlem.summary import source, summary

POST = ["mean = 0.38", "mean_ideal = 0.39", "mean_error_pct = 1", "gain_error_pct = -0.5"]
SCHEMATIC = ["row modulator_mean_typical, met on the schematic: 1 % FS (at most 2) at tt",
             "Not a sign-off. Schematic of arlem_bias, arlem_gmc, arlem_comparator, arlem_ota, arlem_dac; runs in x"]
EXTRACTED = ["Not a sign-off. Schematic of arlem_bias, arlem_gmc, arlem_comparator; runs in x"]


def test_known_figures_and_schematic_source():
    text = summary(SCHEMATIC, POST, "tt")
    assert "mean 0.38000, ideal 0.39000, error 1.00 % FS (within the 2 % FS limit)" in text
    assert "gain error -0.50 %" in text
    assert text.endswith("every block from its schematic")


def test_extracted_frontend_is_named():
    assert source(EXTRACTED).startswith("first integrator and DAC extracted")


def test_error_over_the_limit_says_outside():
    post = ["mean = 0.36", "mean_ideal = 0.39", "mean_error_pct = 3"]
    assert "outside the 2 % FS limit" in summary(SCHEMATIC, post, "ss_cold")


def test_missing_figure_fails():
    with pytest.raises(MeasurementError):
        summary(SCHEMATIC, POST[1:], "tt")


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        summary(SCHEMATIC, ["mean = abc"] + POST[1:], "tt")


def test_missing_closing_line_fails():
    with pytest.raises(MeasurementError):
        summary(SCHEMATIC[:1], POST, "tt")
