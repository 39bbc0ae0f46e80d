"""Bitstream mean against the ideal of charge balance."""
import numpy as np

from arlem.report import MeasurementError

PERIOD = 390.625e-9


def levels(voltages, supply):
    """Bits as +1 and -1 from sampled logic voltages; a sample between the rails is an error."""
    voltages = np.asarray(voltages, float)
    if voltages.size == 0:
        raise MeasurementError("no bits were sampled")
    high = voltages > 0.8 * supply
    low = voltages < 0.2 * supply
    if not np.all(high | low):
        bad = int(np.argmax(~(high | low)))
        raise MeasurementError(f"bit {bad} sits at {voltages[bad]:.3f} V, between the rails")
    return np.where(high, 1.0, -1.0)


def ideal_mean(vin, vref, cu, r1, period=PERIOD):
    """Mean of +-1 bits that balances Vin Ts / R1 against 8 Cu Vref per period."""
    if min(vref, cu, r1, period) <= 0:
        raise MeasurementError("vref, cu, r1 and the period must be positive")
    return vin * period / (8 * cu * vref * r1)


def corrected_mean(mean, x1_change, count, cu, vref, c1):
    """Mean with the first integrator's change over the window put back.

    A bit of +1 takes 8 Cu Vref / C1 off x1 (differential), so the input that the
    window saw is mean + dx1 / (count * step).
    """
    step = 8 * cu * vref / c1
    return mean + x1_change / (count * step)


def error_pct(mean, ideal):
    return 100 * abs(mean - ideal)


def gain_error_pct(corrected, ideal, smallest=0.05):
    """Signed gain error of the loop, negative when the dac delivers more charge than 8 Cu Vref.

    Near zero input the ratio says nothing, so an ideal mean below smallest is refused.
    """
    if abs(ideal) < smallest:
        raise MeasurementError(f"ideal mean {ideal:.4g} is too close to zero for a gain error")
    return 100 * (corrected / ideal - 1)
