"""The datasheet's typical curves, as small PNGs, from one signoff run of the filter and the model's records.

Reads the run's spec folder (values.csv, the model bench's responses and noise densities, the tune bench's
cutoffs, the 40 trim samples at ss_cold with their peaking and image rejection) and the CSV files of
`python -m ratlaf.records`. Every plot names the run in its footer. Run by `make datasheet`.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ratlaf import bench, measure, model, yields  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a8f4a", "ff_hot": "#c0392b"}
SIZE = (5.0, 3.2)
DPI = 90


class PlotError(RuntimeError):
    pass


def table(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def value(values, row, where):
    for item in values:
        if item["row"] == row and item["where"] == where:
            return float(item["value"])
    raise PlotError(f"values.csv has no {row} at {where}")


def model_code(run, corner):
    match = re.search(r"(?m)^code = (\d+)$", (run / "model" / corner / "command.log").read_text())
    if not match:
        raise PlotError(f"model bench at {corner}: no code in its log")
    return int(match.group(1))


def figure(stamp, source):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    fig.text(0.01, 0.01, f"{stamp}; {source}", fontsize=6, color="#555555")
    return fig, ax


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def response(run, out, stamp):
    fig, ax = figure(stamp, "extracted core (lines); ideal Butterworth, same cutoff and gain (dashed)")
    for corner in CORNERS:
        code = model_code(run, corner)
        data = bench.read_columns(run / "model" / corner / f"transistors_{code}.dat", 2)
        freq, gain = data[:, 0], data[:, 1]
        fc = measure.cutoff(freq, gain)
        ideal = 20 * np.log10(np.abs(model.butterworth(freq, fc, 10 ** (measure.gain_at(freq, gain, 100e3) / 20))))
        ax.semilogx(freq, gain, color=COLOURS[corner], label=f"{corner}, code {code}, fc {fc / 1e6:.3f} MHz")
        ax.semilogx(freq, ideal, color=COLOURS[corner], linestyle="--", linewidth=0.8)
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(-110, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VOUT / VIN (dB)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    save(fig, out / "ds_response.png")


def tune(run, out, stamp):
    fig, ax = figure(stamp, "tune bench, extracted core, all 64 codes")
    for corner in CORNERS:
        rows = table(run / "tune" / corner / "tune_fc.csv")
        codes = [int(r["code"]) for r in rows]
        fc = [float(r["fc_hz"]) / 1e6 for r in rows]
        ax.plot(codes, fc, color=COLOURS[corner], label=corner)
    ax.axhline(2.0, color="black", linewidth=0.6, linestyle=":")
    ax.set_xlabel("code")
    ax.set_ylabel("cutoff (MHz)")
    ax.set_xlim(0, 63)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7)
    save(fig, out / "ds_tune.png")


def model_curve(ax, rows, corner, x, y, label):
    """One corner's record as a line, and the circle style of the transistors' points beside it."""
    mine = [r for r in rows if r["corner"] == corner]
    if not mine:
        raise PlotError(f"the record has no rows at {corner}")
    ax.plot([float(r[x]) for r in mine], [float(r[y]) for r in mine], color=COLOURS[corner], marker=".",
            label=label(mine))
    return dict(color=COLOURS[corner], marker="o", linestyle="none", markerfacecolor="none", markersize=8)


def thd(run, records, out, stamp):
    values = table(run / "values.csv")
    rows = table(records / "thd.csv")
    fig, ax = figure(stamp, "model on extracted cell benches (lines); transistors, 100 mVpp (circles)")
    for corner in CORNERS:
        circle = model_curve(ax, rows, corner, "vout_pp_mv", "thd_db", lambda mine: f"{corner}, model")
        ax.plot([100], [value(values, "thd", corner)], **circle)
    ax.axhline(-40, color="black", linewidth=0.6, linestyle=":")
    ax.set_xlabel("output level at 300 kHz (mVpp)")
    ax.set_ylabel("THD (dB)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7)
    save(fig, out / "ds_thd.png")


def noise(run, out, stamp):
    fig, ax = figure(stamp, "transistors, extracted core (lines); model (dashed)")
    for corner in CORNERS:
        transistor = bench.read_columns(run / "model" / corner / "transistor_noise_density.dat", 2)
        mine = bench.read_columns(run / "model" / corner / "model_noise_density.dat", 2)
        ax.loglog(transistor[:, 0], transistor[:, 1] * 1e9, color=COLOURS[corner], label=corner)
        ax.loglog(mine[:, 0], mine[:, 1] * 1e9, color=COLOURS[corner], linestyle="--", linewidth=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/sqrt(Hz))")
    ax.set_xlim(1e3, 4e6)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    save(fig, out / "ds_noise.png")


def transistor_peaks(run):
    peaks = []
    for folder in sorted((run / "trim").glob("ss_cold_sample_*")):
        match = re.search(r"(?m)^peak_db = ([-0-9.eE+]+)$", (folder / "command.log").read_text())
        if not match:
            raise PlotError(f"{folder.name}: no peak_db in its log")
        peaks.append(float(match.group(1)))
    if len(peaks) != 40:
        raise PlotError(f"expected 40 trim samples at ss_cold, found {len(peaks)}")
    return np.array(peaks)


def peaking(run, records, out, stamp):
    peaks = transistor_peaks(run)
    predicted = np.array([float(r["peak_db"]) for r in table(records / "yield.csv")])
    fig, ax = figure(stamp, f"ss_cold: {peaks.size} trimmed transistor runs; model over {predicted.size} sampled parts")
    bins = np.linspace(0, max(1.1, peaks.max(), predicted.max()) + 0.05, 24)
    ax.hist(peaks, bins=bins, density=True, alpha=0.6, color="#2a8f4a", label="transistors, extracted core")
    ax.hist(predicted, bins=bins, density=True, histtype="step", linewidth=1.4, color="black", label="model")
    ax.axvline(1.0, color="#c0392b", linewidth=0.8, linestyle=":")
    ax.set_xlabel("passband peaking (dB)")
    ax.set_ylabel("density (1/dB)")
    ax.legend(fontsize=7)
    save(fig, out / "ds_peaking.png")


def drift(run, records, out, stamp):
    rows = table(records / "drift.csv")
    fig, ax = figure(stamp, "model, one trim at 27 C (lines); transistors, drift bench (circles)")
    for corner in CORNERS:
        circle = model_curve(ax, rows, corner, "temp", "fc_mhz", lambda mine: f"{corner}, code {mine[0]['code']}")
        for temp in (-20, 85):
            log = (run / "drift" / f"{corner}_temp_{temp}" / "command.log")
            match = re.search(r"(?m)^fc_mhz = ([0-9.]+)$", log.read_text()) if log.exists() else None
            if not match:
                raise PlotError(f"{log}: no fc_mhz")
            ax.plot([temp], [float(match.group(1))], **circle)
    ax.axhline(2.0, color="black", linewidth=0.6, linestyle=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("cutoff (MHz)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7)
    save(fig, out / "ds_drift.png")


IQ_LIMITS = (yields.IRR_LIMIT_DB, 30.0)


def iq_table(model_spread, transistor_spread, stamp):
    """The reST table of both image rejection sets that the datasheet includes."""
    rows = [("Set", "Parts", "At 20 dB", "At 30 dB", "Least (dB)", "Median (dB)", "Most (dB)")]
    for name, spread in (("model", model_spread), ("transistors, trim", transistor_spread)):
        rows.append((name, str(spread["count"]), *(f"{spread[limit]:.3f}" for limit in IQ_LIMITS),
                     *(f"{spread[key]:.1f}" if key in spread else "none" for key in ("least", "median", "greatest"))))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    border = "  ".join("=" * w for w in widths)
    text = ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    lines = [".. Generated by 'make datasheet' (doc/plots.py); do not edit.", "",
             f"Image rejection over 100 kHz to 1.5 MHz at ss_cold, {stamp}.", "",
             border, text[0], border, *text[1:], border, ""]
    if transistor_spread["refused"]:
        lines.append(f"The trim refused {transistor_spread['refused']} of the transistor runs, each counted as a miss.")
    return "\n".join(lines) + "\n"


def iq(run, records, out, stamp):
    samples = yields.iq_samples(run)
    measured = [irr for _n, irr, _flag, _reason in samples]
    predicted = [float(r["irr_db"]) for r in table(records / "iq.csv")]
    if not all(math.isfinite(v) or v == math.inf for v in predicted):
        raise PlotError("iq.csv holds an image rejection that is not a number")
    model_spread, transistor_spread = yields.iq_spread(predicted), yields.iq_spread(measured)

    read = np.array([v for v in measured if v is not None])
    top = max(45.0, *(v + 2 for v in predicted if math.isfinite(v)), *(read + 2))
    bins = np.arange(0, top + 2.5, 2.5)
    refused = f", {transistor_spread['refused']} refused by the trim" if transistor_spread["refused"] else ""
    fig, ax = figure(stamp, f"ss_cold: {len(measured)} trimmed transistor runs{refused}; "
                            f"model over {len(predicted)} sampled parts")
    ax.hist(read, bins=bins, alpha=0.6, color="#2a8f4a", label="transistors, trim bench")
    # exactly matched model paths have no image: they go into the last bin
    ax.hist(np.minimum(predicted, bins[-1] - 1e-9), bins=bins, histtype="step", linewidth=1.4, color="black",
            label="model")
    for limit, style, name in zip(IQ_LIMITS, (":", "--"), ("row", "stretch")):
        ax.axvline(limit, color="#c0392b", linewidth=0.8, linestyle=style, label=f"{limit:g} dB ({name})")
    ax.set_xlabel("least image rejection, 100 kHz to 1.5 MHz (dB)")
    ax.set_ylabel("parts")
    ax.legend(fontsize=7)
    save(fig, out / "ds_iq.png")
    (out / "ds_iq_table.rst").write_text(iq_table(model_spread, transistor_spread, stamp))
    print(f"wrote {out / 'ds_iq_table.rst'}")


FIGURES = {"response": response, "tune": tune, "noise": noise, "thd": thd, "peaking": peaking, "drift": drift,
           "iq": iq}
RUN_ONLY = ("response", "tune", "noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/ratlaf/spec", type=Path)
    parser.add_argument("--records", default="build/records", type=Path)
    parser.add_argument("--stamp", default="build/signoff/ratlaf.run", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    parser.add_argument("figures", nargs="*", help=f"some of {', '.join(FIGURES)}; all by default")
    args = parser.parse_args(argv)
    try:
        if not args.stamp.exists():
            raise PlotError(f"{args.stamp} is missing: 'make signoff' writes it beside the run")
        stamp = args.stamp.read_text().strip()
        unknown = set(args.figures) - set(FIGURES)
        if unknown:
            raise PlotError(f"no figure named {', '.join(sorted(unknown))}")
        for name, draw in FIGURES.items():
            if args.figures and name not in args.figures:
                continue
            if name in RUN_ONLY:
                draw(args.run, args.out, stamp)
            else:
                draw(args.run, args.records, args.out, stamp)
    except (PlotError, yields.YieldError, bench.SimulationError, measure.MeasureError, OSError,
            ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
