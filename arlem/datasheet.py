"""The datasheet of ARLEM from a sign-off run and the committed records of its curves."""
import argparse
import csv
import fnmatch
import math
import os
import re
import struct
import sys
import tomllib
import zlib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from arlem.injection import peak_deviation
from arlem.report import MeasurementError, parse_number

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
HEADER_KEYS = ("make target", "run folder", "date", "source")
EXTRACTED = ("extracted arlem_frontend (capacitance only), with arlem_bias, arlem_gmc and arlem_comparator "
             "from their schematics")
COMMAND_SOURCES = {"sequencer": "RTL in Icarus", "flow": "routed sequencer"}
PERIOD_NS = 390.625

# the state at which the injection bench (benches/injection.sp) reads the charge of a period
INJECTION_STATE = "one period of dumps with a fixed bit from x1 = 0"

RECORD_COLUMNS = {
    "model_spectrum": {"freq_hz": float, "dbfs": float},
    "model_sndr_vs_level": {"level_dbfs": float, "sndr_db": float},
    "injection": {"vin_v": float, "four_bit0": float, "four_bit1": float, "one_bit0": float, "one_bit1": float},
    "injection_vs_bias": {"corner": str, "lset_um": float, "ib_ota_ua": float, "four_slots_pct": float,
                          "one_slot_pct": float, "late_four_pct": float, "late_one_pct": float},
    "ota_loop": {"freq_hz": float, "gain_db": float, "phase_deg": float},
}

PINS = {
    "INP": ("input", "signal, positive side, common mode at VCM"),
    "INN": ("input", "signal, negative side"),
    "VREFP": ("input", "DAC reference, 1.1 V"),
    "VREFN": ("input", "DAC reference, 0.3 V"),
    "VCM": ("input", "common mode of both integrators and of the input, 0.7 V"),
    "CLK_FS": ("input", "2.56 MHz frame clock, marks slot 0"),
    "CLK_SLOT": ("input", "10.24 MHz slot clock, both edges used"),
    "CLK_FS_R": ("output", "CLK_FS after two receiver inverters, to the sequencer"),
    "CLK_SLOT_R": ("output", "CLK_SLOT after two receiver inverters, to the sequencer"),
    "STROBE": ("input", "comparator strobe from the sequencer"),
    "CHARGE": ("input", "unit k charges across the references while high"),
    "DUMPP": ("input", "unit k dumps crossed into the virtual grounds while high, for BIT = 1"),
    "DUMPN": ("input", "unit k dumps straight into the virtual grounds while high, for BIT = 0"),
    "BIT": ("output", "comparator decision, held by its SR latch, to the sequencer's BIT"),
    "VDD": ("supply", "1.62 V to 1.98 V"),
    "VSS": ("supply", "ground"),
}


@dataclass(frozen=True)
class Figure:
    image: str
    title: str
    kind: str
    pattern: str
    columns: str


FIGURES = [
    Figure("model_spectrum_tt.png", "Output spectrum of the model at -6 dBFS, tt", "model",
           "model_spectrum_tt.csv", "model_spectrum"),
    Figure("model_sndr_vs_level.png", "SNDR of the model against input level", "model",
           "model_sndr_vs_level_*.csv", "model_sndr_vs_level"),
    Figure("injection_tt.png", "Charge per period against input, four slots and one, tt", "extracted",
           "injection_tt.csv", "injection"),
    Figure("injection_vs_bias.png", "Injection nonlinearity against the OTA bias current, tt and ss_cold",
           "extracted", "injection_vs_bias.csv", "injection_vs_bias"),
    Figure("ota_loop_tt.png", "Loop gain and phase of the OTA in its integrator, tt", "extracted",
           "ota_loop_tt.csv", "ota_loop"),
]


class DatasheetError(Exception):
    """An input of the datasheet is missing or cannot be read."""


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {path}: {getattr(error, 'strerror', None) or error}") from None


def read_toml(path, what="configuration"):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{what} {path}: {error}") from None


# sign-off values

