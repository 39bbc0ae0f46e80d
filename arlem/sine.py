"""SNDR of the sine deck from a windowed FFT, beside the loop design's model on the same input.

Reads the records that benches/sine.sp echoes:
    sine_window periods= settle= cycles= fullscale= fullscale_end= vdd= vin_max= vin_min=
                x1_max= x1_min= x2_max= x2_min= vg_max= vg_min= unknown=
    sine_count n=N
    sine_bit n=K v=VOLTS                 one per period of the window
    Transient analysis time = SECONDS    from rusage
"""
import argparse
import re
import sys

import numpy as np

from arlem import bitstream, loopdesign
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

    cpu = [CPU.match(line.strip()) for line in lines]
    cpu = [match.group(1) for match in cpu if match]
    if len(cpu) != 1:
        raise MeasurementError("the deck did not report its transient CPU time once")
    window["cpu_s"] = parse_number(cpu[0], "transient CPU time")
    return np.array([bits[k] for k in range(periods)]), window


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
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="deck output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--noise-uv", type=float, default=INPUT_NOISE_UV,
                        help="input-referred noise in band, uV rms, from the noise bench")
    args = parser.parse_args(argv)
    return print_figures("sine", lambda lines: figures(lines, args.noise_uv), log_path(args.log))


if __name__ == "__main__":
    sys.exit(main())
