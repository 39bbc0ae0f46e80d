"""Comparator replay: the input cases of benches/comparator_replay.sp and the tolerance table.

The cases are stretches of the loop's y around strobes of a modulator record, and ramps. The
table compares the decisions of replay runs at several tolerances with those of the tightest one.

    python3 -m arlem.replay RUN_LOG [RUN_LOG ...] [--band MV] [--cases CSV]

reads the replay_strobe records, reltol_loop and ngspice's transient time of each run log, prints
one row per tolerance and names the loosest tolerance that decides as the tightest. With the
cases' change of y over the first DECISION after the strobe, a strobe counts as outside the band
only where y stays outside it, on one side, over that time.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from arlem.report import MeasurementError, parse_number, records

PERIOD = 390.625e-9
RC = 10e3 * 2.5e-12
# y near the strobe carries the loop comparator's own kickback, which the bench's comparator adds
# again, so this stretch after each strobe is bridged by a straight line
KICKBACK = (0.7e-9, 4e-9)
SMOOTHING = 4e-9
STEP = 0.1e-9
TOLERANCE = 1e-5
LATEST_EDGE_NS = 30.0
BAND_MV = 0.5
# y is also judged this long after the strobe, where the latch has taken its input at every corner
DECISION = 2e-9
TRAN_TIME = re.compile(r"^Transient analysis time\s*=\s*(\S+)")


def strobe_times(time, strobe, vdd):
    """Times of the strobe's rising 50 % crossings."""
    time = np.asarray(time, float)
    strobe = np.asarray(strobe, float)
    half = vdd / 2
    index = np.flatnonzero((strobe[:-1] < half) & (strobe[1:] >= half))
    share = (half - strobe[index]) / (strobe[index + 1] - strobe[index])
    return time[index] + share * (time[index + 1] - time[index])


def window(time, y, strobe, before=50e-9, after=150e-9):
    """y around one strobe on the STEP grid, relative to the strobe, with the kickback bridged."""
    offsets = np.arange(-before, after + STEP / 2, STEP)
    values = np.interp(strobe + offsets, time, y)
    start, end = KICKBACK
    ends = np.interp(strobe + np.array([start, end]), time, y)
    bridged = (offsets > start) & (offsets < end)
    values[bridged] = np.interp(offsets[bridged], [start, end], ends)
    return offsets, smooth(values)


