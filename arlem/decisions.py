"""Checks that the bit the IP outputs is the one its DAC used.

DOUT is read mid-period. x1 is read one slot-clock half-period after each strobe, where the last
packet of the period before has ended, so the change of x1 from one read to the next is the input's
share of the period less the charge of that period's bit. The charge follows DOUT when the change
fits an input term, a constant and a step of one sign per bit. A period whose bit the DAC took the
other way misses that fit by twice the step, and one that misses it by more than the step is
counted.
"""
import numpy as np

from arlem.report import MeasurementError

# a level this close to mid-supply is no decision
UNDECIDED = 0.1
# spread of the input over the record below which it is taken as dc
DC_SPREAD = 1e-6
PASSES = 3


def levels(volts, vdd, what):
    volts = np.asarray(volts, float)
    if np.any(np.abs(volts - vdd / 2) < UNDECIDED * vdd):
        raise MeasurementError(f"{what} sat near mid-supply at a read")
    return np.where(volts > vdd / 2, 1.0, -1.0)


def dac_disagreements(x1, inputs, dout):
    """Periods whose change of x1 does not follow DOUT, with the fitted step and residual.

    x1 holds one read more than there are periods. dout holds +1 for a high bit, which takes
    charge off x1, and -1 for a low one.
    """
    x1 = np.asarray(x1, float)
    dout = np.asarray(dout, float)
    inputs = np.asarray(inputs, float)
    periods = len(dout)
    if len(x1) != periods + 1 or len(inputs) != periods:
        raise MeasurementError(f"{len(x1)} reads of x1 and {len(inputs)} inputs for {periods} periods")
    if periods < 16 or np.all(dout == dout[0]):
        raise MeasurementError("too few periods or a single bit value to tell the dac's step")

    change = np.diff(x1)
    columns = [-dout, np.ones(periods)]
    if np.ptp(inputs) > DC_SPREAD:
        columns.append(inputs)
    design = np.column_stack(columns)

    # refit without the periods that miss, so a flip does not pull the step
    kept = np.ones(periods, bool)
    for _ in range(PASSES):
        solution, *_ = np.linalg.lstsq(design[kept], change[kept], rcond=None)
        step = solution[0]
        if step <= 0:
            raise MeasurementError("x1 does not fall with a high DOUT, so the dac's step is unknown")
        residual = change - design @ solution
        kept = np.abs(residual) <= step
    missed = int(np.count_nonzero(~kept))
    return missed, float(step), float(np.sqrt(np.mean(residual[kept] ** 2)))


def bit_disagreements(bit, dout):
    """Periods whose BIT mid-period is not DOUT, both as +-1."""
    bit, dout = np.asarray(bit, float), np.asarray(dout, float)
    if bit.shape != dout.shape:
        raise MeasurementError("BIT and DOUT were not read in the same periods")
    return int(np.count_nonzero(bit != dout))


def latest_edge_ns(lags):
    """The latest last edge of BIT after its strobe, in ns; a negative lag is a period without one."""
    lags = np.asarray(lags, float)
    moved = lags[lags >= 0]
    if len(moved) == 0:
        raise MeasurementError("BIT never moved in the record")
    return float(1e9 * moved.max())
