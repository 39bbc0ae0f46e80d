import numpy as np
import pytest

from arlem.report import MeasurementError
from arlem.spectrum import sndr_db, window
from cases.second_order import fitted_sndr_db, sine_bits

RATE = 2.56e6
BAND = 10e3
LENGTH = 1 << 16
TOP = int(BAND / RATE * LENGTH)


def tone_with_noise(amplitude, noise_rms, length=1 << 14, cycles=37, seed=1):
    rng = np.random.default_rng(seed)
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length) + noise_rms * rng.standard_normal(length)


def test_white_noise_in_full_band():
    # signal power a^2/2 against sigma^2 over the whole band
    samples = tone_with_noise(1.0, 1e-3)
    value, frequency = sndr_db(samples, 1.0, 0.5)
    assert value == pytest.approx(10 * np.log10(0.5 / 1e-6), abs=0.3)
    assert frequency == pytest.approx(37 / (1 << 14))


def test_band_takes_its_share_of_white_noise():
    samples = tone_with_noise(1.0, 1e-3)
    full, _ = sndr_db(samples, 1.0, 0.5)
    quarter, _ = sndr_db(samples, 1.0, 0.125)
    assert quarter - full == pytest.approx(10 * np.log10(4), abs=0.4)


def test_halving_the_amplitude_costs_six_db():
    loud, _ = sndr_db(tone_with_noise(1.0, 1e-3), 1.0, 0.5)
    soft, _ = sndr_db(tone_with_noise(0.5, 1e-3), 1.0, 0.5)
    assert loud - soft == pytest.approx(6.02, abs=0.3)


def test_harmonic_counts_as_distortion():
    n = np.arange(1 << 14)
    samples = np.sin(2 * np.pi * 37 * n / (1 << 14)) + 1e-2 * np.sin(2 * np.pi * 111 * n / (1 << 14))
    value, _ = sndr_db(samples + 1e-7 * np.random.default_rng(2).standard_normal(len(n)), 1.0, 0.5)
    assert value == pytest.approx(40.0, abs=0.2)


def test_short_or_broken_records_fail():
    with pytest.raises(MeasurementError):
        sndr_db(np.ones(10), 1.0, 0.5)
    samples = tone_with_noise(1.0, 1e-3)
    samples[100] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(samples, 1.0, 0.5)
    with pytest.raises(MeasurementError):
        sndr_db(tone_with_noise(1.0, 1e-3), 1.0, 0.0)


@pytest.mark.parametrize("cycles", [53, 53.37, 19.4, 240.7])
def test_white_noise_known_answer_at_the_modulator_rate(cycles):
    # a -6 dBFS sine holds 0.125 and the band takes 2 BAND / RATE of the white noise's variance.
    # One record spreads by about 0.6 dB, so 48 seeds hold the mean to about 0.09 dB. Leaving
    # out the bins under the DC and tone lobes would read 10 log10(256 / 231) = 0.45 dB high.
    noise_rms = 3e-4
    expected = 10 * np.log10(0.125 / (noise_rms ** 2 * 2 * BAND / RATE))
    readings = [sndr_db(tone_with_noise(0.5, noise_rms, LENGTH, cycles, seed), RATE, BAND)[0]
                for seed in range(48)]
    assert np.mean(readings) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("cycles, phase", [(53, 0.0), (53.37, 1.1), (19.4, 2.3)])
def test_second_order_loop_against_a_fitted_sine(cycles, phase):
    # the reference removes the fitted tone and sums every bin of the band with the same window,
    # so it excludes and estimates nothing. Outside the two lobes both see the same bins, and for
    # these tones the 25 filled bins hold under 0.1 % of the shaped in-band noise. Scaling the
    # free bins up to the whole band would read 0.45 dB low here.
    bits = sine_bits(0.5, cycles, LENGTH, phase)
    reference, amplitude = fitted_sndr_db(bits, cycles, window, 1, TOP)
    assert amplitude == pytest.approx(0.5, abs=1e-3)
    assert reference > 80
    assert sndr_db(bits, RATE, BAND)[0] == pytest.approx(reference, abs=0.05)


def test_harmonic_beside_the_tone_lobe_stays_out_of_the_fill():
    n = np.arange(LENGTH)
    samples = 0.5 * np.sin(2 * np.pi * 18 * n / LENGTH) + 0.5e-3 * np.sin(2 * np.pi * 36 * n / LENGTH)
    samples += 1e-8 * np.random.default_rng(4).standard_normal(LENGTH)
    value, _ = sndr_db(samples, RATE, BAND)
    assert value == pytest.approx(60.0, abs=0.1)


def test_tone_inside_the_dc_lobe_fails():
    with pytest.raises(MeasurementError):
        sndr_db(tone_with_noise(0.5, 3e-4, LENGTH, 12), RATE, BAND)


def test_a_known_tone_is_taken_where_it_is_even_below_the_noise():
    samples = tone_with_noise(1.0, 1e-3, length=1 << 16, cycles=72)
    found, _ = sndr_db(samples, 1.0, 0.125)
    given, _ = sndr_db(samples, 1.0, 0.125, tone=72 / (1 << 16))
    assert given == found
    # a loop that has lost its input still gives a figure, far below the noise
    buried, _ = sndr_db(tone_with_noise(1e-4, 1e-2, length=1 << 16, cycles=72), 1.0, 0.125, tone=72 / (1 << 16))
    assert buried < -20
    with pytest.raises(MeasurementError):
        sndr_db(samples, 1.0, 0.125, tone=3 / (1 << 16))
