"""Copies simulated trim tables that must trim into tests/cases/trim/ and prints the figures behind the windows.

With --simulate it first runs the trim bench (the commands in RUNS, about twenty-five minutes on two cores):
40 mismatch samples at the three corners, at the 27 C trims and at ss, 85 C and 1.62 V, and the four
crossings, each into its own --out folder.
"""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from ratlaf import trim

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).resolve().parent / "trim"

RUNS = [
    f"signoff sim signoff/ratlaf.toml trim --corner {corner} --samples 40 -j 2 "
    f"--out build/signoff/ratlaf.sim.trim.{corner}"
    for corner in ("tt", "ss_cold", "ff_hot")
] + [
    # the tester trims at 27 C (the drift bench's premise), where ff reads the lowest gains
    f"signoff sim signoff/ratlaf.toml trim --corner {corner} --samples 40 --at temp=27 -j 2 "
    f"--out build/signoff/ratlaf.sim.trim.{corner}_27c"
    for corner in ("ss_cold", "ff_hot")
] + [
    "signoff sim signoff/ratlaf.toml trim --corner ff_hot --samples 40 --at temp=27 --at vdd=1.62 -j 2 "
    "--out build/signoff/ratlaf.sim.trim.ff_hot_27c_low",
    # the slow part at 85 C and 1.62 V, which trims near the top of the DAC and bends the fit most
    "signoff sim signoff/ratlaf.toml trim --corner ss_cold --samples 40 --at temp=85 -j 2 "
    "--out build/signoff/ratlaf.sim.trim.ss_cold_85c",
] + [
    f"signoff sim crossings/crossings.toml trim --corner {corner} --samples 0 -j 2 "
    f"--out build/signoff/crossings.sim.trim.{corner}"
    for corner in ("ss_hot_low", "ff_hot_low", "ss_cold_rc_low", "ff_hot_rc_high")
]

FIGURES = ("passband_db", "rise_db", "atten_db")


def run_folder(command):
    return ROOT / re.search(r"--out (\S+)", command).group(1) / "spec" / "trim"


def tables():
    """Every run's trim table as (command, run name, text, result without the shape windows), each once."""
    found = []
    seen = set()
    for command in RUNS:
        folder = run_folder(command)
        paths = sorted(folder.glob("*/trim_table.csv"))
        if not paths:
            raise SystemExit(f"no trim tables in {folder}: run '{command}' first")
        for path in paths:
            text = path.read_text()
            # a row at another supply or temperature can land on a run's own conditions
            if text in seen:
                continue
            seen.add(text)
            found.append((command, path.parent.name, text, trim.fit_table(text)))
    return found


def roles(found):
    """The tables to keep, by run name, each with what makes it one: nominal part, crossing or extreme sample."""
    kept = {}
    for command, run, _, _ in found:
        if "sample" not in run:
            kept[run] = ["crossing" if "crossings" in command else "nominal part"]
    samples = [(run, result) for _, run, _, result in found if "sample" in run]
    extremes = [
        ("lowest passband gain", min, lambda result: result.shape.passband_db),
        ("highest passband gain", max, lambda result: result.shape.passband_db),
        ("lowest code", min, lambda result: result.code),
        ("highest code", max, lambda result: result.code),
        ("least attenuation at twice the cutoff", min, lambda result: result.shape.atten_db),
        ("most attenuation at twice the cutoff", max, lambda result: result.shape.atten_db),
        ("least gain at half the cutoff", min, lambda result: result.shape.rise_db),
        ("most gain at half the cutoff", max, lambda result: result.shape.rise_db),
        ("highest fit residual", max, lambda result: result.residual_pct),
    ]
    for role, pick, key in extremes:
        run = pick(samples, key=lambda entry: key(entry[1]))[0]
        kept.setdefault(run, []).append(f"{role} of the samples")
    return kept


def save(run, roles_of_run, command, text, result):
    note = (f"# copied by collect_trim_tables.py from the trim bench (extracted dvcccta_core; bias_dac and\n"
            f"# vcm_buf schematics): {command}, run {run}\n"
            f"# {', '.join(roles_of_run)}; trims to code {result.code} and must trim\n")
    (OUT / f"sim_{run.replace('temp_27.0', 'temp_27').replace('.', '')}.csv").write_text(note + text)


def summary(found):
    results = [(run, result) for _, run, _, result in found]
    nominal = [result for command, run, _, result in found if "sample" not in run and "crossings" not in command]
    print(f"{len(results)} tables, codes {min(r.code for _, r in results)} to {max(r.code for _, r in results)}")
    for figure in FIGURES:
        values = np.array([getattr(result.shape, figure) for _, result in results])
        nominal_values = [getattr(result.shape, figure) for result in nominal]
        print(f"{figure}: nominal parts {min(nominal_values):.3f} to {max(nominal_values):.3f}, "
              f"all {values.min():.3f} to {values.max():.3f}, sigma {values.std():.3f}")
    run, worst = max(results, key=lambda entry: entry[1].residual_pct)
    print(f"fit residual: at most {worst.residual_pct:.2f} % ({run}), guard {trim.GUARD_PCT} %")


def simulate():
    for command in RUNS:
        print(command, flush=True)
        result = subprocess.run(shlex.split(command), cwd=ROOT)
        if result.returncode != 0:
            raise SystemExit(f"failed: {command}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulate", action="store_true", help="run the trim bench first")
    args = parser.parse_args(argv)
    if args.simulate:
        simulate()
    found = tables()
    kept = roles(found)
    for old in OUT.glob("sim_*.csv"):
        old.unlink()
    for command, run, text, result in found:
        if run in kept:
            save(run, kept[run], command, text, result)
            print(f"{run}: code {result.code}, {', '.join(kept[run])}")
    summary(found)
    refused = []
    for _, run, text, _ in found:
        try:
            trim.trim(text)
        except trim.TrimError as error:
            refused.append(f"{run}: {error}")
    if refused:
        print(f"{len(refused)} tables refused by the windows:\n" + "\n".join(refused), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
