import math

import pytest

from arlem import fit
from arlem.inputpath import GRID, analyse, collect, main, report
from arlem.report import MeasurementError

CHARGE = 0.26
FULL_SCALE = 1.229
AMPLITUDE = FULL_SCALE / 2


def cube_for(dbc, amplitude=AMPLITUDE):
    """Cube c of v + c v^3 whose third harmonic at this amplitude is dbc (c > 0)."""
    ratio = 10 ** (dbc / 20)
    return 4 * ratio / (amplitude ** 2 * (1 - 3 * ratio))


def synthetic(ramp_cube=0.0, interaction_cube=0.0, charge_square=0.0, offset=200.0, scatter=0.0, edge=0.0,
              full_scale=FULL_SCALE, drop=None, extra=None):
    """Window records of a frontend whose x1 moves by known terms, read as mk/input_hd3.sp echoes them.

    The window's ramp is read 185 ns after the step. Before the step x1 sits at zero, and the input is
    counted from 12.5 ns, so the change from x1pre is the same ramp over the longer window.
    """
    lines = []
    for bit, nodac in ((0, 0), (1, 0), (0, 1)):
        for vin in GRID:
            if drop in ((vin, bit, nodac), (vin, None, None), (None, bit, nodac)):
                continue
            rate = CHARGE / (full_scale * fit.PERIOD) * (vin + ramp_cube * vin ** 3) + offset
            x1start = rate * (195e-9 - 12.5e-9)
            change = rate * (700e-9 - 195e-9)
            if not nodac:
                sign = 1 if bit == 0 else -1
                change += CHARGE / full_scale * interaction_cube * vin ** 3
                change += scatter * (-1) ** GRID.index(vin)
                change += sign * CHARGE * (1 + charge_square * vin ** 2 - edge * (abs(vin) > 0.55))
            lines.append(f"window vin={vin} bit={bit} nodac={nodac} x1pre=0 x1start={x1start:.15g} "
                         f"x1end={x1start + change:.15g} vg_peak_mv={50 + 10 * abs(vin) if not nodac else 2}")
    return lines + (extra or [])


def figures(lines, **options):
    return {name: float(value) for name, value in (line.split(" = ") for line in report(lines, **options))}


def expected_dbc(cube, amplitude=AMPLITUDE):
    third = cube * amplitude ** 3 / 4
    return 20 * math.log10(abs(third) / abs(amplitude + 3 * third))


def test_cubic_in_the_dump_interaction_reads_back():
    values = figures(synthetic(interaction_cube=cube_for(-80.0)))
    assert values["hd3_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert values["hd3_interaction_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert values["hd3_ramp_dbc"] < -200
    assert values["hd3_charge_dbc"] < -200
    assert values["full_scale_v"] == pytest.approx(FULL_SCALE, rel=1e-6)
    assert values["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-6)


def test_cubic_in_the_ramp_reads_back_at_both_read_points():
    cube = -cube_for(-80.0)
    values = figures(synthetic(ramp_cube=cube))
    assert values["hd3_dbc"] == pytest.approx(expected_dbc(cube), abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert values["hd3_ramp_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert values["hd3_before_step_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert values["cube_per_v2"] == pytest.approx(cube, rel=1e-5)
    assert values["hd3_interaction_dbc"] < -200


def test_square_of_the_charge_is_the_charge_part():
    square = 1e-3
    values = figures(synthetic(charge_square=square))
    # m = -v / (full scale (1 + s v^2)), whose cube is -s to first order
    assert values["hd3_charge_dbc"] == pytest.approx(expected_dbc(-square), abs=0.1)
    assert values["hd3_dbc"] == pytest.approx(values["hd3_charge_dbc"], abs=0.1)
    assert values["hd3_ramp_dbc"] < -200


def test_linear_path_reads_far_below():
    values = figures(synthetic())
    assert values["hd3_dbc"] < -200
    assert values["hd3_before_step_dbc"] < -200
    assert values["hd2_dbc"] < -200
    assert values["fit_residual_ppm"] < 1e-3


def test_floor_follows_the_scatter():
    assert figures(synthetic())["hd3_floor_dbc"] < -200
    small = figures(synthetic(scatter=1e-7))
    large = figures(synthetic(scatter=1e-6))
    assert large["hd3_floor_dbc"] - small["hd3_floor_dbc"] == pytest.approx(20, abs=0.01)
    assert large["hd3_floor_dbc"] > large["hd3_dbc"] - 20


def test_inputs_beyond_the_tone_are_not_fitted():
    cube = cube_for(-80.0, 0.4)
    values = figures(synthetic(interaction_cube=cube, edge=1e-3, full_scale=0.8))
    assert values["fitted_span_v"] == pytest.approx(0.5)
    assert values["hd3_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert figures(synthetic(edge=1e-3))["hd3_dbc"] > -80


def test_full_scale_can_be_given():
    cube = cube_for(-80.0)
    values = figures(synthetic(interaction_cube=cube), full_scale=1.258)
    assert values["amplitude_v"] == pytest.approx(0.629, rel=1e-9)
    assert values["hd3_dbc"] == pytest.approx(expected_dbc(cube, 0.629), abs=0.1)


def test_virtual_ground_peaks_are_of_the_dump_windows():
    values = figures(synthetic())
    assert values["vg_peak_zero_mv"] == pytest.approx(50)
    assert values["vg_peak_mv"] == pytest.approx(57)


@pytest.mark.parametrize("drop", [(0.3, 1, 0), (-0.7, 0, 1), (0.0, 0, 0), (0.5, None, None), (None, 1, 0)])
def test_missing_input_or_bit_fails(drop):
    with pytest.raises(MeasurementError):
        report(synthetic(drop=drop))


def test_duplicate_and_unknown_windows_fail():
    with pytest.raises(MeasurementError, match="two windows"):
        collect(synthetic(extra=["window vin=0.1 bit=0 nodac=1 x1pre=0 x1start=0 x1end=0.01 vg_peak_mv=1"]))
    with pytest.raises(MeasurementError, match="not a known case"):
        collect(synthetic(extra=["window vin=0.1 bit=1 nodac=1 x1pre=0 x1start=0 x1end=0.01 vg_peak_mv=1"]))


def test_garbled_or_incomplete_window_fails():
    lines = synthetic()
    with pytest.raises(MeasurementError):
        collect([lines[0].replace("x1end=", "x1end=nan#")] + lines[1:])
    with pytest.raises(MeasurementError, match="lacks"):
        collect([lines[0].split(" vg_peak_mv")[0]] + lines[1:])


def test_charge_of_the_wrong_sign_fails():
    lines = [line.replace("bit=0 ", "bit=9 ").replace("bit=1 ", "bit=0 ").replace("bit=9 ", "bit=1 ")
             if "nodac=0" in line else line for line in synthetic()]
    with pytest.raises(MeasurementError, match="apart"):
        analyse(collect(lines))


def test_tone_beyond_the_inputs_fails():
    with pytest.raises(MeasurementError, match="outside"):
        report(synthetic(), full_scale=1.6)


def test_tone_over_too_few_inputs_fails():
    with pytest.raises(MeasurementError, match="inputs within"):
        report(synthetic(), full_scale=0.3)


def test_command_line_fails_on_an_empty_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("no windows here\n")
    assert main([str(log)]) == 1
    log.write_text("\n".join(synthetic(interaction_cube=cube_for(-80.0))) + "\n")
    assert main([str(log), "--table"]) == 0
    assert "hd3_dbc = -80" in capsys.readouterr().out
