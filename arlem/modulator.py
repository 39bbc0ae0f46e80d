"""Figures of the modulator deck: bitstream mean, its ideal, supply power.

Reads the records that benches/modulator.sp echoes:
    modulator_bit n=N v=VOLTS bit=VOLTS x1=VOLTS edge=SECONDS   one per period of the window
    modulator_window vin= vref= vdd= r1= cu= c1= x1_start= x1_end= idd= iref= unknown=
v is DOUT mid-period, bit is BIT then, x1 is read one slot-clock half-period after the strobe, and
edge is BIT's last edge after the strobe (negative for none).
gain_error_pct is 100 (mean_corrected / mean_ideal - 1), negative when the loop balances
as if the dac delivered more than 8 Cu Vref a period.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from arlem import bitstream, decisions
from arlem.report import MeasurementError, figure, log_path, parse_number, print_figures, records, single_record

WINDOW = 256
GAIN_SMALLEST = 0.05
FIELDS = ("vin", "vref", "vdd", "r1", "cu", "c1", "x1_start", "x1_end", "idd", "iref", "unknown")


PERIOD_FIELDS = ("v", "bit", "x1", "edge")


def read_periods(lines):
    periods = {}
    for fields in records(lines, "modulator_bit"):
        index = int(parse_number(fields.get("n", ""), "bit index"))
        if index in periods:
            raise MeasurementError(f"bit {index} was sampled twice")
        periods[index] = [parse_number(fields.get(name, ""), f"{name} of bit {index}") for name in PERIOD_FIELDS]
    if sorted(periods) != list(range(WINDOW)):
        raise MeasurementError(f"expected bits 0 to {WINDOW - 1}, found {len(periods)}")
    return np.array([periods[k] for k in range(WINDOW)])


def read(lines):
    window = single_record(lines, "modulator_window", FIELDS)
    return read_periods(lines)[:, 0], window


def decision_figures(lines, window):
    """The checks of DOUT against the dac's charge in x1 and against BIT."""
    table = read_periods(lines)
    dout = decisions.levels(table[:, 0], window["vdd"], "DOUT")
    bit = decisions.levels(table[:, 1], window["vdd"], "BIT")
    x1 = np.append(table[:, 2], window["x1_end"])
    missed, step, residual = decisions.dac_disagreements(x1, np.full(WINDOW, window["vin"]), dout)
    return [
        figure("dac_disagreements", missed),
        figure("dac_step_mv", 1e3 * step),
        figure("dac_residual_uv", 1e6 * residual),
        figure("bit_disagreements", decisions.bit_disagreements(bit, dout)),
        figure("bit_edge_latest_ns", decisions.latest_edge_ns(table[:, 3])),
    ]


def figures(lines):
    voltages, window = read(lines)
    if window["unknown"] != 0:
        raise MeasurementError("a d_cosim port carried an unknown value, so the run gives no figure")
    out = [figure("unknown_values", window["unknown"])]
    bits = bitstream.levels(voltages, window["vdd"])
    mean = float(bits.mean())
    ideal = bitstream.ideal_mean(window["vin"], window["vref"], window["cu"], window["r1"])
    corrected = bitstream.corrected_mean(mean, window["x1_end"] - window["x1_start"], WINDOW,
                                         window["cu"], window["vref"], window["c1"])
    out += [
        figure("mean", mean),
        figure("mean_ideal", ideal),
        figure("mean_error_pct", bitstream.error_pct(mean, ideal)),
        figure("mean_corrected", corrected),
        figure("mean_corrected_error_pct", bitstream.error_pct(corrected, ideal)),
    ]
    # near zero input the gain error is undefined, so it is left out rather than printed huge
    if abs(ideal) >= GAIN_SMALLEST:
        out.append(figure("gain_error_pct", bitstream.gain_error_pct(corrected, ideal, GAIN_SMALLEST)))
    out += [
        figure("full_scale_v", 8 * window["cu"] * window["vref"] * window["r1"] / bitstream.PERIOD),
        figure("supply_uw", 1e6 * window["vdd"] * abs(window["idd"])),
        figure("reference_ua", 1e6 * abs(window["iref"])),
    ]
    return out + decision_figures(lines, window)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in figures(lines))}


def sweep(paths):
    """Table of several runs at different dc inputs, and the line through their corrected means."""
    rows = []
    for path in paths:
        lines = Path(path).read_text().splitlines()
        voltages, window = read(lines)
        rows.append((window["vin"], values(lines), path))
    if len(rows) < 2:
        raise MeasurementError("a sweep needs at least two runs")
    rows.sort(key=lambda row: row[0])
    out = [f"{'vin_v':>7} {'mean':>9} {'ideal':>9} {'error_pct':>9} {'corr_pct':>9} {'gain_pct':>9}  run"]
    for vin, result, path in rows:
        gain = result.get("gain_error_pct")
        gain_text = f"{gain:9.3f}" if gain is not None else f"{'-':>9}"
        out.append(f"{vin:7.3f} {result['mean']:9.5f} {result['mean_ideal']:9.5f} "
                   f"{result['mean_error_pct']:9.3f} {result['mean_corrected_error_pct']:9.3f} {gain_text}  {path}")
    ideal = np.array([result["mean_ideal"] for _, result, _ in rows])
    corrected = np.array([result["mean_corrected"] for _, result, _ in rows])
    slope, offset = np.polyfit(ideal, corrected, 1)
    out += [
        figure("sweep_gain_error_pct", 100 * (slope - 1)),
        figure("sweep_offset_pct", 100 * offset),
        figure("sweep_worst_error_pct", max(result["mean_error_pct"] for _, result, _ in rows)),
    ]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="deck output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--sweep", nargs="+", metavar="LOG", help="table of runs at several dc inputs")
    args = parser.parse_args(argv)
    if args.sweep:
        try:
            print("\n".join(sweep(args.sweep)))
        except (OSError, MeasurementError) as error:
            print(f"modulator: {error}", file=sys.stderr)
            return 1
        return 0
    return print_figures("modulator", figures, log_path(args.log))


if __name__ == "__main__":
    sys.exit(main())