def read_values(path):
    """Rows of a sign-off values.csv, every field checked."""
    lines = read_text(path, "values").splitlines()
    if not lines:
        raise DatasheetError(f"values {path} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != VALUE_COLUMNS:
        raise DatasheetError(f"values {path}: header {header}, expected {VALUE_COLUMNS}")
    rows = []
    for line_number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUE_COLUMNS) or any(not field.strip() for field in fields[:3] + fields[4:]):
            raise DatasheetError(f"values {path} line {line_number}: cannot read {','.join(fields)!r}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        try:
            value = parse_number(value, f"{row} at {where}")
        except MeasurementError as error:
            raise DatasheetError(f"values {path} line {line_number}: {error}") from None
        if netlist not in NETLISTS:
            raise DatasheetError(f"values {path} line {line_number}: unknown netlist {netlist!r}")
        rows.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not rows:
        raise DatasheetError(f"values {path} holds no row")
    return rows


@dataclass
class Configuration:
    name: str
    corners: list
    specs: dict
    benches: dict
    drawn: list


def read_configuration(root, path):
    """Corners, rows and benches of a sign-off configuration and the locked file that it includes."""
    own = read_toml(Path(root) / path)
    parts = [(own, False)]
    if "include" in own:
        parts.insert(0, (read_toml(Path(root) / own["include"], "limits"), True))
    corners, specs = [], {}
    for part, locked in parts:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            if spec["name"] in specs:
                raise DatasheetError(f"{path}: row {spec['name']} is given twice")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has no limit")
            specs[spec["name"]] = dict(spec, locked=locked)
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    drawn = [cell["name"] for cell in own.get("cell", []) if cell.get("layout")]
    return Configuration(own.get("name", Path(path).stem), corners, specs, benches, drawn)


def read_pending(path):
    pending = []
    for line_number, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"pending {path} line {line_number}: {line.strip()!r} has no reason")
        pending.append((parts[0], parts[1].strip()))
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def model_pending(pending):
    return any(key == "model" for key, _ in pending)


def corner_of(where, names):
    base = where.split()[0]
    if base not in names:
        raise DatasheetError(f"value at {where!r} names no known corner ({', '.join(names)})")
    return base


def margin(spec, values):
    """Worst distance to the limit as a share of it, and whether every value holds."""
    shares = []
    holds = True
    if "max" in spec:
        worst = max(values)
        holds &= worst <= spec["max"]
        if spec["max"] != 0:
            shares.append((spec["max"] - worst) / abs(spec["max"]))
    if "min" in spec:
        worst = min(values)
        holds &= worst >= spec["min"]
        if spec["min"] != 0:
            shares.append((worst - spec["min"]) / abs(spec["min"]))
    return (min(shares) if shares else None), holds


def number(value):
    size = abs(value)
    if size == 0:
        return "0"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def figure_source(root, config, spec, netlist):
    """Whether a row's figure comes from the model, the extracted core, the schematic or the logic."""
    bench = spec["figure"].split(".")[0]
    if bench.startswith("model"):
        return "model"
    if netlist == "layout":
        return "extracted core"
    entry = config.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"{config.name}: row {spec['name']} reads bench {bench}, which is not configured")
    if "command" in entry:
        if bench not in COMMAND_SOURCES:
            raise DatasheetError(f"{config.name}: command bench {bench} has no source for the datasheet")
        return COMMAND_SOURCES[bench]
    deck = read_text(Path(root) / entry["deck"], "deck")
    if "arlem_frontend" in config.drawn and re.search(r"arlem_frontend|cells/arlem\.spice", deck):
        return "extracted core"
    return "schematic"


