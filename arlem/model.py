"""Real-number model of the loop: block runs, fit, model runs and their figures.

The benches model and model_agreement run this in $SIGNOFF_DIR, with the corner's models in
$SIGNOFF_HEADER and its cells in $SIGNOFF_NETLIST. Each run makes its own block runs and its own
model image, so nothing is shared between benches or corners.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from arlem import bitstream, fit, modulator, sine, spectrum
from arlem.report import MeasurementError, figure, single_record

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "arlem_model.sv"
BLOCKS = {
    "frontend": ROOT / "model" / "fit_frontend.sp",
    "gmc": ROOT / "model" / "fit_gmc.sp",
    "comparator": ROOT / "model" / "fit_comparator.sp",
    "gmc_loop": ROOT / "benches" / "gmc_loop.sp",
    "noise": ROOT / "benches" / "noise.sp",
}
# the fit reads only the gm-C's dc gain, so its bench stops there, before the dc sweeps
LAST_LINE = {"gmc_loop": 'echo "dc_gain_db = $&dc_gain_db"'}
MODULATOR = ROOT / "benches" / "modulator.sp"
PERIODS = 65536
SETTLE = 1024
# the tone of make sine-typ: 9 cycles in 8192 periods
CYCLES = 9 / 8192
SEEDS = 8
LEVEL_DBFS = -6.0
AGREEMENT_SETTLE = 16
# benches/sine.sp drives half of full scale
SINE_LEVEL_DBFS = 20 * math.log10(0.5)
PHASES = 16
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class RunError(MeasurementError):
    """A simulation failed or printed an error."""


def compose(template, header, netlist, out, last=None):
    """The deck with the corner's header and netlist in place of its own cell includes.

    With last, the control block ends after that line.
    """
    cells = {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
             if (match := SUBCKT.match(line))}
    lines = Path(template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            if target.parent.name == "cells" and target.stem.lower() in cells:
                continue
            text = (ROOT / target).read_text()
            if "$ROOT" in text:
                # d_cosim's image path, which ngspice would not expand
                copy = Path(out).parent / target.name
                copy.write_text(text.replace("$ROOT", str(ROOT)))
                line = f".include {copy}"
            else:
                line = f".include {ROOT / target}"
        body.append(line.replace("$ROOT", str(ROOT)))
        if last is not None and line.strip() == last:
            body += [".endc", ".end"]
            break
    else:
        if last is not None:
            raise RunError(f"{Path(template).name} has no line {last!r}")
    Path(out).write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""]))
    return Path(out)


def ngspice(deck, log, may_fail=()):
    """Run a deck; a failed measure named in may_fail is no error, any other error line is."""
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=deck.parent)
    lines = Path(log).read_text(errors="replace").splitlines()
    allowed = tuple(f"error: measure  {name}  " for name in may_fail)
    errors = [line for line in lines if line.lstrip().lower().startswith("error")
              and not line.lstrip().lower().startswith(allowed)]
    if result.returncode != 0 or errors:
        raise RunError(f"{deck.name}: ngspice exit {result.returncode}, " + (errors[0] if errors else "no error line"))
    return lines


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise RunError(f"{missing} is not set; the model runs as a signoff command bench") from None


def block_runs(folder, header, netlist):
    logs = {}
    for name, template in BLOCKS.items():
        deck = compose(template, header, netlist, folder / f"{name}.sp", LAST_LINE.get(name))
        logs[name] = ngspice(deck, folder / f"{name}.log")
    return logs


def fitted(folder, header, netlist):
    logs = block_runs(folder, header, netlist)
    params = fit.fit(logs["frontend"], logs["gmc"], logs["comparator"], logs["gmc_loop"], logs["noise"])
    (folder / "params.txt").write_text("".join(f"{key} = {value!r}\n" for key, value in params.items()))
    return params


def build(folder):
    image = folder / "obj" / "arlem_model"
    command = ["verilator", "--binary", "--build-jobs", "1", "-O3", "--Mdir", str(folder / "obj"),
               str(SOURCE), "-o", "arlem_model"]
    with open(folder / "verilator.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not image.exists():
        raise RunError(f"verilator could not build the model, see {folder / 'verilator.log'}")
    return image


def steps(params):
    """Steps per period: the ota's settling and the packets both take eight steps or more."""
    count = 128
    while params["beta"] * params["gbw"] * fit.PERIOD / count > 0.125 or fit.PERIOD / count > params["tau"] / 4:
        count *= 2
    return count