def smooth(values):
    """Centred moving average over SMOOTHING, which leaves a straight stretch as it was."""
    width = int(round(SMOOTHING / STEP))
    if width < 2:
        return values
    width += 1 - width % 2
    padded = np.pad(values, width // 2, mode="reflect", reflect_type="odd")
    return np.convolve(padded, np.ones(width) / width, mode="valid")


def ramp(level, slope, start=0.0, before=50e-9, after=150e-9, length=60e-9):
    """y held at level until start after the strobe, then ramped at slope (V/s) for length and held."""
    offsets = np.arange(-before, after + STEP / 2, STEP)
    return offsets, level + slope * np.clip(offsets - start, 0.0, length)


def timeline(strobes, stretches, stop):
    """y on the STEP grid from 0 to stop, each stretch placed at its strobe, straight between."""
    grid = np.arange(0.0, stop + STEP / 2, STEP)
    times = [np.array([0.0])]
    values = [np.array([stretches[0][1][0]])]
    for strobe, (offsets, stretch) in zip(strobes, stretches):
        times.append(strobe + offsets)
        values.append(stretch)
    times.append(np.array([stop]))
    values.append(np.array([stretches[-1][1][-1]]))
    times = np.concatenate(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError("stretches overlap")
    return grid, np.interp(grid, times, np.concatenate(values))


def source(y, rc=RC):
    """The source ahead of the RC whose capacitor voltage is y."""
    return y + rc * np.gradient(y, STEP)


def simplify(time, value, tolerance=TOLERANCE):
    """Fewer points whose straight segments stay within tolerance of every given point."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    kept_time = [time[0]]
    kept_value = [value[0]]
    low, high = -np.inf, np.inf
    for k in range(1, len(time)):
        span = time[k] - kept_time[-1]
        new_low = max(low, (value[k] - tolerance - kept_value[-1]) / span)
        new_high = min(high, (value[k] + tolerance - kept_value[-1]) / span)
        if new_low <= new_high:
            low, high = new_low, new_high
            continue
        # close the segment at the point before, on the middle of the slopes that fit so far
        end = time[k - 1]
        kept_value.append(kept_value[-1] + 0.5 * (low + high) * (end - kept_time[-1]))
        kept_time.append(end)
        span = time[k] - end
        low = (value[k] - tolerance - kept_value[-1]) / span
        high = (value[k] + tolerance - kept_value[-1]) / span
    kept_time.append(time[-1])
    kept_value.append(value[-1])
    return np.array(kept_time), np.array(kept_value)


def read_run(lines):
    """Per-strobe table (y_mv, dout, q, edge_ns), reltol and transient CPU seconds of one run log."""
    rows = {}
    for fields in records(lines, "replay_strobe"):
        index = int(parse_number(fields.get("n", ""), "strobe index"))
        rows[index] = [parse_number(fields.get(name, ""), f"{name} of strobe {index}")
                       for name in ("y_mv", "dout", "q", "edge_ns")]
    if not rows or sorted(rows) != list(range(len(rows))):
        raise MeasurementError("the replay strobes are missing or out of order")
    figures = {}
    cpu = None
    for line in lines:
        name, _, value = line.partition(" = ")
        if name in ("reltol_loop", "strobes_read", "unknown"):
            figures[name] = parse_number(value.strip(), name)
        match = TRAN_TIME.match(line.strip())
        if match:
            cpu = parse_number(match.group(1), "transient analysis time")
    for name in ("reltol_loop", "strobes_read", "unknown"):
        if name not in figures:
            raise MeasurementError(f"the run printed no {name}")
    if figures["strobes_read"] != len(rows):
        raise MeasurementError(f"{len(rows)} strobes printed, {figures['strobes_read']:g} read")
    if figures["unknown"] != 0:
        raise MeasurementError("a d_cosim port carried an unknown value")
    return np.array([rows[k] for k in range(len(rows))]), figures["reltol_loop"], cpu


def read_changes(path):
    """change_mv of every case of a cases.csv, in case order."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split(",")
    if "change_mv" not in names:
        raise MeasurementError(f"{path} has no change_mv column")
    column = names.index("change_mv")
    return np.array([parse_number(line.split(",")[column], f"{path} line {k + 2}")
                     for k, line in enumerate(lines[1:])])


def compare(runs, band_mv=BAND_MV, change=None):
    """One row per run against the run at the smallest reltol, loosest first.

    runs maps reltol to (table, cpu). A run passes when no strobe with |y| above band_mv decides
    otherwise than the reference, none decides against the sign of y where the reference does not,
    Q mid-period agrees with DOUT at every strobe, and no Q edge comes later than LATEST_EDGE_NS.
    """
    reference = runs[min(runs)][0]
    if change is None:
        change = np.zeros(len(reference))
    if len(change) != len(reference):
        raise MeasurementError(f"{len(change)} cases for {len(reference)} strobes")
    rows = []
    for reltol in sorted(runs, reverse=True):
        table, cpu = runs[reltol]
        if table.shape != reference.shape:
            raise MeasurementError(f"reltol {reltol:g} has {len(table)} strobes, the reference {len(reference)}")
        y, dout, q, edge = table.T
        # the strobe lands up to about 1 ns apart from run to run, so y is compared where both
        # runs read it outside the band with one sign
        outside = np.ones(len(y), bool)
        for level in (y, reference[:, 0], y + change, reference[:, 0] + change):
            outside &= (np.abs(level) > band_mv) & ((level > 0) == (y > 0))
        against = outside & (dout != (y > 0))
        reference_against = outside & (reference[:, 1] != (reference[:, 0] > 0))
        row = dict(
            reltol=reltol,
            strobes=len(table),
            outside_band=int(outside.sum()),
            differs=int((outside & (dout != reference[:, 1])).sum()),
            differs_in_band=int((~outside & (dout != reference[:, 1])).sum()),
            against_sign=int(against.sum()),
            new_against_sign=int((against & ~reference_against).sum()),
            split=int((q != dout).sum()),
            latest_edge_ns=float(edge.max()),
            late_edges=int((edge > LATEST_EDGE_NS).sum()),
            cpu_s=cpu,
        )
        row["passes"] = (row["differs"] == 0 and row["new_against_sign"] == 0 and row["split"] == 0
                         and row["late_edges"] == 0)
        rows.append(row)
    return rows


def chosen(rows):
    """The loosest reltol that passes, with every tighter one passing too."""
    best = None
    for row in sorted(rows, key=lambda row: row["reltol"]):
        if not row["passes"]:
            break
        best = row["reltol"]
    return best


def table_lines(rows, band_mv):
    head = (f"| reltol | strobes | outside +-{band_mv:g} mV | differ from the tightest | differ inside the band "
            f"| against the sign of y | split Q and DOUT | latest Q edge (ns) | Q edges after {LATEST_EDGE_NS:g} ns "
            f"| CPU-s |")
    lines = [head, "|" + "---|" * 10]
    for row in rows:
        cpu = "" if row["cpu_s"] is None else f"{row['cpu_s']:.1f}"
        lines.append(f"| {row['reltol']:g} | {row['strobes']} | {row['outside_band']} | {row['differs']} "
                     f"| {row['differs_in_band']} | {row['against_sign']} | {row['split']} "
                     f"| {row['latest_edge_ns']:.1f} | {row['late_edges']} | {cpu} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--band", type=float, default=BAND_MV, help="band around zero in mV")
    parser.add_argument("--cases", help="cases.csv whose change_mv widens the band")
    args = parser.parse_args(argv)
    runs = {}
    try:
        for path in args.logs:
            table, reltol, cpu = read_run(Path(path).read_text().splitlines())
            if reltol in runs:
                raise MeasurementError(f"two runs at reltol {reltol:g}")
            runs[reltol] = (table, cpu)
        if len(runs) < 2:
            raise MeasurementError("at least two tolerances are needed")
        change = read_changes(args.cases) if args.cases else None
        rows = compare(runs, args.band, change)
    except (OSError, MeasurementError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(rows, args.band)))
    best = chosen(rows)
    print(f"reference_reltol = {min(runs):g}")
    print(f"chosen_reltol = {best:g}" if best is not None else "chosen_reltol = none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
