"""The filter at one corner, trimmed by the production procedure: its response printed and plotted."""

import argparse
from pathlib import Path

from ratlaf import bench, measure
from ratlaf.corners import CORNERS, SUPPLY, header

LEAF_CELLS = ["dvcccta_core", "bias_dac", "vcm_buf"]


def prepare(corner, out):
    out.mkdir(parents=True, exist_ok=True)
    header_path = out / f"{corner}.spice"
    header_path.write_text(header(corner))
    netlist = out / "cells.spice"
    netlist.write_text("".join((bench.ROOT / "cells" / f"{name}.sp").read_text() + "\n" for name in LEAF_CELLS))
    environ = {
        "SIGNOFF_HEADER": str(header_path.resolve()),
        "SIGNOFF_NETLIST": str(netlist.resolve()),
        "SIGNOFF_DIR": str(out.resolve()),
        "SIGNOFF_VDD": str(SUPPLY[corner]),
        "SIGNOFF_TEMP": str(CORNERS[corner]["temp"]),
        "SIGNOFF_CORNER": corner,
    }
    return bench.Corner(environ)


def plot(freq, gain, fc, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freq, gain, color="tab:blue")
    axes.axvline(fc, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT/VIN (dB)")
    axes.set_ylim(-80, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/response")
    args = parser.parse_args(argv)
    corner = prepare(args.corner, Path(args.out))
    code, reason = bench.trim_part(corner)
    if code is None:
        raise SystemExit(f"trim refused at {args.corner}: {reason}")
    # the figures come from the trim bench's own sweep, so they match its rows exactly
    freq, gain = bench.trimmed_response(corner, code)
    fc = measure.cutoff(freq, gain)
    rows = [
        ("corner", args.corner),
        ("trim code", f"{code}"),
        ("passband gain at 100 kHz", f"{measure.gain_at(freq, gain, 100e3):.2f} dB"),
        ("cutoff (-3.01 dB)", f"{fc / 1e6:.4f} MHz"),
        ("attenuation at 4 MHz", f"{measure.attenuation(freq, gain, 4e6):.2f} dB"),
        ("passband peaking", f"{measure.peaking(freq, gain):.3f} dB"),
    ]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        print(f"{name:<{width}}  {value}")
    picture = Path(args.out) / f"response_{args.corner}.png"
    plot(freq, gain, fc, picture, f"Ratlaf at {args.corner}, code {code} (schematic)")
    print(f"plot: {picture}")


if __name__ == "__main__":
    main()
