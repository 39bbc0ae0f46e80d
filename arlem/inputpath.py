"""Third harmonic of the input path from the dac windows of mk/input_hd3.sp.

Each input of the grid has three windows, echoed as
    window vin=V bit=B nodac=N x1pre=P x1start=S x1end=E vg_peak_mv=M
four-slot dumps of bit 0 and of bit 1, and no dump. With A the half sum and B the half difference of
the two bits' change of x1, the loop's bitstream mean (+1 for a low bit) at that input is

    m = -(ramp + interaction) / B

where ramp is the change with no dump, scaled from the window to one period, and interaction is A
less that change. The harmonics are those of m(vin) for a sine of half the full scale, which is the
input at which the slope of m at zero reaches one.
"""
import argparse
import math
import sys

import numpy as np

from arlem import fit
from arlem.report import MeasurementError, figure, log_path, parse_number, print_figures, records

GRID = [round(-0.7 + 0.1 * k, 1) for k in range(15)]
KEYS = ("vin", "bit", "nodac", "x1pre", "x1start", "x1end", "vg_peak_mv")
CASES = ((0, 0), (1, 0), (0, 1))
# x1 is read at 195 ns, 185 ns after the input's step, as the model's fit reads it, or at 5 ns, before
# the step, and then the input is counted from the middle of its 10 to 15 ns ramp. Both end at 700 ns.
READS = {"step": ("x1start", 505e-9), "before_step": ("x1pre", 687.5e-9)}
DEGREE = 5
MARGIN = 0.15
LEVEL = 0.5
POINTS = 64
FLOOR = 1e-15


def collect(lines):
    points = {}
    for fields in records(lines, "window"):
        missing = [key for key in KEYS if key not in fields]
        if missing:
            raise MeasurementError(f"window record lacks {', '.join(missing)}")
        values = {key: parse_number(fields[key], f"window {key}") for key in KEYS}
        key = (round(values["vin"], 3), int(values["bit"]), int(values["nodac"]))
        if key[1:] not in CASES or values["bit"] != key[1] or values["nodac"] != key[2]:
            raise MeasurementError(f"bit={fields['bit']} nodac={fields['nodac']} is not a known case")
        if key in points:
            raise MeasurementError(f"two windows at vin={key[0]} bit={key[1]} nodac={key[2]}")
        points[key] = values
    absent = [(vin, *case) for vin in GRID for case in CASES if (vin, *case) not in points]
    if absent:
        shown = ", ".join(f"vin={vin} bit={bit} nodac={nodac}" for vin, bit, nodac in absent[:4])
        raise MeasurementError(f"{len(absent)} windows missing: {shown}")
    return points


def parts(points, read="step"):
    """Ramp, interaction and charge B at each input of the grid, in volts of x1 per period."""
    start, window = READS[read]
    ramp, interaction, charge = [], [], []
    for vin in GRID:
        low, high, idle = (points[(vin, *case)]["x1end"] - points[(vin, *case)][start] for case in CASES)
        ramp.append(idle * fit.PERIOD / window)
        interaction.append((low + high) / 2 - idle)
        charge.append((low - high) / 2)
    charge = np.array(charge)
    if np.any(charge <= 0):
        raise MeasurementError("the dumps do not move x1 apart for the two bits at every input")
    return np.array(GRID), np.array(ramp), np.array(interaction), charge


def bit_mean(ramp, interaction, charge):
    return -(ramp + interaction) / charge


def line(vin, values):
    return np.polyval(np.polyfit(vin, values, 1), vin)


def harmonics(vin, mean, amplitude):
    """Second and third harmonic in dBc of the fitted m(vin) driven by a sine of this amplitude."""
    if not 0 < amplitude <= np.max(np.abs(vin)):
        raise MeasurementError(f"a tone of {amplitude:.4g} V lies outside the inputs run")
    coefficients = np.polyfit(vin, mean, DEGREE)
    tone = np.fft.rfft(np.polyval(coefficients, amplitude * np.sin(2 * np.pi * np.arange(POINTS) / POINTS)))
    first = abs(tone[1])
    return {order: 20 * math.log10(max(abs(tone[order]) / first, FLOOR)) for order in (2, 3)}


def third_floor(vin, mean, amplitude):
    """Standard error in dBc of the third harmonic, from the scatter of m about its fitted polynomial."""
    powers = np.vander(vin, DEGREE + 1, increasing=True)
    coefficients, _, _, _ = np.linalg.lstsq(powers, mean, rcond=None)
    scatter = np.sum((mean - powers @ coefficients) ** 2) / (len(vin) - DEGREE - 1)
    covariance = scatter * np.linalg.inv(powers.T @ powers)
    drive = amplitude * np.sin(2 * np.pi * np.arange(POINTS) / POINTS)
    tones = np.array([np.fft.rfft(drive ** k) for k in range(DEGREE + 1)])
    spread = sum(part @ covariance @ part for part in (tones[:, 3].real, tones[:, 3].imag))
    return 20 * math.log10(max(math.sqrt(spread) / abs(tones[:, 1] @ coefficients), FLOOR))


