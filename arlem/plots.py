"""Plots of the datasheet, made from the committed records."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter  # noqa: E402

from arlem.datasheet import (FIGURES, DatasheetError, design_lset, figure_records,  # noqa: E402
                             loop_crossing, model_pending, read_configuration, read_pending, stamp)

KIND_WORDS = {"model": "model", "schematic": "schematic", "extracted": "extracted layout"}
SIZE_LIMIT = 120_000


def finish(figure, axes_list, records, kind, path):
    for axes in axes_list:
        axes.grid(True, which="both", linewidth=0.3)
    runs = ", ".join(dict.fromkeys(f"{fields['run folder']} ({fields['date']})" for _, fields, _ in records))
    figure.text(0.01, 0.005, f"{KIND_WORDS[kind]}: {runs}", fontsize=6, color="dimgray", ha="left",
                va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Source": stamp(records)})
    plt.close(figure)
    if path.stat().st_size > SIZE_LIMIT:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {SIZE_LIMIT}")


def model_spectrum(records, context):
    _, _, data = records[0]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogx(data["freq_hz"], data["dbfs"], linewidth=0.6)
    axes.axvline(10e3, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output (dBFS)")
    return figure, [axes]


def model_sndr_vs_level(records, context):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for path, _, data in records:
        corner = path.stem.removeprefix("model_sndr_vs_level_")
        spread = data.get("spread_db")
        axes.errorbar(data["level_dbfs"], data["sndr_db"], yerr=spread, marker=".", markersize=4, capsize=2,
                      linewidth=1, label=corner)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.legend(fontsize=7)
    return figure, [axes]


def injection(records, context):
    _, _, data = records[0]
    vin = np.asarray(data["vin_v"])
    figure, (charge_axes, deviation_axes) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for name, label, style, colour in (("four_bit0", "four slots, bit 0", "-", "tab:blue"),
                                       ("four_bit1", "four slots, bit 1", "--", "tab:blue"),
                                       ("one_bit0", "one slot, bit 0", "-", "tab:red"),
                                       ("one_bit1", "one slot, bit 1", "--", "tab:red")):
        charge = np.asarray(data[name])
        charge_axes.plot(vin, charge, style, color=colour, marker=".", markersize=3, label=label)
        slope, offset = np.polyfit(vin, charge, 1)
        deviation_axes.plot(vin, 100 * (charge - slope * vin - offset), style, color=colour, marker=".",
                            markersize=3)
    charge_axes.set_ylabel("charge (of full DAC charge)")
    charge_axes.legend(fontsize=6)
    for sign in (1, -1):
        deviation_axes.axhline(sign * context["limit"], color="gray", linestyle=":", linewidth=0.8)
    deviation_axes.set_xlabel("differential input (V)")
    deviation_axes.set_ylabel("from fitted line (%)")
    return figure, [charge_axes, deviation_axes]


def injection_vs_bias(records, context):
    _, _, data = records[0]
    limit = context["limit"]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, colour in zip(dict.fromkeys(data["corner"]), ("tab:blue", "tab:red", "tab:green")):
        chosen = sorted((index for index, name in enumerate(data["corner"]) if name == corner),
                        key=lambda index: data["ib_ota_ua"][index])
        current = np.asarray([data["ib_ota_ua"][index] for index in chosen])
        for name, late_name, label, style, marker in (("four_slots_pct", "late_four_pct", "four slots", "-", "o"),
                                                      ("one_slot_pct", "late_one_pct", "one slot", "--", "s")):
            value = np.asarray([data[name][index] for index in chosen])
            late = np.asarray([data[late_name][index] for index in chosen])
            axes.loglog(current, value, style, color=colour, linewidth=1, label=f"{corner}, {label}")
            settled = late <= limit
            axes.loglog(current[settled], value[settled], marker, color=colour, markersize=4, linestyle="none")
            axes.loglog(current[~settled], value[~settled], marker, color=colour, markersize=4, linestyle="none",
                        markerfacecolor="none")
        design = [data["ib_ota_ua"][index] for index in chosen if data["lset_um"][index] == context["lset"]]
        for value in design:
            axes.axvline(value, color=colour, linestyle=":", linewidth=0.8)
    axes.plot([], [], "o", color="gray", markerfacecolor="none", markersize=4, linestyle="none",
              label="not settled in the window")
    axes.axhline(limit, color="gray", linestyle=":", linewidth=0.8)
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(plain)
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("OTA bias current from arlem_bias (uA), dotted at the design lset")
    axes.set_ylabel("injection nonlinearity (%)")
    axes.legend(fontsize=6)
    return figure, [axes]


def ota_loop(records, context):
    _, _, data = records[0]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    gain.semilogx(data["freq_hz"], data["gain_db"])
    gain.axhline(0, color="gray", linestyle=":", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.semilogx(data["freq_hz"], data["phase_deg"])
    phase.axhline(-180, color="gray", linestyle=":", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    unity, phase_margin = loop_crossing(data)
    for axes in (gain, phase):
        axes.axvline(unity, color="gray", linestyle="--", linewidth=0.8)
    phase.annotate(f"{unity / 1e6:.1f} MHz, {phase_margin:.1f} deg margin", (unity, -180), xytext=(-8, 8),
                   textcoords="offset points", ha="right", fontsize=7)
    return figure, [gain, phase]


PLOTS = {"model_spectrum": model_spectrum, "model_sndr_vs_level": model_sndr_vs_level, "injection": injection,
         "injection_vs_bias": injection_vs_bias, "ota_loop": ota_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    failed = False
    try:
        pending = read_pending(Path(args.root) / "signoff/pending")
        specs = read_configuration(args.root, "signoff/arlem.toml").specs
        context = {"limit": specs["injection_nonlinearity"]["max"], "lset": design_lset(args.root)}
    except DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        try:
            records = figure_records(args.records, figure)
            if not records:
                if figure.kind == "model" and model_pending(pending):
                    print(f"plots: {figure.image} left out, the model is pending and {figure.pattern} "
                          "is not recorded yet")
                    continue
                raise DatasheetError(f"no record {figure.pattern} in {args.records}")
            drawing, axes = PLOTS[figure.columns](records, context)
            axes[0].set_title(figure.title, fontsize=9)
            finish(drawing, axes, records, figure.kind, out / figure.image)
            print(f"wrote {out / figure.image}")
        except DatasheetError as error:
            print(f"plots: {figure.image}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
