"""Writes the datasheet's table of electrical characteristics from one signoff run of the macro."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# row, label, bench as the table names it
ROWS = (
    ("cutoff", "Cutoff, MHz", "trim"),
    ("atten_4mhz", "Attenuation at 4 MHz, dB", "trim"),
    ("peaking_yield", "Share of 40 mismatch runs with peaking at most 1 dB", "trim, samples"),
    ("stopband", "Least rejection from 12 to 100 MHz, dB (own row)", "trim"),
    ("q_cutoff", "Q path's cutoff at the I path's code, MHz (own row)", "trim"),
    ("iq_yield", "Share of 40 mismatch runs with image rejection of at least 20 dB (own row)", "trim, samples"),
    ("iq_irr", "Share of the same runs at 30 dB (stretch)", "trim, samples"),
    ("cutoff_hot_low", "Cutoff at 85 C and 1.62 V, MHz (own row)", "trim"),
    ("thd", "THD, 100 mVpp out at 300 kHz, dB", "thd"),
    ("thd_yield", "Share of 40 mismatch runs with THD within -40 dB (own row)", "thd, samples"),
    ("trim_yield_hot_low", "Share of 20 mismatch runs at 85 C and 1.62 V that the trim accepts within 1.92 to "
     "2.08 MHz (own row)", "thd, samples"),
    ("thd_yield_hot_low", "Share of the same runs with THD within -40 dB (own row)", "thd, samples"),
    ("thd_cold_fast", "THD at ff with res and cap low, 1.98 V and -20 C, dB (own row)", "thd"),
    ("noise", "Output noise, 1 kHz to 4 MHz, uVrms", "noise"),
    ("supply_current", "Supply current at code 32, one path's share, mA", "idd"),
    ("tune_span", "Tuning span, %", "tune"),
    ("tune_step", "Largest tuning step, %", "tune"),
    ("pass_tone", "Pass tone gain, dB", "tones"),
    ("stop_tone", "Stop tone rejection, dB", "tones"),
    ("crosstalk", "Crosstalk to the quiet Q output, dB below the I tone (own row)", "tones"),
    ("xloop_pm", "X-follower phase margin, deg", "xloop"),
    ("vcmbuf_pm", "Reference buffer phase margin, deg", "vcmbuf"),
    ("ref_error", "REF - VCM, mV (own row)", "vcmbuf"),
    ("ref_z_12mhz", "REF impedance at 12 MHz, Ohm (own row)", "vcmbuf"),
    ("ref_z_30mhz", "REF impedance at 30 MHz, Ohm (own row)", "vcmbuf"),
    ("ref_z_100mhz", "REF impedance at 100 MHz, Ohm (own row)", "vcmbuf"),
    ("ref_supply", "Largest gain from the supply to REF, 10 kHz to 2 MHz, dB (own row)", "vcmbuf"),
    ("headroom", "Saturation margin, mV (own row)", "headroom"),
    ("headroom_hot_low", "Saturation margin at 85 C and 1.62 V, mV (own row)", "headroom"),
    ("offset_nominal", "VOUT - VCM at the trimmed code, no mismatch, mV (own row)", "noise"),
    ("startup", "Outputs less VCM 20 us after a power-up ramp, code 32, mV (own row)", "startup"),
    ("startup_settled", "Outputs' movement from 15 to 20 us after the ramp, uV (own row)", "startup"),
    ("psrr", "Supply rejection, 10 kHz to 2 MHz, dB (own row)", "noise"),
    ("termination", "gm Rx / (alpha beta) at the trimmed code (own row)", "model"),
    ("model_cutoff", "Model cutoff against the transistors', %", "model"),
    ("drift", "Cutoff drift after a 27 C trim, at -20 C and 85 C, % (stretch)", "drift"),
    ("offset_sigma", "Output offset sigma, 40 runs, code 32, mV (stretch)", "offset"),
)


class TableError(RuntimeError):
    """A run that cannot give the table."""


def limits(configs):
    """Each row's limit as words, from the locked limits and the project's own rows."""
    found = {}
    for path in configs:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']:g}")
            if "max" in spec:
                parts.append(f"at most {spec['max']:g}")
            found[spec["name"]] = " and ".join(parts)
    return found


def readings(values_csv):
    """Row name to {corner: [values]}; a row read at several conditions of one corner keeps each value."""
    table = {}
    with Path(values_csv).open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise TableError(f"{values_csv}: no rows, or not signoff's values table")
    for row in rows:
        corner = row["where"].replace(",", " ").split()[0]
        if corner not in CORNERS:
            raise TableError(f"{values_csv}: row {row['row']} at an unknown corner '{row['where']}'")
        try:
            value = float(row["value"])
        except ValueError:
            raise TableError(f"{values_csv}: row {row['row']} at {row['where']} reads '{row['value']}'") from None
        table.setdefault(row["row"], {}).setdefault(corner, []).append(value)
    return table


def cell(values):
    return " / ".join(f"{value:g}" for value in values) if values else ""


def write(values_csv, configs, stamp):
    table, limit = readings(values_csv), limits(configs)
    missing = [name for name, _, _ in ROWS if name not in table]
    if missing:
        raise TableError(f"{values_csv}: no figure for {', '.join(missing)}")
    lines = [
        f".. generated by python3 doc/characteristics.py from {stamp}; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 36 14 10 10 10 20",
        "",
        "   * - Characteristic",
        "     - Limit",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Bench",
    ]
    for name, label, bench in ROWS:
        lines += [f"   * - {label}", f"     - {limit.get(name, '')}".rstrip()]
        lines += [f"     - {cell(table[name].get(corner, []))}".rstrip() for corner in CORNERS]
        lines.append(f"     - {bench}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/ratlaf/spec/values.csv")
    parser.add_argument("--stamp", default="build/signoff/ratlaf.run")
    parser.add_argument("--out", default="doc/ds_characteristics.rst")
    args = parser.parse_args(argv)
    try:
        stamp = Path(args.stamp).read_text().strip()
        text = write(args.values, ["signoff/ratlaf.limits.toml", "signoff/ratlaf.toml"], stamp)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