def analyse(points, read="step", full_scale=None):
    vin, ramp, interaction, charge = parts(points, read)
    mean = bit_mean(ramp, interaction, charge)
    if full_scale is None:
        full_scale = 1 / abs(np.polyfit(vin, mean, DEGREE)[-2])
    amplitude = LEVEL * full_scale
    table = list(zip(vin, mean, ramp, interaction, charge))

    # Only the inputs that the tone reaches, and those up to MARGIN beyond, are fitted. At ff_hot the
    # charge falls off past 0.5 V, and the quintic that follows it would move the tone's harmonics.
    reach = np.abs(vin) <= amplitude + MARGIN
    if reach.sum() < DEGREE + 3:
        raise MeasurementError(f"{reach.sum()} inputs within {MARGIN} V of a tone of {amplitude:.4g} V")
    vin, ramp, interaction, charge, mean = (values[reach] for values in (vin, ramp, interaction, charge, mean))
    coefficients = np.polyfit(vin, mean, DEGREE)[::-1]
    whole = harmonics(vin, mean, amplitude)

    # each part with the others made linear: ramp and interaction on their lines, B at its mean
    ramp_line, interaction_line, charge_mean = line(vin, ramp), line(vin, interaction), np.mean(charge)
    shares = {
        "ramp": bit_mean(ramp, interaction_line, charge_mean),
        "interaction": bit_mean(ramp_line, interaction, charge_mean),
        "charge": bit_mean(ramp_line, interaction_line, charge),
    }
    residual = mean - np.polyval(coefficients[::-1], vin)
    return {
        "hd2": whole[2], "hd3": whole[3],
        **{name: harmonics(vin, share, amplitude)[3] for name, share in shares.items()},
        "full_scale": full_scale, "amplitude": amplitude, "span": float(np.max(np.abs(vin))),
        "floor": third_floor(vin, mean, amplitude),
        "cube": coefficients[3] / coefficients[1],
        "charge_zero": float(charge[np.argmin(np.abs(vin))]),
        "residual_ppm": 1e6 * float(np.sqrt(np.mean(residual ** 2))),
        "table": table,
    }


def report(lines, full_scale=None, table=False):
    points = collect(lines)
    step = analyse(points, "step", full_scale)
    before = analyse(points, "before_step", step["full_scale"])
    out = []
    if table:
        out.append("x1 read 185 ns after the input's step, volts of x1 per period")
        out.append(f"{'vin_v':>6} {'mean':>12} {'ramp':>12} {'interaction':>12} {'charge':>12}")
        out += [f"{vin:6.2f} " + " ".join(f"{value:12.8f}" for value in row) for vin, *row in step["table"]]
    for suffix, reading in (("", step), ("_before_step", before)):
        out += [
            figure(f"hd3{suffix}_dbc", reading["hd3"]),
            figure(f"hd3_floor{suffix}_dbc", reading["floor"]),
            figure(f"hd2{suffix}_dbc", reading["hd2"]),
            figure(f"hd3_ramp{suffix}_dbc", reading["ramp"]),
            figure(f"hd3_interaction{suffix}_dbc", reading["interaction"]),
            figure(f"hd3_charge{suffix}_dbc", reading["charge"]),
            figure(f"cube{suffix}_per_v2", reading["cube"]),
            figure(f"fit_residual{suffix}_ppm", reading["residual_ppm"]),
        ]
    dumps = [point for point in points.values() if not point["nodac"]]
    out += [
        figure("full_scale_v", step["full_scale"]),
        figure("amplitude_v", step["amplitude"]),
        figure("fitted_span_v", step["span"]),
        figure("charge_v", step["charge_zero"]),
        figure("vg_peak_zero_mv", max(point["vg_peak_mv"] for point in dumps if point["vin"] == 0)),
        figure("vg_peak_mv", max(point["vg_peak_mv"] for point in dumps)),
    ]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="deck output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--full-scale", type=float, help="full scale in volts, in place of the runs' own")
    parser.add_argument("--table", action="store_true", help="print m(vin) and its parts at each input too")
    args = parser.parse_args(argv)
    return print_figures("inputpath", lambda lines: report(lines, args.full_scale, args.table), log_path(args.log))


if __name__ == "__main__":
    sys.exit(main())
