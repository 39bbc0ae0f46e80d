"""Windowed FFT of a bitstream or waveform, and SNDR in a band."""
import numpy as np

from arlem.report import MeasurementError

# 7-term Blackman-Harris: sidelobes below -180 dB, main lobe of 8 bins each side
BH7 = (0.27105140069342, -0.43329793923448, 0.21812299954311, -0.06592544638803,
       0.01081174209837, -0.00077658482522, 0.00001388721735)
LOBE = 8


def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum(c * np.cos(k * phase) for k, c in enumerate(BH7))


def power_spectrum(samples):
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64:
        raise MeasurementError("a spectrum needs at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a value that is not finite")
    weighted = (samples - samples.mean()) * window(len(samples))
    return np.abs(np.fft.rfft(weighted)) ** 2


def sndr_db(samples, rate, band, tone=None):
    """SNDR of the strongest tone in [0, band], or of the tone at frequency tone where the input is
    known, with every other in-band bin as noise and distortion.

    Bins 1 to top span the band. The DC lobe and the tone's lobe hide the noise that falls under
    them, so each of the two groups is given the mean of the nearest free bins on either side.
    A local mean holds for white noise and for the steep noise of a shaped loop alike, where
    scaling the free bins up to the whole band would read low.
    """
    if band <= 0 or band > rate / 2:
        raise MeasurementError(f"band {band} Hz does not fit a rate of {rate} Hz")
    spectrum = power_spectrum(samples)
    top = int(band / rate * len(samples))
    if top <= 4 * LOBE:
        raise MeasurementError("the record is too short for the band")

    if tone is None:
        peak = LOBE + 1 + int(np.argmax(spectrum[LOBE + 1:top + 1]))
    else:
        peak = int(round(tone / rate * len(samples)))
    if peak <= 2 * LOBE:
        raise MeasurementError(f"the tone at bin {peak} is too near DC, so its lobe runs into the DC lobe")
    signal = spectrum[peak - LOBE:peak + LOBE + 1].sum()

    bins = np.arange(1, top + 1)
    counted = bins[(bins > LOBE) & (np.abs(bins - peak) > LOBE)]
    # harmonics stay in the noise but are kept out of the fill, which they would inflate
    free = counted[np.abs(counted - peak * np.rint(counted / peak)) > LOBE]
    if len(free) == 0:
        raise MeasurementError("no free bin is left in the band to estimate the noise under the lobes")

    noise = spectrum[counted].sum()
    for low, high in ((1, LOBE), (peak - LOBE, min(peak + LOBE, top))):
        beside = np.concatenate([free[free < low][-LOBE:], free[free > high][:LOBE]])
        noise += (high - low + 1) * spectrum[beside].mean()
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no tone or no noise in the band")
    return float(10 * np.log10(signal / noise)), peak * rate / len(samples)
