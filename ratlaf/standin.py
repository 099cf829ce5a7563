"""Holds a locked row to its limit where signoff cannot judge it, from the bench's own printed figures."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ratlaf.limits.toml"
RUNS = ROOT / "build" / "signoff" / "ratlaf" / "spec"


class StandInError(Exception):
    pass


def locked_row(limits_text, name):
    """The row's bench, figure, bounds and corners from the locked limits."""
    try:
        limits = tomllib.loads(limits_text)
    except tomllib.TOMLDecodeError as error:
        raise StandInError(f"limits file does not parse: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise StandInError(f"row {name}: {len(rows)} rows of that name in the limits")
    row = rows[0]
    bench, _, figure = row.get("figure", "").partition(".")
    if not bench or not figure:
        raise StandInError(f"row {name}: figure {row.get('figure')!r} is not BENCH.FIGURE")
    corners = row.get("corners") or [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise StandInError(f"row {name}: no corners")
    if "min" not in row and "max" not in row:
        raise StandInError(f"row {name}: no bound")
    return bench, figure, row.get("min"), row.get("max"), corners


def printed_figure(text, figure, where):
    """The one value printed as 'figure = number'."""
    values = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", text, flags=re.M)
    if len(values) != 1:
        raise StandInError(f"{where}: {len(values)} lines '{figure} = number'")
    try:
        return float(values[0])
    except ValueError:
        raise StandInError(f"{where}: '{figure} = {values[0]}' is not a number") from None


def judge(name, limits_text, read_log):
    """Each corner's figure and whether all lie within the bounds; read_log(bench, corner) gives the text."""
    bench, figure, low, high, corners = locked_row(limits_text, name)
    values = {corner: printed_figure(read_log(bench, corner), figure, f"{bench} at {corner}") for corner in corners}
    within = all((low is None or value >= low) and (high is None or value <= high) for value in values.values())
    return values, low, high, within


def read_run_log(bench, corner):
    path = RUNS / bench / corner / "command.log"
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StandInError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("row")
    args = parser.parse_args(argv)
    try:
        values, low, high, within = judge(args.row, LIMITS.read_text(), read_run_log)
    except (StandInError, OSError) as error:
        print(f"stand-in {args.row}: cannot judge: {error}")
        return 1
    bounds = " and ".join(part for part in (low is not None and f"at least {low:g}",
                                            high is not None and f"at most {high:g}") if part)
    figures = ", ".join(f"{corner} {value:g}" for corner, value in values.items())
    print(f"stand-in {args.row}: {figures} ({bounds}): {'met' if within else 'missed'}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
