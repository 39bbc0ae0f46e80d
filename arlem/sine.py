"""SNDR of the sine deck from a windowed FFT, beside the loop design's model on the same input.

Reads the records that benches/sine.sp echoes:
    sine_window periods= settle= cycles= fullscale= fullscale_end= vdd= vin_max= vin_min=
                x1_max= x1_min= x2_max= x2_min= vg_max= vg_min= unknown=
    sine_count n=N
    sine_bit n=K v=VOLTS                 one per period of the window, DOUT mid-period
    sine_early periods=100, then Transient analysis time = SECONDS, from rusage after 100 periods
    sine_done, then Transient analysis time = SECONDS, for the whole run
and, from sine.raw beside the log, BIT, DOUT, STROBE, x1 and the input, to check every period's
DOUT against the dac's charge in x1 and against BIT.
"""
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from arlem import bitstream, decisions, loopdesign, rawfile
from arlem.report import MeasurementError, figure, log_path, parse_number, print_figures, records, single_record

RATE = 1 / bitstream.PERIOD
BAND = (10.0, 10e3)
# Hann: a bin-centred tone fills its own bin and one each side, the mean's residue bins 0 and 1
LOBE = 2
TAU = 15e-9
INPUT_NOISE_UV = 28.9
FIELDS = ("periods", "settle", "cycles", "fullscale", "fullscale_end", "vdd", "vin_max", "vin_min",
          "x1_max", "x1_min", "x2_max", "x2_min", "vg_max", "vg_min", "unknown")
CPU = re.compile(r"^Transient analysis time = (\S+)\s*$")
EARLY_PERIODS = 100


def hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def hann_power(samples):
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 256:
        raise MeasurementError("a spectrum needs at least 256 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft((samples - samples.mean()) * hann(len(samples)))) ** 2


def band_sndr(samples, tone, rate=RATE, band=BAND):
    """SNDR in band of a coherent tone at bin tone, with the noise of the excluded bins put back.

    The bins near DC and under the tone's lobe carry noise too, so each group is given the mean of
    the nearest two free bins on either side of it. Where the tone lies next to the DC bins, both
    groups are filled from the free bins above the tone alone. Harmonics are counted where they fall.
    """
    power = hann_power(samples)
    length = len(samples)
    low = max(1, int(np.ceil(band[0] * length / rate)))
    high = int(np.floor(band[1] * length / rate))
    if not (LOBE < tone - LOBE and tone + LOBE + 2 <= high):
        raise MeasurementError(f"tone bin {tone} and its lobe do not fit in bins {low} to {high}")

    in_band = np.arange(low, high + 1)
    if int(in_band[np.argmax(power[in_band])]) != tone:
        raise MeasurementError(f"the strongest in-band bin is not the tone's bin {tone}")
    signal_bins = np.arange(tone - LOBE, tone + LOBE + 1)
    counted = in_band[(in_band > LOBE) & (np.abs(in_band - tone) > LOBE)]
    near_dc = in_band[in_band <= LOBE]

    def beside(first, last):
        bins = np.concatenate([counted[counted < first][-2:], counted[counted > last][:2]])
        return power[bins].mean()

    signal = power[signal_bins].sum()
    noise = (power[counted].sum() + len(near_dc) * beside(low, LOBE)
             + len(signal_bins) * beside(tone - LOBE, tone + LOBE))
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no tone or no noise in the band")

    # a tone of amplitude a fills its lobe with a^2 / 4 times length times the sum of w^2
    amplitude = 2 * np.sqrt(signal / (length * np.sum(hann(length) ** 2)))
    return {"sndr_db": float(10 * np.log10(signal / noise)), "noise_to_signal": float(noise / signal),
            "amplitude": float(amplitude), "bins": len(in_band), "counted": len(counted)}


def harmonic_bin(order, tone, length):
    """Bin where a harmonic lands, folded about half the rate."""
    folded = order * tone % length
    return min(folded, length - folded)


def harmonics(samples, tone, orders=(2, 3)):
    """Each harmonic's lobe power over the tone's lobe in dBc, for a coherent tone at bin tone.

    A harmonic above half the rate is read where it folds to. The lobe holds whatever noise falls
    in it as well, so a harmonic near the noise floor reads high, and the figure is then a bound.
    """
    power = hann_power(samples)
    length = len(samples)
    lobes = {1: tone, **{order: harmonic_bin(order, tone, length) for order in orders}}
    for order, centre in lobes.items():
        if centre - LOBE <= LOBE or centre + LOBE > length // 2:
            raise MeasurementError(f"harmonic {order} at bin {centre} runs into the DC bins or half the rate")
        for other, at in lobes.items():
            if other < order and abs(at - centre) <= 2 * LOBE:
                raise MeasurementError(f"harmonics {other} and {order} land on the same lobe at bins {at} and {centre}")
    lobe = {order: power[centre - LOBE:centre + LOBE + 1].sum() for order, centre in lobes.items()}
    if lobe[1] <= 0:
        raise MeasurementError("no tone in the record")
    return {order: float(10 * np.log10(max(lobe[order], 1e-300) / lobe[1])) for order in orders}


def with_input_noise(noise_to_signal, noise_rms, peak):
    """SNDR with an input-referred noise added as a power against the sine's."""
    return float(-10 * np.log10(noise_to_signal + noise_rms ** 2 / (peak ** 2 / 2)))


def model_bits(amplitude, settle, periods, cycles, tau=TAU, phase=0.0):
    a1, a2, _, _ = loopdesign.coefficients(tau / loopdesign.PERIOD)
    bits, peak = loopdesign.simulate(amplitude, settle + periods, a1, a2, tau / loopdesign.PERIOD,
                                     frequency=cycles / periods, phase=phase)
    return bits[settle:], peak


def white_reference(periods, cycles, sndr_db, seed=1):
    """A sine of -6 dBFS plus white noise whose in-band SNDR is sndr_db."""
    n = np.arange(periods)
    bins = int(np.floor(BAND[1] * periods / RATE)) - max(1, int(np.ceil(BAND[0] * periods / RATE))) + 1
    in_band = 0.5 ** 2 / 2 / 10 ** (sndr_db / 10)
    sigma = np.sqrt(in_band * (periods / 2) / bins)
    rng = np.random.default_rng(seed)
    return 0.5 * np.sin(2 * np.pi * cycles * n / periods) + sigma * rng.standard_normal(periods)


def read(lines):
    window = single_record(lines, "sine_window", FIELDS)
    periods = int(window["periods"])
    if periods != window["periods"] or periods < 256:
        raise MeasurementError(f"periods = {window['periods']} is no usable record length")

    counts = list(records(lines, "sine_count"))
    if len(counts) != 1 or parse_number(counts[0].get("n", ""), "bit count") != periods:
        raise MeasurementError(f"the deck did not report exactly {periods} sampled bits")
    bits = {}
    for fields in records(lines, "sine_bit"):
        index = int(parse_number(fields.get("n", ""), "bit index"))
        if index in bits:
            raise MeasurementError(f"bit {index} was sampled twice")
        bits[index] = parse_number(fields.get("v", ""), f"bit {index}")
    if sorted(bits) != list(range(periods)):
        raise MeasurementError(f"expected bits 0 to {periods - 1}, found {len(bits)}")

    window["cpu_early_s"] = cpu_after(lines, "sine_early")
    window["cpu_s"] = cpu_after(lines, "sine_done")
    return np.array([bits[k] for k in range(periods)]), window


def cpu_after(lines, tag):
    """The transient CPU time that rusage printed next after the line that starts with tag."""
    marks = [number for number, line in enumerate(lines) if line.split()[:1] == [tag]]
    if len(marks) != 1:
        raise MeasurementError(f"expected one {tag} line, found {len(marks)}")
    for line in lines[marks[0] + 1:]:
        match = CPU.match(line.strip())
        if match:
            return parse_number(match.group(1), f"transient CPU time after {tag}")
    raise MeasurementError(f"no transient CPU time after {tag}")


def crossings(time, volts, level, rising_only=False):
    """Times at which volts crosses level, by linear interpolation."""
    above = volts >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising_only:
        index = index[above[index + 1]]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_figures(raw_path, vdd):
    """DOUT against the dac's charge in x1 and against BIT, for every whole period in sine.raw."""
    data = rawfile.read(raw_path)
    for name in ("time", "v(bit)", "v(dout)", "v(strobe)", "x1", "vinput"):
        if name not in data:
            raise MeasurementError(f"{raw_path} lacks {name}")
    time, half = data["time"], vdd / 2
    period = bitstream.PERIOD
    strobes = crossings(time, data["v(strobe)"], half, rising_only=True)
    strobes = strobes[(strobes + period / 8 >= time[0]) & (strobes + period <= time[-1])]
    if len(strobes) < 17:
        raise MeasurementError(f"{raw_path} holds {len(strobes)} whole periods")

    x1 = np.interp(strobes + period / 8, time, data["x1"])
    starts = strobes[:-1]
    inputs = np.interp(starts + 5 * period / 8, time, data["vinput"])
    dout = decisions.levels(np.interp(starts + period / 2, time, data["v(dout)"]), vdd, "DOUT")
    bit = decisions.levels(np.interp(starts + period / 2, time, data["v(bit)"]), vdd, "BIT")
    missed, step, residual = decisions.dac_disagreements(x1, inputs, dout)

    # last BIT edge in each period, from its strobe to the next
    edges = crossings(time, data["v(bit)"], half)
    slot = np.searchsorted(strobes, edges, side="right") - 1
    lags = np.full(len(starts), -1.0)
    inside = (slot >= 0) & (slot < len(starts))
    for index, edge in zip(slot[inside], edges[inside]):
        lags[index] = edge - strobes[index]

    return [
        figure("checked_periods", len(starts)),
        figure("dac_disagreements", missed),
        figure("dac_step_mv", 1e3 * step),
        figure("dac_residual_uv", 1e6 * residual),
        figure("bit_disagreements", decisions.bit_disagreements(bit, dout)),
        figure("bit_edge_latest_ns", decisions.latest_edge_ns(lags)),
    ]


def figures(lines, noise_uv=INPUT_NOISE_UV):
    voltages, window = read(lines)
    if window["unknown"] != 0:
        raise MeasurementError("a d_cosim port carried an unknown value, so the run gives no figure")
    if abs(window["fullscale_end"] - window["fullscale"]) > 1e-4 * window["fullscale"]:
        raise MeasurementError("the held full scale drifted over the window")
    periods, settle, cycles = int(window["periods"]), int(window["settle"]), int(window["cycles"])
    bits = bitstream.levels(voltages, window["vdd"])
    peak = (window["vin_max"] - window["vin_min"]) / 2

    measured = band_sndr(bits, cycles)
    distortion = harmonics(bits, cycles)
    model, _ = model_bits(0.5, settle, periods, cycles)
    modelled = band_sndr(model, cycles)
    long_periods = periods * 16
    long_model, _ = model_bits(0.5, settle, long_periods, cycles * 16)
    reference_db = 80.0
    white = band_sndr(white_reference(periods, cycles, reference_db), cycles)

    return [
        figure("unknown_values", window["unknown"]),
        figure("sndr_db", measured["sndr_db"]),
        figure("hd2_dbc", distortion[2]),
        figure("hd3_dbc", distortion[3]),
        figure("sndr_thermal_db", with_input_noise(measured["noise_to_signal"], 1e-6 * noise_uv, peak)),
        figure("input_noise_uv", noise_uv),
        figure("model_sndr_db", modelled["sndr_db"]),
        figure("model_gap_db", modelled["sndr_db"] - measured["sndr_db"]),
        figure("model_long_sndr_db", band_sndr(long_model, cycles * 16)["sndr_db"]),
        figure("reference_white_db", white["sndr_db"]),
        figure("reference_white_expected_db", reference_db),
        figure("amplitude_dbfs", 20 * np.log10(measured["amplitude"])),
        figure("model_amplitude_dbfs", 20 * np.log10(modelled["amplitude"])),
        figure("tone_hz", cycles * RATE / periods),
        figure("full_scale_v", window["fullscale"]),
        figure("input_peak_v", peak),
        figure("x1_peak_v", max(window["x1_max"], -window["x1_min"])),
        figure("x2_peak_v", max(window["x2_max"], -window["x2_min"])),
        figure("vg_peak_mv", 1e3 * max(window["vg_max"], -window["vg_min"])),
        figure("periods", periods),
        figure("cpu_s", window["cpu_s"]),
        figure("cpu_s_per_period_early", window["cpu_early_s"] / EARLY_PERIODS),
        figure("cpu_h_projected", window["cpu_early_s"] / EARLY_PERIODS * (settle + periods) / 3600),
    ]


def all_figures(lines, noise_uv, raw_path):
    _, window = read(lines)
    return figures(lines, noise_uv) + decision_figures(raw_path, window["vdd"])


def budget(lines, periods, limit_min):
    """None until the run has printed its early CPU time, then the projection and whether it fits."""
    try:
        early = cpu_after(lines, "sine_early")
    except MeasurementError:
        return None
    projected_min = early / EARLY_PERIODS * periods / 60
    return early / EARLY_PERIODS, projected_min, projected_min <= limit_min


def watch(log, periods, limit_min, polls, interval_s=10.0):
    """Wait for a running sine deck's early CPU time and say whether the record fits its limit.

    log may be a glob pattern, because signoff names the run folder after the --at values. Returns
    0 when it fits, 1 when it does not or the run ended without the line, and 2 when the line did
    not come within the given count of polls.
    """
    for _ in range(polls):
        found = sorted(Path("/").glob(str(Path(log).resolve())[1:])) if "*" in str(log) else [Path(log)]
        path = found[0] if found else Path(log)
        lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
        result = budget(lines, periods, limit_min)
        if result is not None:
            per_period, projected_min, fits = result
            print(f"sine budget: {per_period:.3f} CPU-s a period over the first {EARLY_PERIODS} periods, "
                  f"{projected_min:.0f} CPU-min projected for {periods} periods, limit {limit_min:.0f} min: "
                  f"{'fits' if fits else 'does not fit'}", flush=True)
            return 0 if fits else 1
        if any(line.startswith("sine_done") for line in lines):
            print("sine budget: the run ended without its early CPU time", flush=True)
            return 1
        time.sleep(interval_s)
    print(f"sine budget: no early CPU time after {polls} polls", flush=True)
    return 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="deck output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--noise-uv", type=float, default=INPUT_NOISE_UV,
                        help="input-referred noise in band, uV rms, from the noise bench")
    parser.add_argument("--watch", type=int, metavar="PERIODS",
                        help="wait for the running deck's early CPU time and project it to PERIODS")
    parser.add_argument("--limit-min", type=float, default=300.0, help="CPU minutes a record may take")
    parser.add_argument("--polls", type=int, default=2160, help="polls of 10 s before the watch gives up")
    args = parser.parse_args(argv)
    if args.watch:
        return watch(log_path(args.log), args.watch, args.limit_min, args.polls)
    log = log_path(args.log)
    raw = Path(log).parent / "sine.raw"
    return print_figures("sine", lambda lines: all_figures(lines, args.noise_uv, raw), log)


if __name__ == "__main__":
    sys.exit(main())