MODEL_KEYS = ("kin", "kin2", "kin3", "input_span", "kin_x1x1", "kin2_x1", "err0", "err1", "err2", "err3", "charge",
              "charge_square", "charge_x1", "sym1", "sym2", "sym3", "asym0", "asym1", "asym2", "asym3", "push4", "push5",
              "tau", "span", "gbw", "slew", "beta", "w2", "knee", "rz", "tzero", "leak", "ylimit", "threshold")
CROSS_OFF = {name: 0.0 for name in fit.CROSS_TERMS}


def simulate(image, params, folder, *, periods, settle=SETTLE, seed=1, amplitude=0.0, cycles=CYCLES, phase=0.0,
             dc=0.0, sigma=None, x1=0.0, vc2=0.0, bit=0):
    """Bits of one model run as +1 and -1."""
    out = folder / f"bits_{seed}_{periods}.txt"
    values = {key: params[key] for key in MODEL_KEYS}
    values.update(ts=fit.PERIOD, steps=steps(params), periods=periods, settle=settle, seed=seed,
                  amplitude=amplitude, cycles=cycles, phase=phase, dc=dc, x1=x1, vc2=vc2, bit=bit,
                  sigma=params["sigma"] if sigma is None else sigma)
    command = [str(image), *(f"+{key}={float(value)!r}" for key, value in values.items()), f"+out={out}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"model run failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    text = "".join(out.read_text().split())
    if len(text) != periods or set(text) - {"0", "1"}:
        raise RunError(f"model wrote {len(text)} bits, {periods} expected")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(float) * 2 - 97


def sndr(bits):
    value, _ = spectrum.sndr_db(bits, fit.RATE, fit.BAND, tone=CYCLES * fit.RATE)
    return value


def sndr_at(image, params, folder, level_dbfs, seeds):
    """SNDR of each seed's record, and the count of records stuck at one level, which carry no tone."""
    amplitude = params["full_scale"] * 10 ** (level_dbfs / 20)
    values, stuck = [], 0
    for seed in seeds:
        bits = simulate(image, params, folder, periods=PERIODS, seed=seed, amplitude=amplitude)
        if np.all(bits == bits[0]):
            stuck += 1
        else:
            values.append(sndr(bits))
    if not values:
        raise MeasurementError(f"every record at {level_dbfs} dBFS is stuck at one level")
    return np.array(values), stuck


def input_harmonic_dbc(params, order, bit=False):
    """Harmonic that the input's square or cube alone gives at half of full scale.

    With bit, the cube takes the bit times the input's square beside it. In the loop the bit's mean
    is -u / full scale, so that term acts as a cube of -charge_square / charge against kin.
    """
    amplitude = params["full_scale"] / 2
    if order == 2:
        ratio = abs(params["kin2"] / params["kin"]) * amplitude / 2
    else:
        cube = params["kin3"] / params["kin"] - (params["charge_square"] / params["charge"] if bit else 0.0)
        ratio = abs(cube) * amplitude ** 2 / 4
    return 20 * math.log10(max(ratio, 1e-15))


def fit_figures(params):
    return [
        figure("full_scale_v", params["full_scale"]),
        figure("fit_c1_pf", params["c1_pf"]),
        figure("fit_ota_bandwidth_mhz", params["beta"] * params["gbw"] / (2 * math.pi * 1e6)),
        figure("fit_ota_gm_us", 1e6 * params["gbw"] * params["c1_pf"] * 1e-12 / 2),
        figure("fit_ota_slew_ua", 1e6 * params["slew"] * params["c1_pf"] * 1e-12 / 2),
        figure("fit_ota_slew_share", params["slew_share"]),
        figure("fit_kin2_per_v", params["kin2"] / params["kin"]),
        figure("fit_kin3_per_v2", params["kin3"] / params["kin"]),
        figure("fit_charge_square_per_v2", params["charge_square"] / params["charge"]),
        figure("fit_charge_x1_per_v2", params["charge_x1"] / params["charge"]),
        figure("fit_kin_x1x1_per_v2", params["kin_x1x1"] / params["kin"]),
        figure("fit_kin2_x1_per_v2", params["kin2_x1"] / params["kin"]),
        figure("fit_input_hd2_dbc", input_harmonic_dbc(params, 2)),
        figure("fit_input_hd3_dbc", input_harmonic_dbc(params, 3)),
        figure("fit_input_hd3_with_bit_dbc", input_harmonic_dbc(params, 3, bit=True)),
        figure("fit_dump_residual_uv", params["fit_residual_uv"]),
        *(figure(f"fit_dump_residual_without_{name}_uv", params[f"fit_residual_without_{name}_uv"])
          for name in fit.CROSS_TERMS),
        figure("fit_dump_residual_uncrossed_uv", params["fit_residual_uncrossed_uv"]),
        figure("fit_dump_residual_linear_uv", params["fit_residual_linear_uv"]),
        figure("fit_dump_residual_without_push_uv", params["fit_residual_unpushed_uv"]),
        figure("fit_push4_v", params["push4"]),
        figure("fit_push5_v", params["push5"]),
        figure("fit_gmc_zero_ns", 1e9 * params["rz"] / params["w2"]),
        figure("fit_gmc_swing_v", params["ylimit"]),
        figure("fit_comparator_threshold_mv", 1e3 * params["threshold"]),
        figure("fit_comparator_wrong_strobes", params["comparator_errors"]),
        figure("fit_input_noise_uvrms", params["input_uvrms"]),
    ]


def run_sndr():
    folder, header, netlist = environment()
    params = fitted(folder, header, netlist)
    image = build(folder)
    values, stuck = sndr_at(image, params, folder, LEVEL_DBFS, range(1, SEEDS + 1))
    out = fit_figures(params) + [
        figure("sndr_db", power_mean_db(values)),
        figure("sndr_spread_db", float(np.std(values, ddof=1)) if len(values) > 1 else 0.0),
        figure("sndr_lowest_db", float(values.min())),
        figure("sndr_seeds", len(values)),
        figure("sndr_stuck_seeds", stuck),
    ]
    quiet = simulate(image, params, folder, periods=PERIODS, seed=1, sigma=0.0,
                     amplitude=params["full_scale"] * 10 ** (LEVEL_DBFS / 20))
    if not np.all(quiet == quiet[0]):
        out.append(figure("sndr_no_noise_db", sndr(quiet)))
    return out


LEVELS = (-80, -70, -60, -50, -40, -30, -20, -15, -10, -6.0, -3, -1, 0)
CURVE_SEEDS = 4


def power_mean_db(values):
    """SNDR from the mean of the records' noise powers, so that one lucky record does not carry it."""
    return -10 * math.log10(np.mean(10 ** (-np.asarray(values) / 10)))


def spectrum_dbfs(bits):
    """Windowed spectrum in dB against a full-scale sine, as the datasheet plots it."""
    power = spectrum.power_spectrum(bits)
    reference = (spectrum.window(len(bits)).sum() / 2) ** 2
    frequency = np.arange(len(power)) * fit.RATE / len(bits)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / reference)


