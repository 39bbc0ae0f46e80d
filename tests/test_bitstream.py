import numpy as np
import pytest

from arlem import bitstream
from arlem.report import MeasurementError


def test_ideal_mean_of_the_design_point():
    # 0.4 V into 250 kOhm for 390.625 ns against 8 x 0.249 pF x 0.8 V
    expected = 0.4 * 390.625e-9 / (8 * 0.249e-12 * 0.8 * 250e3)
    assert bitstream.ideal_mean(0.4, 0.8, 0.249e-12, 250e3) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.3922, abs=1e-4)


def test_ideal_mean_follows_the_sign_of_the_input():
    assert bitstream.ideal_mean(-0.4, 0.8, 0.249e-12, 250e3) < 0


def test_ideal_mean_rejects_nonsense():
    with pytest.raises(MeasurementError):
        bitstream.ideal_mean(0.4, 0.0, 0.249e-12, 250e3)


def test_levels_and_their_polarity():
    assert list(bitstream.levels([1.8, 0.0, 1.75, 0.05], 1.8)) == [1, -1, 1, -1]


def test_levels_refuse_a_metastable_sample():
    with pytest.raises(MeasurementError):
        bitstream.levels([1.8, 0.9, 0.0], 1.8)


def test_levels_refuse_an_empty_record():
    with pytest.raises(MeasurementError):
        bitstream.levels([], 1.8)


def test_corrected_mean_puts_back_the_integrator_change():
    # input 0.5 for 8 periods with step 1: x1 gains (0.5 - mean) per period
    step = 8 * 0.25e-12 * 0.8 / 2e-12
    bits = np.array([1, -1, 1, 1, -1, 1, 1, 1], float)
    x1_change = step * (8 * 0.5 - bits.sum())
    corrected = bitstream.corrected_mean(bits.mean(), x1_change, 8, 0.25e-12, 0.8, 2e-12)
    assert corrected == pytest.approx(0.5, rel=1e-12)


def test_error_is_in_percent_of_full_scale():
    assert bitstream.error_pct(0.41, 0.40) == pytest.approx(1.0)
    assert bitstream.error_pct(0.40, 0.41) == pytest.approx(1.0)


def test_gain_error_is_signed():
    assert bitstream.gain_error_pct(0.392, 0.400) == pytest.approx(-2.0)
    assert bitstream.gain_error_pct(0.404, 0.400) == pytest.approx(1.0)
    assert bitstream.gain_error_pct(-0.392, -0.400) == pytest.approx(-2.0)


def test_gain_error_refuses_a_near_zero_input():
    with pytest.raises(MeasurementError):
        bitstream.gain_error_pct(0.001, 0.002)
