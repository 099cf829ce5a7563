"""Long records from the model, too long for CI: THD against output level, the cutoff against temperature
after one trim at 27 C, and the peaking yield and the I/Q image rejection at ss_cold from mismatch samples of
the cell benches.

Each record reads one signoff run of the filter (its model bench's folder at each corner: header, netlist
with the extracted core, trimmed code and parameters) and writes CSV files for the datasheet. Every task
runs in its own folder with one ngspice thread, and the mismatch samples use fixed seeds.
"""

import argparse
import csv
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ratlaf import bench, measure, model, post

CORNERS = ("tt", "ss_cold", "ff_hot")
THD_FREQ = 300e3
LEVELS_MVPP = (50, 75, 100, 150, 200, 250, 300, 400)
HARMONICS = 5
TEMPS = (-20, 0, 27, 50, 85)
YIELD_CORNER = "ss_cold"
YIELD_PARTS = 40
DAC_SEED = 5000     # part p draws its DAC and top at seed DAC_SEED + p
CELL_SEED = 10000   # and its cell k (1..4) at seed CELL_SEED + 4 p + k
IQ_DAC_SEED = 6000  # an I/Q part p draws its DAC and top at IQ_DAC_SEED + p
IQ_CELL_SEED = 20000  # and its cell k (1..4 on I, 5..8 on Q) at IQ_CELL_SEED + 8 p + k
IQ_BAND = (100e3, 1.5e6)
IQ_POINTS = 60
IRR_LIMIT_DB = 20.0
IRR_STRETCH_DB = 30.0
PATHS = ("i", "q")


class RecordError(RuntimeError):
    """A record that cannot be made from the run."""


def corner_of(run, name, folder, temp=None, seed=None):
    """A bench corner from the run's model folder, optionally at another temperature or mismatch seed."""
    run, folder = run.resolve(), folder.resolve()
    source = run / "model" / name
    header = source / "header.spice"
    netlist = source / "cells.spice"
    for path in (header, netlist, source / "model_params.json"):
        if not path.exists():
            raise RecordError(f"{path} is missing: run 'signoff run signoff/ratlaf.toml' first")
    text = header.read_text()
    vdd = re.search(r"(?m)^\.param vdd=([0-9.]+)", text)
    base_temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    if not vdd or not base_temp:
        raise RecordError(f"{header}: no vdd or temperature")
    folder.mkdir(parents=True, exist_ok=True)
    if temp is not None:
        text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    if seed is not None:
        text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
        if switched != 1 or seeded != 1:
            raise RecordError(f"{header}: cannot switch mismatch on")
    local = folder / "header.spice"
    local.write_text(text)
    environ = {"SIGNOFF_HEADER": str(local), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
               "SIGNOFF_VDD": vdd.group(1), "SIGNOFF_TEMP": str(temp if temp is not None else base_temp.group(1)),
               "SIGNOFF_CORNER": name}
    return bench.Corner(environ)


def run_params(run, name):
    return json.loads((run / "model" / name / "model_params.json").read_text())


def filter_of(params):
    return model.Filter([model.Cell.from_dict(params["cell"])] * 4, model.Top.from_dict(params["top"]))


# ---- THD against output level ----

def sine_source(name, node, phasor, freq=THD_FREQ):
    """An ngspice source of VCM plus Re(P exp(j w t)) = |P| sin(w t + arg P + 90 degrees)."""
    return (f"{name} {node} 0 DC {{vcm}} SIN({{vcm}} {abs(phasor):.6e} {freq:g} 0 0 "
            f"{math.degrees(np.angle(phasor)) + 90:.4f})")