def run_curve():
    folder, header, netlist = environment()
    params = fitted(folder, header, netlist)
    image = build(folder)
    rows = []
    for level in LEVELS:
        try:
            values, stuck = sndr_at(image, params, folder, level, range(1, CURVE_SEEDS + 1))
        except MeasurementError:
            # past overload every record sticks, and the curve ends there
            if level < LEVEL_DBFS:
                raise
            break
        rows.append((level, power_mean_db(values), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0,
                     stuck))
    with open(folder / "sndr_vs_level.csv", "w") as out:
        out.write("level_dbfs,sndr_db,spread_db,stuck_seeds\n")
        out.writelines(f"{level},{value:.3f},{spread:.3f},{stuck}\n" for level, value, spread, stuck in rows)
    bits = simulate(image, params, folder, periods=PERIODS, seed=1,
                    amplitude=params["full_scale"] * 10 ** (LEVEL_DBFS / 20))
    frequency, dbfs = spectrum_dbfs(bits)
    # every bin to 100 kHz, then every 16th
    keep = np.r_[1:int(100e3 * len(bits) / fit.RATE), int(100e3 * len(bits) / fit.RATE):len(dbfs):16]
    with open(folder / "spectrum.csv", "w") as out:
        out.write("freq_hz,dbfs\n")
        out.writelines(f"{frequency[k]:.2f},{dbfs[k]:.2f}\n" for k in keep)
    peak = max(rows, key=lambda row: row[1])
    return fit_figures(params) + [
        figure("sndr_db", dict((row[0], row[1]) for row in rows)[LEVEL_DBFS]),
        figure("highest_level_dbfs", rows[-1][0]),
        figure("peak_sndr_db", peak[1]),
        figure("peak_level_dbfs", peak[0]),
    ]


