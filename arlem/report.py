"""Reading bench logs: key=value records and figure lines."""
import os
import re
import sys
from pathlib import Path

RECORD = re.compile(r"^(?P<tag>[a-z_]+)(?P<rest>(\s+[a-z_0-9]+=\S*)+)\s*$")


class MeasurementError(Exception):
    """A record is missing, garbled or incomplete, so no figure can be given."""


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"{where}: '{text}' is not finite")
    return value


def records(lines, tag):
    """Yield dicts of the fields of every line that starts with tag."""
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        match = RECORD.match(line.strip())
        if not match:
            raise MeasurementError(f"line {number}: cannot read '{line.strip()}'")
        fields = {}
        for word in match.group("rest").split():
            key, _, value = word.partition("=")
            if value == "":
                raise MeasurementError(f"line {number}: '{key}' has no value")
            fields[key] = value
        yield fields


def single_record(lines, tag, names):
    """The numbers of the one record with this tag, which must hold every name."""
    found = list(records(lines, tag))
    if len(found) != 1:
        raise MeasurementError(f"expected one {tag} record, found {len(found)}")
    values = {}
    for name in names:
        if name not in found[0]:
            raise MeasurementError(f"{tag} lacks {name}")
        values[name] = parse_number(found[0][name], name)
    return values


def figure(name, value, digits=6):
    return f"{name} = {value:.{digits}g}"


def log_path(given):
    """The deck output to read: the one given, else run.log in signoff's run folder."""
    return given or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")


def print_figures(name, make, path):
    """Print what make(lines) returns, or say why not and return 1."""
    try:
        print("\n".join(make(Path(path).read_text().splitlines())))
    except (OSError, MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