def distortion(lpf, fundamental, currents, freq=THD_FREQ):
    """THD, HD2 and HD3 in dB at VOUT from each cell's harmonic currents into its node.

    currents maps the harmonic n to four complex peak currents (cells I1..I4); fundamental is VOUT's peak."""
    out = {}
    for n, cells in currents.items():
        if len(cells) != 4:
            raise RecordError(f"harmonic {n}: {len(cells)} cell currents, expected 4")
        injected = np.zeros(6, dtype=complex)
        injected[1:5] = cells
        out[n] = np.linalg.solve(lpf.matrix(2j * math.pi * n * freq), injected)[model.VOUT]
    if fundamental <= 0 or 2 not in out or 3 not in out:
        raise RecordError("distortion needs a fundamental and harmonics 2 and 3")
    total = math.sqrt(sum(abs(v) ** 2 for v in out.values()))
    return (20 * math.log10(max(total, 1e-300) / fundamental), 20 * math.log10(max(abs(out[2]), 1e-300) / fundamental),
            20 * math.log10(max(abs(out[3]), 1e-300) / fundamental))


def harmonic_deck(corner, code, ibias, idbias, drives, stop):
    """The four cells with their Y1, Y2 and Z driven as the model's linear solution places them at 300 kHz
    (O tied to Z in the lossy ones, to VDD in the lossless ones); the Z sources read each cell's current."""
    lines = ["Ratlaf DVCCCTA cells driven as the filter model places them at 300 kHz",
             bench.drive_text(ibias, idbias), f".param code={code}", ".options reltol=1e-4"]

    saved = []
    for k, (y1, y2, z) in enumerate(drives, start=1):
        # the first cell takes the drive's own bias sources
        ib, idd = ("ib", "id") if k == 1 else (f"ib_{k}", f"id_{k}")
        out = f"z_{k}" if model.LOSSY[k - 1] else "vdd"
        lines += [sine_source(f"Vy1_{k}", f"y1_{k}", y1),
                  sine_source(f"Vy2_{k}", f"y2_{k}", y2) if y2 is not None else f"Vy2_{k} y2_{k} ref 0",
                  sine_source(f"Vz_{k}", f"z_{k}", z),
                  f"Xc_{k} y1_{k} y2_{k} ref z_{k} {out} ref {ib} {idd} vdd 0 xf_{k} xf_{k} dvcccta_core"]
        if k > 1:
            lines += [f"Iib_{k} ib_{k} 0 {{ibias}}", f"Iid_{k} id_{k} 0 {{idbias}}"]
        saved.append(f"i(vz_{k})")
    control = ["set num_threads=1", "save " + " ".join(f"vz_{k}#branch" for k in range(1, 5)),
               f"tran 5n {stop:.6g} 0 5n", "set wr_singlescale", "set wr_vecnames",
               "wrdata harmonics " + " ".join(saved)]
    bench.run_deck(corner, "harmonics", "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return bench.read_columns(corner.folder / "harmonics", 1 + len(saved))


def thd_task(run, name, level_mvpp, folder):
    """THD at VOUT at one output level: the cells' harmonic currents, read with every port swinging as the
    linear ladder has it, pass through the ladder at each harmonic's frequency."""
    params = run_params(run, name)
    lpf = filter_of(params)
    corner = corner_of(run, name, folder)
    w = 2 * math.pi * THD_FREQ
    gain = lpf.response([THD_FREQ])[0]
    amplitude = level_mvpp / 2000 / abs(gain)
    source = np.zeros(6, dtype=complex)
    source[model.VIN] = amplitude / lpf.top.rs
    nodes = np.linalg.solve(lpf.matrix(1j * w), source)
    drives = []
    for k in range(4):
        plus, minus = model.INPUTS[k]
        drives.append((nodes[plus], None if minus == model.REF else nodes[minus], nodes[k + 1]))
    periods = 4
    data = harmonic_deck(corner, params["code"], params["ibias"], params["idbias"], drives,
                         (periods + 2) / THD_FREQ)
    time = data[:, 0]
    phasors = [post.phasors(time, data[:, 1 + k], THD_FREQ, periods, HARMONICS) for k in range(4)]
    currents = {n: [phasors[k][n - 1] for k in range(4)] for n in range(2, HARMONICS + 1)}
    fundamental = abs(nodes[model.VOUT])
    thd, hd2, hd3 = distortion(lpf, fundamental, currents)
    return {"corner": name, "vout_pp_mv": level_mvpp, "vout_pp_model_mv": 2000 * fundamental,
            "thd_db": thd, "hd2_db": hd2, "hd3_db": hd3}


# ---- cutoff against temperature, trimmed once at 27 C ----

def drift_code(run, name):
    """The code that the drift bench's trim at 27 C picked at this corner."""
    folders = sorted((run / "drift").glob(f"{name}_temp_*"))
    codes = set()
    for folder in folders:
        match = re.search(r"(?m)^code = (\d+)$", (folder / "command.log").read_text())
        if match:
            codes.add(int(match.group(1)))
    if len(codes) != 1:
        raise RecordError(f"drift bench at {name}: expected one code trimmed at 27 C, found {sorted(codes)}")
    return codes.pop()


def drift_task(run, name, temp, code, folder):
    """The model's cutoff at one temperature, at the code that the 27 C trim picked."""
    corner = corner_of(run, name, folder, temp=temp)
    lpf = bench.model_at(corner, code)[0]
    fc = lpf.figures()["fc_hz"]
    return {"corner": name, "temp": temp, "code": code, "fc_mhz": fc / 1e6,
            "fc_dev_pct": 100 * abs(fc / model.F0 - 1)}


# ---- peaking yield at ss_cold from mismatch samples ----

def yield_task(run, part, folder):
    """One sampled part at ss_cold: its DAC currents, and each of its four cells from its own seed."""
    params = run_params(run, YIELD_CORNER)
    code, top = params["code"], model.Top.from_dict(params["top"])
    nominal = params["cell"]
    top_corner = corner_of(run, YIELD_CORNER, folder / "dac", seed=DAC_SEED + part)
    currents = bench.dac_currents(top_corner, code)
    ib, idd = currents["ib_i"], currents["id_i"]
    cells = []
    for k in range(4):
        corner = corner_of(run, YIELD_CORNER, folder / f"cell{k + 1}", seed=CELL_SEED + 4 * part + k + 1)
        # the sample's own small-signal parameters; noise plays no part in the peaking, so it stays nominal
        cell = dict(nominal)
        cell.update(bench.small_signal_parameters(corner, code, ib[k], idd[k]))
        cells.append(model.Cell.from_dict(cell, f"part {part} cell {k + 1}"))
    figures = model.Filter(cells, top).figures()
    return {"part": part, "peak_db": figures["peak_db"], "fc_mhz": figures["fc_hz"] / 1e6,
            "rx_spread_pct": 100 * (max(c.rx for c in cells) / min(c.rx for c in cells) - 1),
            "lag_max_deg": max(c.lag_deg for c in cells)}


# ---- I/Q image rejection at ss_cold from mismatch samples ----

def path_currents(dac):
    """The DAC's cell currents of each path, (IB1..4, ID1..4), from its operating point at one code."""
    if not isinstance(dac, dict):
        raise RecordError(f"the DAC's operating point is a {type(dac).__name__}, not the macro's currents "
                          "by path (ib_i, id_i, ib_q, id_q, ibuf_i, ibuf_q)")
    paths = {}
    for path in PATHS:
        currents = []
        for pin in ("ib", "id"):
            key = f"{pin}_{path}"
            if key not in dac:
                raise RecordError(f"the DAC's operating point has no {key}")
            try:
                values = [float(v) for v in dac[key]]
            except (TypeError, ValueError):
                raise RecordError(f"the DAC's {key} is not a list of numbers: {dac[key]!r}") from None
            if len(values) != 4 or not all(math.isfinite(v) and v > 0 for v in values):
                raise RecordError(f"the DAC's {key} needs four positive currents: {values}")
            currents.append(values)
        paths[path] = tuple(currents)
    return paths


def iq_task(run, part, folder):
    """One sampled I/Q part at ss_cold: one DAC draw biases both paths, each of the eight cells comes from
    its own seed at its own DAC currents, and REF of each path is the nominal top's."""
    params = run_params(run, YIELD_CORNER)
    code, nominal = params["code"], params["cell"]
    top_corner = corner_of(run, YIELD_CORNER, folder / "dac", seed=IQ_DAC_SEED + part)
    currents = path_currents(bench.dac_currents(top_corner, code))
    freq = np.geomspace(*IQ_BAND, IQ_POINTS)

    responses, cutoffs = {}, {}
    for n, path in enumerate(PATHS):
        ib, idd = currents[path]
        cells = []
        for k in range(4):
            seed = IQ_CELL_SEED + 8 * part + 4 * n + k + 1
            corner = corner_of(run, YIELD_CORNER, folder / f"{path}_cell{k + 1}", seed=seed)
            # noise plays no part in the match, so it stays nominal
            cell = dict(nominal)
            cell.update(bench.small_signal_parameters(corner, code, ib[k], idd[k]))
            cells.append(model.Cell.from_dict(cell, f"part {part} {path.upper()} cell {k + 1}"))
        lpf = model.Filter(cells, model.Top.from_dict(params["top"]))
        responses[path] = lpf.response(freq)
        cutoffs[path] = lpf.figures()["fc_hz"] / 1e6

    irr = measure.image_rejection(freq, responses["i"], responses["q"], *IQ_BAND)
    return {"part": part, "irr_db": irr, "irr_ok": int(irr >= IRR_LIMIT_DB),
            "irr30_ok": int(irr >= IRR_STRETCH_DB), "fc_i_mhz": cutoffs["i"], "fc_q_mhz": cutoffs["q"]}


def iq_notes(rows):
    count = len(rows)
    return [f"irr_ok share = {sum(r['irr_ok'] for r in rows) / count:.3f} of {count} parts "
            f"(at least {IRR_LIMIT_DB:g} dB)",
            f"irr30_ok share = {sum(r['irr30_ok'] for r in rows) / count:.3f} of {count} parts "
            f"(at least {IRR_STRETCH_DB:g} dB)"]


def write(path, rows, notes=()):
    if not rows:
        raise RecordError(f"{path.name}: no rows")
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by python -m ratlaf.records from {RUN_NOTE}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
        for note in notes:
            handle.write(f"# {note}\n")


RUN_NOTE = "the filter's signoff run"


def call(job):
    function, args = job
    return function(*args)


def main(argv=None):
    global RUN_NOTE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/ratlaf/spec", type=Path)
    parser.add_argument("--out", default="build/records", type=Path)
    parser.add_argument("--jobs", default=6, type=int)
    parser.add_argument("--parts", default=YIELD_PARTS, type=int)
    parser.add_argument("records", nargs="*", default=["thd", "drift", "yield", "iq"])
    args = parser.parse_args(argv)
    RUN_NOTE = f"the run in {args.run}"
    work = args.out / "runs"

    def jobs(record):
        if record == "thd":
            return [(thd_task, (args.run, name, level, work / f"thd_{name}_{level}"))
                    for name in CORNERS for level in LEVELS_MVPP]
        if record == "drift":
            return [(drift_task, (args.run, name, temp, drift_code(args.run, name), work / f"drift_{name}_{temp}"))
                    for name in CORNERS for temp in TEMPS]
        if record == "yield":
            return [(yield_task, (args.run, part, work / f"yield_{part}")) for part in range(1, args.parts + 1)]
        if record == "iq":
            return [(iq_task, (args.run, part, work / f"iq_{part}")) for part in range(1, args.parts + 1)]
        raise RecordError(f"no record named {record}: thd, drift, yield or iq")

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for record in args.records:
                rows = list(pool.map(call, jobs(record)))
                notes = iq_notes(rows) if record == "iq" else []
                write(args.out / f"{record}.csv", rows, notes)
                print(f"{record}: {len(rows)} rows in {args.out / (record + '.csv')}")
                for note in notes:
                    print(f"{record}: {note}")
    except (RecordError, bench.SimulationError, measure.MeasureError, model.ModelError, post.PostError,
            KeyError, OSError) as error:
        print(f"records: {error!r}" if isinstance(error, KeyError) else f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
