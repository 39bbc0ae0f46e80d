import numpy as np


def loop_bits(drive):
    """Bitstream of a discrete-time second-order loop with both integrator gains at one half."""
    first = second = 0.0
    bits = []
    for u in np.asarray(drive, float).tolist():
        bit = 1.0 if second >= 0 else -1.0
        first, second = first + 0.5 * (u - bit), second + 0.5 * (first - bit)
        bits.append(bit)
    return np.array(bits)


def sine_bits(amplitude, cycles, length, phase=0.0, settle=1024):
    n = np.arange(-settle, length)
    return loop_bits(amplitude * np.sin(2 * np.pi * cycles * n / length + phase))[settle:]


def fitted_sndr_db(bits, cycles, window, low_bin, high_bin):
    """SNDR of a least-squares sine at the known frequency against all of its residue in band.

    The output tone is fitted rather than the input subtracted, because the loop's signal transfer
    differs from a pure delay by a term that is second-order shaped but not negligible at this SNDR.
    Every sample is weighted by the window, so the shaped noise far out of band cannot pull the fit.
    """
    length = len(bits)
    n = np.arange(length)
    weight = window(length)
    basis = np.stack([np.cos(2 * np.pi * cycles * n / length), np.sin(2 * np.pi * cycles * n / length),
                      np.ones(length)], axis=1)
    coefficients, *_ = np.linalg.lstsq(weight[:, None] * basis, weight * bits, rcond=None)
    residue = np.abs(np.fft.rfft((bits - basis @ coefficients) * weight)) ** 2
    noise = 2 * residue[low_bin:high_bin + 1].sum() / (length * np.sum(weight ** 2))
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    return float(10 * np.log10(amplitude ** 2 / 2 / noise)), amplitude
