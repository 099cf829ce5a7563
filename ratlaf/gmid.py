"""gm/ID tables of the device types used in Ratlaf, from ngspice sweeps on the kit models."""

import argparse
import csv
import functools
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from ratlaf import spice
from ratlaf.corners import CORNERS, header

# polarity, gate sweep start, lengths (um)
DEVICES = {
    "nfet_01v8_lvt": dict(sign=1, vgs_start=0.0, lengths=[0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8": dict(sign=1, vgs_start=0.0, lengths=[0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": dict(sign=-1, vgs_start=0.0, lengths=[0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": dict(sign=-1, vgs_start=0.0, lengths=[0.35, 0.5, 1.0, 2.0, 4.0]),
    # the native device has model bins from 0.5 to 0.908 um only
    "nfet_03v3_nvt": dict(sign=1, vgs_start=-0.4, lengths=[0.5, 0.7, 0.9]),
}

# series stacks of one device with common gates, swept as one device of the stack's whole length
STACKS = {
    "nfet_03v3_nvt_stack": dict(unit="nfet_03v3_nvt", unit_length=0.9, counts=[2, 3, 4], vgs_start=-0.4,
                                source_bias=[0.0, 0.4, 0.8, 1.0]),
}

WIDTH = 4.0
VDS = 0.6
SOURCE_BIAS = [0.0, 0.4, 0.8]
VGS_STOP = 1.6
VGS_STEP = 0.005
# drain step of the stack's twin, for its output conductance
VDS_STEP = 0.02
COLUMNS = ["length", "vsb", "vgs", "id_um", "gm_id", "gm", "gds", "vth", "vdsat", "cgg", "ft", "intrinsic_gain"]


def deck(device, corner, outfile):
    info = DEVICES[device]
    sign = info["sign"]
    model = f"sky130_fd_pr__{device}"
    body = [header(corner), "Vsweep gs 0 0"]
    probes = []
    index = 0
    for length in info["lengths"]:
        for vsb in SOURCE_BIAS:
            area = WIDTH * 0.29
            perimeter = 2 * (WIDTH + 0.29)
            body.append(f"Vsrc{index} s{index} 0 {sign * vsb}")
            body.append(f"Vgate{index} g{index} gs_{index} {sign * vsb}")
            body.append(f"Egate{index} gs_{index} 0 gs 0 {sign}")
            body.append(f"Vdrain{index} d{index} s{index} {sign * VDS}")
            body.append(
                f"Xm{index} d{index} g{index} s{index} 0 {model} w={WIDTH} l={length} "
                f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
            )
            inner = f"m.xm{index}.m{model}"
            probes.append((length, vsb, inner, f"vdrain{index}"))
            index += 1
    vectors = []
    for length, vsb, inner, source in probes:
        vectors += [f"{source}#branch", f"@{inner}[gm]", f"@{inner}[gds]", f"@{inner}[vth]",
                    f"@{inner}[vdsat]", f"@{inner}[cgg]"]
    body.append(".control")
    body.append("set num_threads=1")
    body.append("save " + " ".join(vectors))
    body.append(f"dc Vsweep {info['vgs_start']} {VGS_STOP} {VGS_STEP}")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    body.append(f"wrdata {outfile} " + " ".join(vectors))
    body.append(".endc")
    body.append(".end")
    return "\n".join(body) + "\n", probes


def run_sweep(name, corner, workdir, make_deck):
    """Runs one sweep deck in workdir and returns its data and probes."""
    outfile = Path(workdir) / f"{name}_{corner}.dat"
    text, probes = make_deck(name, corner, outfile)
    deckfile = Path(workdir) / f"{name}_{corner}.sp"
    deckfile.write_text(text)
    result = spice.run(deckfile, workdir, 600)
    if result.returncode != 0 or not outfile.exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice sweep of {name} at {corner} failed")
    return np.loadtxt(outfile, skiprows=1), probes


def sweep(device, corner, workdir):
    data, probes = run_sweep(device, corner, workdir, deck)
    vgs = data[:, 0]
    rows = []
    for number, (length, vsb, _inner, _source) in enumerate(probes):
        block = data[:, 1 + 6 * number: 1 + 6 * (number + 1)]
        current = np.abs(block[:, 0])
        gm, gds, vth, vdsat, cgg = (np.abs(block[:, k]) for k in range(1, 6))
        for k in range(len(vgs)):
            if current[k] < 1e-12:
                continue
            rows.append([length, vsb, vgs[k], current[k] / WIDTH, gm[k] / current[k], gm[k], gds[k], vth[k],
                         vdsat[k], cgg[k], gm[k] / (2 * math.pi * cgg[k]) if cgg[k] > 0 else 0.0,
                         gm[k] / gds[k] if gds[k] > 0 else 0.0])
    return rows


def stack_deck(name, corner, outfile):
    info = STACKS[name]
    model = f"sky130_fd_pr__{info['unit']}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    body = [header(corner), "Vsweep gs 0 0"]
    probes = []
    index = 0
    for count in info["counts"]:
        for vsb in info["source_bias"]:
            body.append(f"Vsrc{index} s{index} 0 {vsb}")
            body.append(f"Vgate{index} g{index} gs_{index} {vsb}")
            body.append(f"Egate{index} gs_{index} 0 gs 0 1")
            instances = []
            # the stack and its twin at a slightly higher drain voltage
            for twin, vds in (("a", VDS), ("b", VDS + VDS_STEP)):
                body.append(f"Vdrain{index}{twin} d{index}{twin} s{index} {vds}")
                nodes = [f"d{index}{twin}"] + [f"n{index}{twin}_{k}" for k in range(1, count)] + [f"s{index}"]
                for k in range(count):
                    body.append(f"Xm{index}{twin}_{k} {nodes[k]} g{index} {nodes[k + 1]} 0 {model} w={WIDTH} "
                                f"l={info['unit_length']} ad={area:.3f} as={area:.3f} pd={perimeter:.3f} "
                                f"ps={perimeter:.3f}")
                instances.append([f"m.xm{index}{twin}_{k}.m{model}" for k in range(count)])
            # the drain-side device is the one in saturation, the source-side one sets the threshold
            top = instances[0][0]
            bottom = instances[0][-1]
            top_source = f"v({nodes_of(index, count)})"
            vectors = [f"vdrain{index}a#branch", f"vdrain{index}b#branch", f"@{top}[vdsat]", f"@{bottom}[vth]",
                       top_source] + [f"@{inner}[cgg]" for inner in instances[0]]
            probes.append((count * info["unit_length"], vsb, vectors))
            index += 1
    body.append(".control")
    body.append("set num_threads=1")
    body.append("save " + " ".join(v for _, _, vectors in probes for v in vectors))
    body.append(f"dc Vsweep {info['vgs_start']} {VGS_STOP} {VGS_STEP}")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    body.append(f"wrdata {outfile} " + " ".join(v for _, _, vectors in probes for v in vectors))
    body.append(".endc")
    body.append(".end")
    return "\n".join(body) + "\n", probes


def nodes_of(index, count):
    """Source node of the drain-side device of a stack (the stack's source when it is one device)."""
    return f"n{index}a_1" if count > 1 else f"s{index}"


def stack_rows(vgs, vsb, columns):
    """Table rows of one stack from its sweep: the currents of the stack and its twin, the drain-side
    device's vdsat, the source-side device's threshold, the top device's source voltage and each cgg."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[0] < 6 or columns.shape[1] != len(vgs) or len(vgs) < 3:
        raise ValueError(f"stack sweep: {columns.shape} columns for {len(vgs)} gate voltages")
    if not np.all(np.isfinite(columns)):
        raise ValueError("stack sweep: NaN in the data")
    current = np.abs(columns[0])
    twin = np.abs(columns[1])
    vdsat_top, vth, top_source = np.abs(columns[2]), np.abs(columns[3]), columns[4]
    cgg = np.sum(np.abs(columns[5:]), axis=0)
    # gm/ID as the slope of ln(ID), exact in weak inversion
    gm = np.gradient(np.log(np.maximum(current, 1e-30)), vgs) * current
    gds = (twin - current) / VDS_STEP
    # the lower devices run in triode, so the stack saturates at their drop plus the top device's vdsat
    vdsat = (top_source - vsb) + vdsat_top
    rows = []
    for k in range(len(vgs)):
        if current[k] < 1e-12 or gm[k] <= 0:
            continue
        rows.append([vgs[k], current[k] / WIDTH, gm[k] / current[k], gm[k], gds[k], vth[k], vdsat[k], cgg[k],
                     gm[k] / (2 * math.pi * cgg[k]) if cgg[k] > 0 else 0.0,
                     gm[k] / gds[k] if gds[k] > 0 else 0.0])
    return rows


def stack_sweep(name, corner, workdir):
    data, probes = run_sweep(name, corner, workdir, stack_deck)
    vgs = data[:, 0]
    rows = []
    start = 1
    for length, vsb, vectors in probes:
        columns = data[:, start:start + len(vectors)].T
        start += len(vectors)
        rows += [[length, vsb] + row for row in stack_rows(vgs, vsb, columns)]
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


@functools.lru_cache(maxsize=None)
def load(device, corner, folder="build/gmid"):
    path = Path(folder) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid'")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        table = {name: [] for name in COLUMNS}
        for row in reader:
            for name in COLUMNS:
                table[name].append(float(row[name]))
    return {name: np.array(values) for name, values in table.items()}


def lookup(device, corner, length, vsb, gm_id, folder="build/gmid"):
    """Point of the table at the given gm/ID (moderate to strong inversion branch)."""
    table = load(device, corner, folder)
    mask = (np.isclose(table["length"], length)) & (np.isclose(table["vsb"], vsb))
    if not mask.any():
        raise ValueError(f"no sweep of {device} at L={length} um, vsb={vsb} V")
    # keep the branch above the gm/ID peak, below it leakage folds the curve back
    peak = np.argmax(np.where(mask, table["gm_id"], -1.0))
    mask &= table["vgs"] >= table["vgs"][peak]
    ratio = table["gm_id"][mask]
    order = np.argsort(ratio)
    point = {}
    for name in COLUMNS:
        point[name] = float(np.interp(gm_id, ratio[order], table[name][mask][order]))
    return point


def at_density(device, corner, length, vsb, id_um, folder="build/gmid"):
    """Point of the table at a drain current per um of width."""
    table = load(device, corner, folder)
    mask = (np.isclose(table["length"], length)) & (np.isclose(table["vsb"], vsb))
    if not mask.any():
        raise ValueError(f"no sweep of {device} at L={length} um, vsb={vsb} V")
    density = table["id_um"][mask]
    if not density.min() <= id_um <= density.max():
        raise ValueError(f"{device}: {id_um:g} A/um is outside the sweep")
    order = np.argsort(density)
    return {name: float(np.interp(math.log(id_um), np.log(density[order]), table[name][mask][order]))
            for name in COLUMNS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--devices", nargs="*", default=list(DEVICES) + list(STACKS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for device in args.devices:
            for corner in args.corners:
                if device in STACKS:
                    rows = stack_sweep(device, corner, workdir)
                else:
                    rows = sweep(device, corner, workdir)
                if not rows:
                    raise RuntimeError(f"empty table for {device} at {corner}")
                write_table(rows, out / f"{device}_{corner}.csv")
                print(f"{device} {corner}: {len(rows)} points")


if __name__ == "__main__":
    main()