def spec_table(root, config, values, pending):
    """Markdown lines of one configuration's specification table."""
    names = [corner["name"] for corner in config.corners]
    by_row = {}
    for value in values:
        by_row.setdefault(value["row"], []).append(value)
    unknown = sorted(set(by_row) - set(config.specs))
    if unknown:
        raise DatasheetError(f"{config.name}: values of rows that the configuration lacks: {', '.join(unknown)}")

    lines = ["| parameter | row | limit | " + " | ".join(names) + " | margin | status | source |",
             "|---" * (len(names) + 6) + "|"]
    for name, spec in config.specs.items():
        measured = by_row.get(name, [])
        reason = pending_reason(pending, config.name, name)
        title = name if spec["locked"] else f"{name} (project row)"
        about = spec.get("about", name).replace("|", "/")
        if not measured:
            if reason is None:
                raise DatasheetError(f"{config.name}: row {name} has no value and is not in signoff/pending")
            lines.append(f"| {about} | {title} | {limit_text(spec)} | " + " | ".join("" for _ in names)
                         + " | | not measured, pending | |")
            continue
        for value in measured:
            if value["unit"] != spec.get("unit", value["unit"]):
                raise DatasheetError(f"{config.name}: row {name} is in {value['unit']!r}, its limit in "
                                     f"{spec['unit']!r}")
        cells = []
        for corner in names:
            found = [v["value"] for v in measured if corner_of(v["where"], names) == corner]
            samples = sum("sample" in v["where"] for v in measured if corner_of(v["where"], names) == corner)
            if not found:
                cells.append("")
            elif len(found) <= 2:
                cells.append(", ".join(number(v) for v in found))
            else:
                counted = f"{samples} samples" if samples == len(found) else f"{len(found)} values"
                cells.append(f"{number(min(found))} to {number(max(found))} ({counted})")
        share, holds = margin(spec, [v["value"] for v in measured])
        status = "met" if holds else "not met"
        if spec.get("stretch"):
            status = f"stretch, {status}"
        elif reason is not None:
            status += ", pending"
        sources = sorted({figure_source(root, config, spec, v["netlist"]) for v in measured})
        share_text = f"{100 * share:.0f} %" if share is not None else ""
        lines.append(f"| {about} | {title} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {share_text} | {status} | {', '.join(sources)} |")
    return lines


def state_note(config):
    """The sentence under a specification table that says at what state its injection row is read."""
    if "injection_nonlinearity" not in config.specs:
        return []
    return ["", f"The injection_nonlinearity row is read from {INJECTION_STATE}, input at its dc value."]


def unmet_rows(config, values, pending):
    """Rows that miss their limit and are not in the pending list."""
    unmet = []
    for name, spec in config.specs.items():
        measured = [v["value"] for v in values if v["row"] == name]
        if measured and not spec.get("stretch") and not margin(spec, measured)[1] \
                and pending_reason(pending, config.name, name) is None:
            unmet.append(f"{config.name}:spec:{name}")
    return unmet


# records

def read_record(path, columns):
    """Header fields and columns of a committed record, every line checked.

    columns maps the names that must be present to float or str. Further columns are read as numbers.
    Header lines without a colon are free text.
    """
    lines = read_text(path, "record").splitlines()
    fields = {}
    position = 0
    while position < len(lines) and lines[position].startswith("#"):
        key, colon, value = lines[position][1:].partition(":")
        if colon:
            if not value.strip():
                raise DatasheetError(f"record {path} line {position + 1}: {key.strip()!r} has no value")
            fields[key.strip()] = value.strip()
        position += 1
    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing:
        raise DatasheetError(f"record {path} lacks the header field {', '.join(missing)}")
    try:
        date.fromisoformat(fields["date"])
    except ValueError:
        raise DatasheetError(f"record {path}: date {fields['date']!r} is not YYYY-MM-DD") from None

    body = lines[position:]
    names = [name.strip() for name in body[0].split(",")] if body else []
    lacking = [name for name in columns if name not in names]
    if lacking or len(set(names)) != len(names):
        raise DatasheetError(f"record {path}: columns {','.join(names) or 'none'}, expected "
                             f"{','.join(columns)}")
    kinds = [columns.get(name, float) for name in names]
    data = {name: [] for name in names}
    for line_number, line in enumerate(body[1:], position + 2):
        values = [value.strip() for value in line.split(",")]
        if len(values) != len(names) or any(not value for value in values):
            raise DatasheetError(f"record {path} line {line_number}: cannot read {line!r}")
        for name, kind, value in zip(names, kinds, values):
            if kind is float:
                try:
                    value = parse_number(value, name)
                except MeasurementError as error:
                    raise DatasheetError(f"record {path} line {line_number}: {error}") from None
            data[name].append(value)
    if len(data[names[0]]) < 2:
        raise DatasheetError(f"record {path} holds fewer than two points")
    return fields, data


