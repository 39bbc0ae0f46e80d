"""One-line summary of a modulator run made by signoff sim, for make sim-typ and make corners."""
import argparse
import re
import sys
from pathlib import Path

from arlem.report import MeasurementError, parse_number

NEEDED = ("mean", "mean_ideal", "mean_error_pct")
LIMIT_PCT = 2.0


def figures(lines):
    values = {}
    for line in lines:
        match = re.match(r"^([a-z_]+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = parse_number(match.group(2), match.group(1))
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise MeasurementError(f"the modulator run printed no {', '.join(missing)}")
    return values


def source(lines):
    """Where the first integrator came from, read from signoff's closing line."""
    for line in lines:
        if line.startswith("Not a sign-off."):
            plain = re.search(r"Schematic of ([^;]+);", line)
            cells = [cell.strip() for cell in plain.group(1).split(",")] if plain else []
            if "arlem_frontend" in cells or "arlem_ota" in cells:
                return "every block from its schematic"
            return "first integrator and DAC extracted, the other blocks from their schematics"
    raise MeasurementError("signoff's closing line is missing, so the source of the figures is unknown")


def summary(signoff_lines, post_lines, corner):
    values = figures(post_lines)
    verdict = "within" if values["mean_error_pct"] <= LIMIT_PCT else "outside"
    text = (f"modulator at {corner}, +0.4 V dc over 256 periods: mean {values['mean']:.5f}, "
            f"ideal {values['mean_ideal']:.5f}, error {values['mean_error_pct']:.2f} % FS "
            f"({verdict} the {LIMIT_PCT:g} % FS limit)")
    if "gain_error_pct" in values:
        text += f", gain error {values['gain_error_pct']:+.2f} %"
    return text + f"; {source(signoff_lines)}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("signoff_log", help="what signoff sim printed")
    parser.add_argument("post_log", help="the figures of the modulator's post script")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        print(summary(Path(args.signoff_log).read_text().splitlines(),
                      Path(args.post_log).read_text().splitlines(), args.corner))
    except (OSError, MeasurementError) as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