def run_sine(periods, cycles, settle, level_dbfs):
    """The transistor sine bench's conditions: one record without noise, read as arlem.sine reads it.

    The same record without the cross terms, and without every input term but kin, shows what they bring.
    One record's SNDR and third harmonic move by several dB with the tone's phase, because the loop's
    own pattern falls differently into the few bins of the band, so each is also run at PHASES phases.
    """
    folder, header, netlist = environment()
    params = fitted(folder, header, netlist)
    image = build(folder)
    # benches/sine.sp starts its sine with the settling periods, the model with the record
    start = 2 * math.pi * cycles * settle / periods
    amplitude = params["full_scale"] * 10 ** (level_dbfs / 20)
    readings = {}
    for name, model in (("fitted", params), ("uncrossed", dict(params, **CROSS_OFF)),
                        ("linear", dict(params, kin2=0.0, kin3=0.0, **CROSS_OFF))):
        records = []
        for phase in start + 2 * math.pi * np.arange(PHASES) / PHASES:
            bits = simulate(image, model, folder, periods=periods, settle=settle, sigma=0.0, cycles=cycles / periods,
                            phase=phase, amplitude=amplitude)
            if np.all(bits == bits[0]):
                raise MeasurementError(f"the record at {level_dbfs:.2f} dBFS is stuck at one level")
            records.append((sine.band_sndr(bits, cycles), sine.harmonics(bits, cycles)))
        readings[name] = records
    measured, distortion = readings["fitted"][0]
    uncrossed, uncrossed_distortion = readings["uncrossed"][0]
    linear, linear_distortion = readings["linear"][0]
    phases = {name: ([reading["sndr_db"] for reading, _ in records], [harmonic[3] for _, harmonic in records])
              for name, records in readings.items()}
    spread = []
    for name, suffix in (("fitted", ""), ("uncrossed", "_uncrossed"), ("linear", "_linear_input")):
        sndrs, thirds = phases[name]
        spread += [
            figure(f"sndr{suffix}_phase_mean_db", power_mean_db(sndrs)),
            figure(f"hd3{suffix}_phase_mean_dbc", -power_mean_db(-np.asarray(thirds))),
        ]
    return fit_figures(params) + [
        figure("sndr_db", measured["sndr_db"]),
        figure("hd2_dbc", distortion[2]),
        figure("hd3_dbc", distortion[3]),
        figure("sndr_uncrossed_db", uncrossed["sndr_db"]),
        figure("hd3_uncrossed_dbc", uncrossed_distortion[3]),
        figure("sndr_linear_input_db", linear["sndr_db"]),
        figure("hd3_linear_input_dbc", linear_distortion[3]),
        *spread,
        figure("sndr_phase_low_db", min(phases["fitted"][0])),
        figure("sndr_phase_high_db", max(phases["fitted"][0])),
        figure("amplitude_dbfs", 20 * math.log10(measured["amplitude"])),
        figure("tone_hz", cycles * fit.RATE / periods),
        figure("periods", periods),
        figure("settle_periods", settle),
    ]


