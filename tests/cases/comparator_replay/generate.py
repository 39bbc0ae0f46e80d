"""Generates y.txt, cases.inc and cases.csv in this folder, the input of benches/comparator_replay.sp.

    python3 tests/cases/comparator_replay/generate.py RECORD

RECORD is the text written by benches/modulator.sp with these lines added after its tran:

    set wr_singlescale
    set wr_vecnames
    wrdata loop_record.txt v(strobe) v(xa.x2p) v(xa.x2n)

The committed files come from that run at ff_hot (run folder build/work/tolerance/mod_ff_hot), made
while the slot-0 unit still dumped for two half-slots. Its packet starts at the same time now, and
its window's end, 195 ns after the strobe, lies outside the 150 ns after the strobe that a case
replays. The bench's clocks and reset are those of the modulator bench, so its strobe n comes where
the record's strobe n came.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from arlem import replay  # noqa: E402

HERE = Path(__file__).resolve().parent
SETTLE = 16
SOURCES = 10
WARMUP_MV = (20.0, -20.0)
LEVELS_MV = (0.2, 0.5, 1.0, 2.0, 3.5, 5.0, 10.0)
RAMP_LEVELS_MV = (0.2, 0.5, 1.0, 1.4, 2.0, 3.4)
RAMP_SLOPES_MV_NS = (0.3, 0.6, 1.0)
# the slot-0 packet starts one slot after the strobe
PACKET = 390.625e-9 / 4
PACKET_SLOPES_MV_NS = (0.3, 1.0)


def read_record(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    column = {name: data[:, k] for k, name in enumerate(names)}
    return column["time"], column["v(strobe)"], column["v(xa.x2p)"] - column["v(xa.x2n)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator replay cases from a modulator record")
    parser.add_argument("record")
    parser.add_argument("--out", default=str(HERE))
    parser.add_argument("--rank", type=int, default=0,
                        help="take the sources from this rank of |y| at the strobe on, 0 for the smallest")
    args = parser.parse_args(argv)

    time, strobe, y = read_record(args.record)
    vdd = strobe.max()
    strobes = replay.strobe_times(time, strobe, vdd)
    at_strobe = np.interp(strobes, time, y)

    # sources: the settled strobes with the smallest |y|
    order = SETTLE + np.argsort(np.abs(at_strobe[SETTLE:]))
    sources = sorted(order[args.rank:args.rank + SOURCES].tolist())

    # cases
    stretches = [replay.ramp(1e-3 * level, 0.0) for level in WARMUP_MV]
    cases = []
    for index in sources:
        offsets, stretch = replay.window(time, y, strobes[index])
        level = np.interp(0.0, offsets, stretch)
        stretches.append((offsets, stretch))
        cases.append(("record", index, 1e3 * level, 0.0, 0.0))
        for target in LEVELS_MV:
            for sign in (1, -1):
                stretches.append((offsets, stretch - level + 1e-3 * sign * target))
                cases.append(("record", index, sign * target, 0.0, 0.0))
    for start, slopes in ((0.0, RAMP_SLOPES_MV_NS), (PACKET, PACKET_SLOPES_MV_NS)):
        for sign in (1, -1):
            for level in RAMP_LEVELS_MV:
                for slope in slopes:
                    stretches.append(replay.ramp(1e-3 * sign * level, -1e6 * sign * slope, start))
                    cases.append(("ramp", -1, sign * level, -sign * slope, 1e9 * start))

    skip = len(WARMUP_MV)
    count = skip + len(cases)
    if count > len(strobes):
        raise SystemExit(f"the record has {len(strobes)} strobes, {count} are needed")
    stop = strobes[0] + count * replay.PERIOD
    grid, timeline = replay.timeline(strobes[:count], stretches, stop)
    times, values = replay.simplify(grid, replay.source(timeline))

    # files
    out = Path(args.out)
    with open(out / "y.txt", "w") as handle:
        handle.write("# y source ahead of 10 kOhm and 2.5 pF in mV against ns, made by generate.py beside this file\n")
        for t, v in zip(times, values):
            handle.write(f"{1e9 * t:.1f} {1e3 * v:.4f}\n")
    (out / "cases.inc").write_text(
        "* comparator replay cases, made by generate.py beside this file\n"
        f".param ncase={len(cases)} skip={skip} tfirst={strobes[0]:.6e}\n")
    with open(out / "cases.csv", "w") as handle:
        handle.write("case,kind,record_strobe,level_mv,slope_mv_per_ns,ramp_start_ns,change_mv\n")
        for number, ((kind, index, level, slope, start), (offsets, stretch)) in enumerate(
                zip(cases, stretches[skip:])):
            change = 1e3 * (np.interp(replay.DECISION, offsets, stretch) - np.interp(0.0, offsets, stretch))
            handle.write(f"{number},{kind},{index},{level:.3f},{slope:g},{start:.2f},{change:.4f}\n")
    print(f"{len(cases)} cases from strobes {sources}, {len(times)} source points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