def figure_records(records_dir, figure):
    """Path, header and columns of each record of a figure, [] when none exists."""
    found = []
    for path in sorted(Path(records_dir).glob(figure.pattern)):
        fields, data = read_record(path, RECORD_COLUMNS[figure.columns])
        if figure.kind not in fields["source"].lower():
            raise DatasheetError(f"record {path}: source {fields['source']!r} does not say {figure.kind}")
        found.append((path, fields, data))
    return found


def stamp(records):
    """What a plot is made from, kept in its PNG so that a stale plot is caught."""
    return "; ".join(f"{path.name} {fields['date']} {fields['run folder']}" for path, fields, _ in records)


def png_text(path):
    """Text chunks of a PNG file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DatasheetError(f"plot {path}: {error.strerror or error}") from None
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"plot {path} is not a PNG file")
    text = {}
    offset = 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            text[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, value = body.partition(b"\0")
            text[key.decode("latin-1")] = zlib.decompress(value[1:]).decode("latin-1")
        elif kind == b"iTXt":
            key, _, value = body.partition(b"\0")
            compressed, value = value[0], value[2:]
            value = value.split(b"\0", 2)[2]
            text[key.decode("latin-1")] = (zlib.decompress(value) if compressed else value).decode("utf-8")
        elif kind == b"IEND":
            break
        offset += 12 + length
    return text


def caption(figure, records):
    kind = {"model": "Model", "schematic": "Schematic", "extracted": "Extracted layout"}[figure.kind]
    runs = "; ".join(dict.fromkeys(f"`make {fields['make target']}` on {fields['date']}, run folder "
                                   f"{fields['run folder']}" for _, fields, _ in records))
    source = "; ".join(dict.fromkeys(fields["source"] for _, fields, _ in records))
    return f"{kind}. {runs}. Source: {source}."


def crossing(points, limit):
    """Going down in current, the lowest current that holds the limit and the first that misses it."""
    holding = None
    for current, value in sorted(points, reverse=True):
        if value > limit:
            return holding, (current, value)
        holding = (current, value)
    return holding, None


def crossing_text(points, limit):
    holding, missing = crossing(points, limit)
    if missing is None:
        return f"holds down to {number(holding[0])} uA"
    if holding is None:
        return f"misses at every current, {number(missing[0])} uA and up"
    (high, high_value), (low, low_value) = holding, missing
    share = math.log(limit / high_value) / math.log(low_value / high_value)
    estimate = math.exp(math.log(high) + share * math.log(low / high))
    return f"about {number(estimate)} uA (between {number(low)} and {number(high)})"


def design_lset(root):
    """Length of the reference resistor XR in the cell, the sweep's design point."""
    text = read_text(Path(root) / "cells/arlem_bias.spice", "cell")
    match = re.search(r"^XR\s.*\bl=(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise DatasheetError("cells/arlem_bias.spice gives no length for XR")
    return parse_number(match.group(1), "length of XR in arlem_bias")


def settled_down_to(points, limit):
    """Lowest current down to which every point, taken from the top, loses at most the limit."""
    lowest = None
    for current, late in sorted(points, reverse=True):
        if late > limit:
            break
        lowest = current
    return f"{number(lowest)} uA" if lowest is not None else "not at any current"


def bias_table(data, limit, lset):
    lines = ["| corner | OTA bias at the design lset (uA) | four slots miss the limit below | "
             "one slot misses the limit below | four slots settle down to | one slot settles down to |",
             "|---|---|---|---|---|---|"]
    for corner in dict.fromkeys(data["corner"]):
        chosen = [index for index, name in enumerate(data["corner"]) if name == corner]
        current = [data["ib_ota_ua"][index] for index in chosen]
        design = [data["ib_ota_ua"][index] for index in chosen if data["lset_um"][index] == lset]
        if not design:
            raise DatasheetError(f"injection_vs_bias has no {corner} point at the design lset {lset:g}")

        def column(name):
            return [data[name][index] for index in chosen]

        four = crossing_text(list(zip(current, column("four_slots_pct"))), limit)
        one = crossing_text(list(zip(current, column("one_slot_pct"))), limit)
        settled = [settled_down_to(list(zip(current, column(name))), limit)
                   for name in ("late_four_pct", "late_one_pct")]
        lines.append(f"| {corner} | {number(design[0])} | {four} | {one} | {settled[0]} | {settled[1]} |")
    return lines


def loop_crossing(data):
    """Unity-gain frequency and phase margin, first falling crossing of 0 dB as the bench measures."""
    freq, gain, phase = data["freq_hz"], data["gain_db"], data["phase_deg"]
    for index in range(1, len(freq)):
        if gain[index - 1] > 0 >= gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            unity = math.exp(math.log(freq[index - 1]) + share * math.log(freq[index] / freq[index - 1]))
            at = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return unity, 180 + at - 360 * math.ceil(at / 360)
    raise DatasheetError("ota_loop record: the loop gain never falls through 0 dB")


def curves_section(root, records_dir, plots_dir, out_dir, pending, limit):
    lines = []
    for figure in FIGURES:
        records = figure_records(records_dir, figure)
        lines += [f"### {figure.title}", ""]
        if not records:
            if figure.kind == "model" and model_pending(pending):
                lines += ["The model curves are not recorded yet. They come from `make model-curve`, and the "
                          "model stands in signoff/pending.", ""]
                continue
            raise DatasheetError(f"no record {figure.pattern} in {records_dir}")
        image = Path(plots_dir) / figure.image
        made_from = png_text(image).get("Source")
        if made_from != stamp(records):
            raise DatasheetError(f"plot {image} was not made from the records in {records_dir}, run make plots")
        link = Path(os.path.relpath(image, out_dir)).as_posix()
        lines += [f"![{figure.title}]({link})", "", caption(figure, records), ""]

        data = records[0][2]
        if figure.columns == "injection_vs_bias":
            lines += ["The OTA bias current comes from a schematic copy of arlem_bias, made by mk/datasheet.mk, "
                      "whose reference resistor takes each length lset, run with its loads (mk/bias_current.sp). "
                      "The injection runs of this figure use the same copy. The table gives the current below which "
                      f"the nonlinearity exceeds the {number(limit)} % limit, interpolated between the sweep's "
                      "points. The injection bench reads the charge of a period up to 600 ns, and a second run "
                      "(mk/injection_settle.sp) goes on to 1000 ns to find the DAC charge that arrives later. "
                      f"Where that exceeds {number(limit)} % of the DAC charge, the OTA has not settled within "
                      "the period, the point is drawn hollow, and it shows the OTA failing rather than a "
                      "charge per period.", ""]
            lines += bias_table(data, limit, design_lset(root)) + [""]
        elif figure.columns == "injection":
            worst = [100 * max(peak_deviation(data["vin_v"], data[f"{mode}_bit{bit}"]) for bit in (0, 1))
                     for mode in ("four", "one")]
            lines += [f"Each point is {INJECTION_STATE}. The charge also depends on x1, most "
                      "at ff_hot (design failure note on packet charge against the OTA's low output).", "",
                      "Charge is given as a share of the full DAC charge of its mode, and includes the input's "
                      f"own charge over the window. The peak deviation from a straight line is {worst[0]:.3f} % "
                      f"with four slots and {worst[1]:.3f} % with one.", ""]
        elif figure.columns == "ota_loop":
            unity, phase_margin = loop_crossing(data)
            lines += [f"The loop crosses unity gain at {unity / 1e6:.1f} MHz with {phase_margin:.1f} deg of "
                      "phase margin.", ""]
        elif figure.columns == "model_sndr_vs_level":
            at = []
            for path, _, levels in records:
                corner = path.stem.removeprefix("model_sndr_vs_level_")
                found = [s for level, s in zip(levels["level_dbfs"], levels["sndr_db"]) if abs(level + 6) < 0.01]
                if found:
                    at.append(f"{found[0]:.1f} dB at {corner}")
            if at:
                lines += [f"At -6 dBFS the model gives {', '.join(at)}.", ""]
    return lines


# fixed text and tables

def pin_table(spice):
    text = read_text(spice, "cell")
    ports = []
    collecting = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt arlem "):
            ports += line.split()[2:]
            collecting = True
        elif collecting and line.startswith("+"):
            ports += line[1:].split()
        elif collecting:
            break
    if not ports:
        raise DatasheetError(f"cell {spice} has no .subckt arlem")
    lines = ["| pin | direction | function |", "|---|---|---|"]
    seen = set()
    for port in ports:
        base = port.rstrip("0123456789")
        if base in seen:
            continue
        seen.add(base)
        count = sum(1 for other in ports if other.rstrip("0123456789") == base)
        shown = f"{base}[{count - 1}:0]" if base != port else base
        if base not in PINS:
            raise DatasheetError(f"pin {port} of {spice} has no description")
        direction, use = PINS[base]
        lines.append(f"| {shown} | {direction} | {use} |")
    return lines


def corner_table(corners):
    lines = ["| corner | process | VDD (V) | temperature (C) | resistors | capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


def unit_state(own_slot, half):
    if own_slot == 0:
        return "dump" if half in (2, 3, 4) else "idle" if half in (1, 5) else "charge"
    offset = (half - 2 * own_slot) % 8
    return "dump" if offset in (1, 2) else "idle" if offset in (0, 3) else "charge"


SEQUENCER_PINS = [
    ("CLK_SLOT", "input", "", "10.24 MHz slot clock, from CLK_SLOT_R"),
    ("CLK_FS", "input", "", "2.56 MHz frame clock, from CLK_FS_R, aligns the slot count"),
    ("BIT", "input", "", "comparator decision, valid at most 30 ns after STROBE rises"),
    ("RST_N", "input", "", "asynchronous reset, active low, released through two flops"),
    ("SINGLE", "input", "", "strap: every unit dumps in slot 0's packet when high, loaded during reset"),
    ("STROBE", "output", "0", "comparator strobe, high in h0 to h3"),
    ("DOUT", "output", "0", "modulator output: the bit taken in h1, the one every dump of the period uses"),
    ("CHARGE[3:0]", "output", "0", "unit k charges across the references while high"),
    ("DUMPP[3:0]", "output", "0", "unit k dumps crossed into the virtual grounds while high, for DOUT = 1"),
    ("DUMPN[3:0]", "output", "0", "unit k dumps straight into the virtual grounds while high, for DOUT = 0"),
]


def sequencer_section():
    half = PERIOD_NS / 8
    lines = [
        "## Slot sequencer timing", "",
        "The slot sequencer (rtl/arlem_sequencer.sv) divides each 2.56 MHz period into four slots of the "
        "10.24 MHz slot clock, and each slot into two half-slots, h0 to h7. Rising edges of CLK_SLOT start the "
        "even half-slots and falling edges the odd ones. Every output comes from a register, or from two that "
        "never change on the same edge. Slot 0 is found by "
        "sampling CLK_FS on the falling edges of CLK_SLOT, so CLK_FS only aligns the count and never clocks "
        "the comparator. BIT is taken by one flop, on the falling edge that starts h1. That flop drives DOUT "
        "and the polarity of every dump of the period, so the output is always the bit that the DAC used, "
        "whatever BIT does near that edge. Unit 0 cannot dump on the edge that takes the bit, so it dumps "
        "from the rising edge that starts h2 to the falling edge that starts h5, where the packet of unit 2 "
        "starts, and charges from h6 to the end of h0. The other units dump from the falling edges that start "
        "h3, h5 and h7. Unit 0's windows each begin on a rising-edge flop and end on a falling-edge one. The "
        "flow checks that BIT reaches one flop (row sequencer_bit_flops).", "",
        "| pin | direction | reset value | function |", "|---|---|---|---|",
        *[f"| {name} | {direction} | {reset} | {use} |" for name, direction, reset, use in SEQUENCER_PINS],
        "",
        "| parameter | value |", "|---|---|",
        f"| period, Ts (CLK_FS) | {PERIOD_NS:.3f} ns |",
        f"| slot (CLK_SLOT period) | {PERIOD_NS / 4:.3f} ns |",
        f"| half-slot at 50 % duty | {half:.3f} ns |",
        "| CLK_SLOT duty | 45 % to 55 % |",
        "| CLK_FS rising edge against the CLK_SLOT edge that starts h0 | -35 ns to +35 ns |",
        "| STROBE rising to BIT valid (comparator budget) | at most 30 ns |",
        f"| charge window of unit 0, of units 1 to 3 | 3 half-slots, 4 half-slots ({4 * half:.1f} ns at 50 % duty) |",
        f"| dump window of unit 0, of units 1 to 3 | 3 half-slots, 2 half-slots ({2 * half:.1f} ns at 50 % duty) |",
        "| gap between charge and dump, both ways | 1 half-slot |",
        "| DAC pulse of the bit decided in h0 | Ts/4 to 9Ts/8 after STROBE rises |", "",
        "The states of the four units over one period follow. Unit 3 dumps in h7 and in h0 of the next "
        "period, across the next strobe, with the bit of its own period. In SINGLE mode every unit follows "
        "unit 0, so the whole charge is dumped at once in h2 to h4. SINGLE is sampled while RST_N is low and "
        "held until the next reset, so the clocks must run during reset.", "",
        "| half-slot | start (ns) | CLK_SLOT | STROBE | unit 0 | unit 1 | unit 2 | unit 3 | every unit, SINGLE |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for h in range(8):
        units = " | ".join(unit_state(k, h) for k in range(4))
        lines.append(f"| h{h} | {h * half:.1f} | {'high' if h % 2 == 0 else 'low'} | "
                     f"{'high' if h < 4 else 'low'} | {units} | {unit_state(0, h)} |")
    return lines + [""]


# the sheet

def build(arlem_values, frontend_values, root=".", records_dir="doc/records", plots_dir="doc/plots",
          out_dir="doc"):
    root = Path(root)
    modulator = read_configuration(root, "signoff/arlem.toml")
    frontend = read_configuration(root, "signoff/arlem_frontend.toml")
    pending = read_pending(root / "signoff/pending")
    modulator_values = read_values(arlem_values)
    frontend_values_rows = read_values(frontend_values)
    limit = modulator.specs["injection_nonlinearity"]["max"]
    layout = root / "doc/layout.png"
    if not layout.is_file():
        raise DatasheetError(f"{layout} is missing, run make layout-png")

    out = [
        f"<!-- generated by make datasheet (arlem/datasheet.py) from {arlem_values}, {frontend_values}, "
        f"signoff/ and {records_dir}; do not edit -->",
        "# ARLEM datasheet",
        "",
        "ARLEM is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130 for a microwatt "
        "sensor readout. It converts a 10 kHz band at a 2.56 MHz sample rate, an oversampling ratio of 128, and "
        "is specified for 72 dB SNDR from a 1.62 V to 1.98 V supply over -40 C to 85 C, untrimmed.",
        "",
        "An active-RC first integrator takes the differential input through 250 kOhm res_high_po resistors "
        "into a fully differential two-stage Miller OTA with 6 pF MIM capacitors. The feedback DAC is a "
        "multi-rate switched-capacitor DAC. Each period's charge is dumped in four equal packets on a 10.24 MHz "
        "slot clock, a slot or half a slot apart, through four floating 0.249 pF unit capacitors, so the OTA never takes "
        "more than a quarter of the charge at once and stays out of slew at microamp bias. A 25 kOhm resistor "
        "in each dump path sets the packet time constant. A source-degenerated gm-C stage forms the second "
        "integrator, and a StrongARM comparator with an SR latch decides once per period. A constant-gm cell "
        "with start-up biases the OTA and the gm-C stage. The slot sequencer, the only logic, is SystemVerilog "
        "and drives the DAC switches and the comparator strobe.",
        "",
        "## Pins",
        "",
    ]
    out += pin_table(root / "cells/arlem.spice")
    out += ["", "CHARGE, DUMPP and DUMPN are four-bit buses, one bit per unit capacitor. The clock receiver "
            "outputs CLK_FS_R and CLK_SLOT_R feed the slot sequencer, whose STROBE, CHARGE, DUMPP and DUMPN "
            "come back to the modulator. The modulator's output is the sequencer's DOUT (Slot sequencer "
            "timing, below), not BIT.", "",
            "## Operating conditions", "",
            "| parameter | value |", "|---|---|",
            "| supply, VDD | 1.62 V to 1.98 V |",
            "| temperature | -40 C to 85 C |",
            "| VREFP, VREFN | 1.1 V, 0.3 V |",
            "| VCM, input common mode | 0.7 V |",
            "| CLK_FS, CLK_SLOT | 2.56 MHz, 10.24 MHz |",
            "| signal band | 10 Hz to 10 kHz |",
            "| linear input range of the first integrator (injection row) | -0.6 V to +0.6 V differential |",
            "",
            "Full scale is set by Vref, the DAC capacitance and the input resistance, so it tracks the absolute "
            "value of the poly resistors and MIM capacitors and differs between corners. Every row is judged at "
            "the corners below, unless the specification names fewer for it.", ""]
    out += corner_table(modulator.corners)

    out += ["", "## Specification", "",
            f"The values below come from the last sign-off run ({arlem_values} and {frontend_values}). The "
            "margin is the worst value's distance to its limit as a share of the limit. A source of extracted "
            f"core means that the bench ran the {EXTRACTED}. A row marked pending stands in signoff/pending "
            "with the reason given under Not yet met.", ""]
    out += spec_table(root, modulator, modulator_values, pending)
    out += state_note(modulator)
    out += ["", "The drawn first integrator with its DAC has its own configuration (signoff/arlem_frontend.toml, "
            "kind analog), which also runs DRC and LVS.", ""]
    out += spec_table(root, frontend, frontend_values_rows, pending)
    out += state_note(frontend)

    out += ["", "## Typical curves", ""]
    out += curves_section(root, root / records_dir, root / plots_dir, root / out_dir, pending, limit)
    out += sequencer_section()

    link = Path(os.path.relpath(layout, root / out_dir)).as_posix()
    out += ["## Layout", "", f"![arlem_frontend]({link})", "",
            "Drawn layout of arlem_frontend, the first integrator with its DAC in common-centroid form, from "
            "`make layout` (layout/frontend.py) and rendered by `make layout-png`. The bias cell, the gm-C "
            "stage, the comparator and the clock receivers are simulated from their schematics.", ""]

    unmet = unmet_rows(modulator, modulator_values, pending) + unmet_rows(frontend, frontend_values_rows, pending)
    out += ["## Not yet met", "",
            "The items below stand in signoff/pending, each with its reason. A row of a configuration is "
            "written as configuration:spec:row.", "",
            "| item | reason |", "|---|---|"]
    out += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending]
    out += [f"| {key} | misses its limit and is not in signoff/pending |" for key in unmet]
    return "\n".join(out) + "\n"


def write(path, text):
    """Write whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--arlem", required=True, help="values.csv of the modulator's sign-off run")
    parser.add_argument("--frontend", required=True, help="values.csv of the drawn core's sign-off run")
    parser.add_argument("--root", default=".")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    out_dir = os.path.relpath(Path(args.out).resolve().parent, Path(args.root).resolve())
    try:
        text = build(args.arlem, args.frontend, root=args.root, records_dir=args.records, plots_dir=args.plots,
                     out_dir=out_dir)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print(f"datasheet: {args.out} was not written", file=sys.stderr)
        return 1
    write(args.out, text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