def start_state(lines):
    return single_record(lines, "modulator_start", ("x1", "y", "bit"))


def run_agreement():
    folder, header, netlist = environment()
    params = fitted(folder, header, netlist)
    image = build(folder)
    deck = compose(MODULATOR, header, netlist, folder / "modulator.sp")
    lines = ngspice(deck, folder / "modulator.log", may_fail=("e",))
    voltages, window = modulator.read(lines)
    if window["unknown"] != 0:
        raise RunError("a d_cosim port carried an unknown value")
    transistor = bitstream.levels(voltages, window["vdd"])
    start = start_state(lines)
    x1 = start["x1"]
    vc2 = start["y"] - params["rz"] * params["knee"] * math.tanh(x1 / params["knee"])
    bit = 1 if start["bit"] > window["vdd"] / 2 else 0
    bits = simulate(image, params, folder, periods=AGREEMENT_SETTLE + len(transistor), settle=0, dc=window["vin"],
                    sigma=0.0, x1=x1, vc2=vc2, bit=bit)[AGREEMENT_SETTLE:]
    model_mean, transistor_mean = float(bits.mean()), float(transistor.mean())
    return fit_figures(params) + [
        figure("model_mean", model_mean),
        figure("transistor_mean", transistor_mean),
        figure("ideal_mean", window["vin"] / params["full_scale"]),
        figure("mean_difference_pct", 100 * abs(model_mean - transistor_mean)),
    ] + modulator.decision_figures(lines, window)


def record(run, corner, out_dir, today):
    """Copy a curve run's tables into the datasheet's records, headed by where they came from."""
    run = Path(run)
    source = (f"real-number model fitted at {corner} from extracted arlem_frontend with arlem_bias, arlem_gmc "
              f"and arlem_comparator from their schematics")
    header = f"# make target: model-curve\n# run folder: {run}\n# date: {today}\n# source: {source}\n"
    targets = [("sndr_vs_level.csv", f"model_sndr_vs_level_{corner}.csv")]
    if corner == "tt":
        targets.append(("spectrum.csv", "model_spectrum_tt.csv"))
    for name, target in targets:
        text = (run / name).read_text()
        if not text.startswith(("level_dbfs,", "freq_hz,")) or len(text.splitlines()) < 3:
            raise MeasurementError(f"{run / name} is not a curve table")
        Path(out_dir, target).write_text("# generated by make model-curve (arlem.model record)\n" + header + text)
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=("sndr", "agreement", "curve", "sine", "record"))
    parser.add_argument("--periods", type=int, default=8192, help="sine: periods in the record")
    parser.add_argument("--cycles", type=int, default=9, help="sine: tone cycles in the record")
    parser.add_argument("--settle", type=int, default=256, help="sine: periods before the record")
    parser.add_argument("--level", type=float, default=SINE_LEVEL_DBFS, help="sine: tone level in dBFS")
    parser.add_argument("--run", help="record: the curve run's folder")
    parser.add_argument("--corner", help="record: its corner")
    parser.add_argument("--out", default="doc/records", help="record: the records folder")
    args = parser.parse_args(argv)
    if args.command == "record" and not (args.run and args.corner):
        parser.error("record needs --run and --corner")
    try:
        if args.command == "record":
            out = record(args.run, args.corner, args.out, date.today().isoformat())
        elif args.command == "sine":
            out = run_sine(args.periods, args.cycles, args.settle, args.level)
        else:
            out = {"sndr": run_sndr, "agreement": run_agreement, "curve": run_curve}[args.command]()
    except (OSError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if out:
        print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
