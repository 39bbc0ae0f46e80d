import numpy as np
import pytest

from arlem.modulator import figures, sweep
from arlem.report import MeasurementError

# x1 change of one period's full dac charge, 8 Cu Vref / C1
STEP = 8 * 0.25e-12 * 0.8 / 6e-12


def log(bits, unknown=0, vin=0.4, idd=-50e-6, drop_field=None, vdd=1.8, x1_end=0.0, flipped=(),
        bit_flipped=(), late=None):
    """A deck log whose x1 follows DOUT, except the dac of the periods in flipped."""
    bits = np.asarray(bits, float)
    used = bits.copy()
    used[list(flipped)] *= -1
    rate = (x1_end + STEP * used.sum()) / len(bits)
    x1 = np.concatenate([[0.0], np.cumsum(rate - STEP * used)])
    lines = []
    for k, b in enumerate(bits):
        seen = -b if k in bit_flipped else b
        edge = 3e-9 if k == 0 or bits[k] != bits[k - 1] else -1.0
        if late is not None and k == late[0]:
            edge = late[1]
        lines.append(f"modulator_bit n={k} v={vdd if b > 0 else 0.0} bit={vdd if seen > 0 else 0.0} "
                     f"x1={x1[k]:.9g} edge={edge}")
    window = dict(vin=vin, vref=0.8, vdd=vdd, r1=250e3, cu=0.25e-12, c1=6e-12,
                  x1_start=0.0, x1_end=x1_end, idd=idd, iref=-1e-6, unknown=unknown)
    if drop_field:
        del window[drop_field]
    lines.append("modulator_window " + " ".join(f"{k}={v}" for k, v in window.items()))
    return lines


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in figures(lines))}


def pattern(ones):
    return [1] * ones + [-1] * (256 - ones)


def test_mean_and_ideal():
    # ideal 0.4 x 390.625n / (8 x 0.25p x 0.8 x 250k) = 0.390625, exactly 178 ones of 256
    result = values(log(pattern(178)))
    assert result["mean_ideal"] == pytest.approx(0.390625, rel=1e-9)
    assert result["mean"] == pytest.approx((178 - 78) / 256)
    assert result["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["supply_uw"] == pytest.approx(90.0)


def test_error_has_no_sign_and_scales_in_percent():
    high = values(log(pattern(180)))["mean_error_pct"]
    low = values(log(pattern(176)))["mean_error_pct"]
    assert high == pytest.approx(100 * 4 / 256, rel=1e-9)
    assert low == pytest.approx(high, rel=1e-9)


def test_negative_input_wants_more_zeros():
    result = values(log(pattern(78), vin=-0.4))
    assert result["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_unknown_value_voids_the_run():
    with pytest.raises(MeasurementError):
        figures(log(pattern(178), unknown=1))


def test_missing_bit_fails():
    lines = log(pattern(178))
    del lines[17]
    with pytest.raises(MeasurementError):
        figures(lines)


def test_missing_field_fails():
    with pytest.raises(MeasurementError):
        figures(log(pattern(178), drop_field="cu"))


def test_metastable_bit_fails():
    lines = log(pattern(178))
    lines[3] = "modulator_bit n=3 v=0.9"
    with pytest.raises(MeasurementError):
        figures(lines)


def test_garbled_number_fails():
    lines = log(pattern(178))
    lines[-1] = lines[-1].replace("vref=0.8", "vref=0.8V")
    with pytest.raises(MeasurementError):
        figures(lines)


def test_gain_error_from_the_corrected_mean():
    # 173 ones give a mean of 90/256; x1 falling by 4 steps takes 4/256 more off, so the
    # corrected mean is 86/256 against an ideal of 100/256: -14 %
    result = values(log(pattern(173), x1_end=-4 * STEP))
    assert result["mean_corrected"] == pytest.approx(86 / 256, rel=1e-5)
    assert result["gain_error_pct"] == pytest.approx(-14.0, rel=1e-5)


def test_gain_error_keeps_its_sign_for_negative_input():
    # mirror image of the case above
    result = values(log(pattern(256 - 173), vin=-0.4, x1_end=4 * STEP))
    assert result["gain_error_pct"] == pytest.approx(-14.0, rel=1e-5)


def test_gain_error_above_the_ideal_is_positive():
    result = values(log(pattern(178), x1_end=2 * STEP))
    assert result["gain_error_pct"] == pytest.approx(2.0, rel=1e-5)


def test_no_gain_error_at_zero_input():
    result = values(log(pattern(128), vin=0.0))
    assert "gain_error_pct" not in result
    assert result["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_sweep_fits_gain_and_offset(tmp_path):
    # corrected means 0.98 of the ideal plus 1/256 at inputs of -0.4, 0 and +0.4 V
    paths = [
        write(tmp_path, "high.log", log(pattern(178), x1_end=(0.98 * 100 - 100 + 1) * STEP)),
        write(tmp_path, "zero.log", log(pattern(128), vin=0.0, x1_end=1 * STEP)),
        write(tmp_path, "low.log", log(pattern(78), vin=-0.4, x1_end=(-0.98 * 100 + 100 + 1) * STEP)),
    ]
    out = sweep(list(reversed(paths)))
    fitted = {name: float(value) for name, value in (line.split(" = ") for line in out if " = " in line)}
    assert fitted["sweep_gain_error_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert fitted["sweep_offset_pct"] == pytest.approx(100 / 256, abs=1e-3)
    rows = [line.split() for line in out[1:4]]
    assert [float(row[0]) for row in rows] == [-0.4, 0.0, 0.4]
    assert rows[1][5] == "-"


def test_sweep_of_one_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sweep([write(tmp_path, "one.log", log(pattern(178)))])


def alternating(ones):
    bits = np.array(pattern(ones))
    np.random.default_rng(7).shuffle(bits)
    return bits


def test_every_period_follows_dout():
    result = values(log(alternating(178)))
    assert result["dac_disagreements"] == 0
    assert result["dac_step_mv"] == pytest.approx(1e3 * STEP, rel=1e-5)
    assert result["bit_disagreements"] == 0
    assert result["bit_edge_latest_ns"] == pytest.approx(3.0)


def test_one_planted_flip_is_counted():
    # the dac of period 100 takes the bit the other way, a miss of twice the step
    result = values(log(alternating(178), flipped=[100]))
    assert result["dac_disagreements"] == 1
    assert result["dac_step_mv"] == pytest.approx(1e3 * STEP, rel=1e-5)


def test_bit_against_dout_and_a_late_edge():
    result = values(log(alternating(178), bit_flipped=[40, 41], late=(41, 50.6e-9)))
    assert result["bit_disagreements"] == 2
    assert result["bit_edge_latest_ns"] == pytest.approx(50.6)


def test_dout_at_mid_supply_fails():
    lines = log(alternating(178))
    lines[5] = lines[5].replace(" v=0.0 ", " v=0.9 ").replace(" v=1.8 ", " v=0.9 ")
    with pytest.raises(MeasurementError):
        figures(lines)


def test_missing_x1_read_fails():
    lines = log(alternating(178))
    lines[9] = lines[9].split(" x1=")[0] + " edge=-1"
    with pytest.raises(MeasurementError):
        figures(lines)
