"""Model headers for the project's own ngspice runs, laid out as signoff lays them."""

import os
import sys
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "tt": dict(process="tt", res="nom", cap="nom", temp=27),
    "ss_cold": dict(process="ss", res="high", cap="high", temp=-20),
    "ff_hot": dict(process="ff", res="low", cap="low", temp=85),
}

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def header(corner, seed=None):
    spec = CORNERS[corner]
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {corner}" + ("" if seed is None else f" sample {seed}"),
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {MODELS}/continuous/parameters_fet_{spec['process']}.spice",
        f".include {MODELS}/continuous/parameters_res_{spec['res']}.spice",
        f".include {MODELS}/continuous/parameters_cap_{spec['cap']}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {MODELS}/continuous/models_{part}.spice")
    rescap = f"res_{spec['res'].replace('nom', 'typical')}__cap_{spec['cap'].replace('nom', 'typical')}"
    lines += [
        f".include {MODELS}/corners/{spec['process']}.spice",
        f".include {MODELS}/corners/{spec['process']}/specialized_cells.spice",
        f".include {MODELS}/rescap/{rescap}.spice",
        f".include {MODELS}/rescap/{rescap}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {spec['temp']}",
        f".param vdd={SUPPLY[corner]}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    out = Path(args[0] if args else "build/headers")
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (out / f"{corner}.spice").write_text(header(corner))
    print(f"headers in {out}")


if __name__ == "__main__":
    main()
