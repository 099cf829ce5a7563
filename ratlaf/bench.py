"""Command benches of the filter: each trims the part first, then simulates its own deck at the picked code."""

import argparse
import json
import math
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ratlaf import measure, model, spice, trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "ratlaf.sp"
LADDER = ROOT / "cells" / "ratlaf_ladder.sp"
CORE = ROOT / "cells" / "dvcccta_core.sp"
PINS = ROOT / "benches" / "pins.sp"
SIM_TIMEOUT = 900


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no data."""


class Corner:
    """Where a bench runs: signoff's header and netlist, its folder, supply and temperature."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        self.name = environ.get("SIGNOFF_CORNER", "corner")
        self.seed = environ.get("SIGNOFF_SEED", "")
        # a bench may run a sampled row on the I path alone (see testbench)
        self.one_path = False

    @property
    def sampled(self):
        """Whether signoff switched the models' mismatch on for this run."""
        text = self.header.read_text()
        switch = re.findall(r"(?m)^\.param MC_MM_SWITCH=(\d)", text)
        if len(switch) != 1:
            raise SimulationError(f"{self.header} sets MC_MM_SWITCH {len(switch)} times, expected once")
        return switch[0] == "1"

    def header_at(self, temp):
        """The header with another temperature, for a trim taken at 27 C."""
        text = self.header.read_text()
        changed, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise SimulationError(f"{self.header} has {count} .temp lines, expected one")
        path = self.folder / f"header_{temp:g}C.spice"
        path.write_text(changed)
        return path


RIN = 1e3        # the mixer's output resistance
CLOAD = 0.2e-12  # the next stage's gate


# Newton's method alone does not find the filter's operating point (the ladders' states are set only through
# the integrators' loops). Source stepping finds it in 9 to 28 s a point on the macro and in 3 to 6 s on the
# I path alone. So a bench finds the I path's operating point once, by source stepping at code 32, and every
# deck starts from it as nodesets (copied onto both paths for the macro): Newton then converges in about 15
# iterations at any code. Where it does not, ngspice falls back to source stepping. KLU breaks .noise, so a
# noise deck keeps the default solver.
STEPPED = {False: ".options klu noopiter gminsteps=-1", True: ".options noopiter gminsteps=-1"}
SEEDED = {False: ".options klu gminsteps=-1", True: ".options gminsteps=-1"}
# At ngspice's default reltol of 1e-3 the operating point leaves cutoffs up to 0.18 % off (ss_cold, code 9),
# as much as a tenth of the tuning step. At 1e-5 they read within 10 Hz of 1e-6; source stepping fails there,
# so only a seeded deck asks for it. A transient keeps its own, looser tolerance.
OP_RELTOL = 1e-5
TRAN_RELTOL = 1e-3


def testbench(corner, header=None, vin="DC {vcm} AC 1", netlist=None, noise=False, seed=None,
              one_path=None, code=32, reltol=OP_RELTOL):
    """Pin drive and load of the macro, as the chip drives it; the I path is measured (vin, vout), and the
    Q path's input sits at VCM through the same 1 kOhm (vinq, voutq).

    With one_path (by default the corner's) the deck holds the I path alone on the shared DAC, for sampled
    rows whose figure the Q path cannot bear on: the DAC's Q outputs then sink their currents from VDD.
    A seed is a nodeset file that the operating point starts from, to the given reltol. A deck sets its first
    code as a parameter."""
    header = header or corner.header
    one_path = corner.one_path if one_path is None else one_path
    lines = [
        f".include {header}",
        f".include {netlist or corner.netlist}",
        f".include {TOP}",
        f".include {PINS}",
        f".param code={checked_code(code)}",
        "* mixer output, 1 kOhm",
        f"Vin vin_source 0 {vin}",
        f"Rin vin_source vin {RIN:g}",
        "* next stage's gate",
        f"Cload vout 0 {CLOAD:g}",
    ]
    if one_path:
        lines += [
            "* the I path alone on the shared DAC",
            "Xdac iref d0 d1 d2 d3 d4 d5 ibi1 ibi2 ibi3 ibi4 idi1 idi2 idi3 idi4",
            "+ vdd vdd vdd vdd vdd vdd vdd vdd ibufi vdd vdd 0 bias_dac",
            "Xbufi vcm refi ibufi vdd 0 vcm_buf",
            "Xi vin vout refi ibi1 ibi2 ibi3 ibi4 idi1 idi2 idi3 idi4 vdd 0 ratlaf_ladder",
        ]
    else:
        lines += [
            "* quiet Q input and its load",
            "Vinq vinq_source 0 DC {vcm} AC 0",
            f"Rinq vinq_source vinq {RIN:g}",
            f"Cloadq voutq 0 {CLOAD:g}",
            "Xlpf vin vinq vout voutq vcm iref d0 d1 d2 d3 d4 d5 vdd 0 ratlaf",
        ]
    if seed is None:
        lines.append(STEPPED[noise])
    else:
        lines += [f"{SEEDED[noise]} reltol={reltol:g}", f".include {seed}"]
    return "\n".join(lines)


def read_operating_point(path):
    """Node voltages of an ASCII raw file holding one operating point; device-internal nodes left out."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path.name} is not an ASCII raw file") from None
    if points != 1:
        raise SimulationError(f"{path.name}: {points} points, expected one operating point")
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(names) != count or len(fields) != count + 1:
        raise SimulationError(f"{path.name}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise SimulationError(f"{path.name}: a value is not a number") from None
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def macro_nodesets(voltages):
    """The macro's node voltages guessed from the one-path deck's: each I node stands for itself and for its
    Q twin (the DAC's Q outputs included, which the one-path deck ties to VDD)."""
    guess = {}
    for node, value in voltages.items():
        outputs = re.fullmatch(r"xdac\.x(ib|id)q(\d)", node)
        if node.startswith("xi."):
            guess[f"xlpf.{node}"] = guess[f"xlpf.xq.{node[3:]}"] = value
        elif node.startswith("xbufi."):
            guess[f"xlpf.{node}"] = guess[f"xlpf.xbufq.{node[6:]}"] = value
        elif outputs:
            twin = f"xdac.x{outputs[1]}i{outputs[2]}"
            if twin not in voltages:
                raise SimulationError(f"operating point: {node} has no I twin {twin}")
            guess[f"xlpf.{node}"] = voltages[twin]
        elif node.startswith("xdac."):
            guess[f"xlpf.{node}"] = value
        elif re.fullmatch(r"(ib|id)i\d", node):
            guess[f"xlpf.{node}"] = guess[f"xlpf.{node[:2]}q{node[3:]}"] = value
        elif node in ("refi", "ibufi"):
            guess[f"xlpf.{node}"] = guess[f"xlpf.{node[:-1]}q"] = value
        elif node in ("vin", "vout"):
            guess[node] = guess[f"{node}q"] = value
        elif "." in node:
            raise SimulationError(f"operating point: no place in the macro for {node}")
        else:
            guess[node] = value
    return guess


SEED_CODE = 32
# Nodes left free: the code's own, since held near another code's levels a DAC branch that the new code turns
# off keeps Newton from converging, and the sources' own nodes, since one between two sources (the two
# tones) has no diagonal in KLU's matrix, and ngspice then stops with "out of memory".
FREE_NODES = re.compile(r"\w+_source|d\d|xdac\.bit\d")


# Where source stepping fails, ngspice falls back on a short transient, which can stop before the filter has
# settled; the macro also has a false DC solution with VOUT near 0 V. A seed that far off is refused.
SEED_VOUT_WINDOW = 0.2
SEED_REF_WINDOW = 0.05


def check_seed(voltages, name):
    try:
        vout, ref, vcm = voltages["vout"] - voltages["vcm"], voltages["refi"] - voltages["vcm"], voltages["vcm"]
    except KeyError as missing:
        raise SimulationError(f"{name}: no {missing.args[0]} in the operating point") from None
    if abs(vout) > SEED_VOUT_WINDOW or abs(ref) > SEED_REF_WINDOW:
        raise SimulationError(f"{name}: VOUT - VCM {1000 * vout:.1f} mV and REF - VCM {1000 * ref:.1f} mV at "
                              f"VCM {vcm:.3f} V, so the one-path operating point is not the filter's")


def start_point(corner, header=None, netlist=None, one_path=None):
    """The nodeset file that a deck on this header and netlist starts from, the macro's or the I path's alone.
    The one-path operating point behind it is found once per bench, header and netlist."""
    header, netlist = Path(header or corner.header), Path(netlist or corner.netlist)
    one_path = corner.one_path if one_path is None else one_path
    points = corner.__dict__.setdefault("seed_points", {})
    files = corner.__dict__.setdefault("seed_files", {})
    if (header, netlist) not in points:
        name = f"seed_{len(points)}"
        control = ["set filetype=ascii", "op", f"write {name}.raw"]
        run(corner, name, testbench(corner, header, netlist=netlist, one_path=True, code=SEED_CODE),
            "\n".join(control))
        points[header, netlist] = corner.folder / f"{name}.raw"
    if (header, netlist, one_path) not in files:
        raw = points[header, netlist]
        voltages = {node: value for node, value in read_operating_point(raw).items()
                    if not FREE_NODES.fullmatch(node)}
        check_seed(voltages, raw.name)
        guess = voltages if one_path else macro_nodesets(voltages)
        path = raw.with_name(f"{raw.stem}_{'one_path' if one_path else 'macro'}.nodeset")
        path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in guess.items()))
        files[header, netlist, one_path] = path
    return files[header, netlist, one_path]


def checked_code(code):
    try:
        code = operator.index(code)
    except TypeError:
        raise SimulationError(f"code {code!r} is not a whole number") from None
    if not 0 <= code <= 63:
        raise SimulationError(f"code {code} is outside 0 to 63")
    return code


def code_pins(code, vdd):
    """Control lines that put another code on the D pins' sources, for a session over several codes; each
    analysis then starts again from the deck's nodesets. A reset would load the whole circuit again."""
    code = checked_code(code)
    return [f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]


def run(corner, name, body, control):
    """Writes and runs one deck in the bench's folder; returns its log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return ngspice(corner, deck)


def read_columns(path, columns):
    """Columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise SimulationError(f"{path.name}: {data.shape} values, expected {columns} columns")
    return data


def ac_gain(corner, name, codes, start, stop, per_decade, header=None):
    """Gain in dB from the VIN pin to VOUT at each code, in one ngspice session (one mismatch sample)."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for count, code in enumerate(codes):
        control += [*(code_pins(code, corner.vdd) if count else []), f"ac dec {per_decade} {start} {stop}",
                    "let gain = vdb(vout) - vdb(vin)", f"wrdata {name}_{code}.dat gain"]
    body = testbench(corner, header, seed=start_point(corner, header), code=codes[0])
    run(corner, name, body, "\n".join(control))
    responses = {}
    for code in codes:
        data = read_columns(corner.folder / f"{name}_{code}.dat", 2)
        responses[code] = (data[:, 0], data[:, 1])
    return responses


def trim_part(corner, header=None):
    """Reads the three trim codes like the tester, returns the picked code or the reason it was refused."""
    responses = ac_gain(corner, "trim_read", trim.CODES, "100k", "10meg", 50, header)
    table = trim.write_table(responses)
    (corner.folder / "trim_table.csv").write_text(table)
    try:
        result = trim.trim(table)
    except trim.TrimError as error:
        return None, str(error)
    return result.code, ""


def refused(reason, flags=("peak_ok",)):
    """A part that the trim refuses is a failed part in every sampled row."""
    print(f"# failed part: {reason}")
    for flag in flags:
        print(f"{flag} = 0")
    return 0


# the trimmed part's response that rows cutoff, atten_4mhz, peaking and stopband read, and the Q path's
TRIMMED_SWEEP = ("10k", "100meg", 100)
STOPBAND = (12e6, 100e6)
IQ_BAND = (100e3, 1.5e6)
IRR_LIMITS_DB = {"irr_ok": 20.0, "irr30_ok": 30.0}
TRIM_FLAGS = ("peak_ok", *IRR_LIMITS_DB)


def trimmed_response(corner, code):
    return ac_gain(corner, "trimmed", [code], *TRIMMED_SWEEP)[code]


def path_responses(corner, code):
    """Complex responses of the I path (VINI to VOUTI) and of the Q path (VINQ to VOUTQ) at one code, from one
    AC analysis with both inputs driven, the Q input in quadrature.

    Both paths share one operating point and one sweep. A path's leak into the other
    output lies more than 100 dB under its own tone (row crosstalk), and in quadrature it moves the other
    path's response by less than 1e-5 of its size."""
    start, stop, per_decade = TRIMMED_SWEEP
    control = ["set wr_singlescale", "set wr_vecnames", "alter vinq acmag = 1", "alter vinq acphase = 90",
               f"ac dec {per_decade} {start} {stop}",
               "let h_i = v(vout)/v(vin)", "let h_q = v(voutq)/v(vinq)", "wrdata paths.dat h_i h_q"]
    body = testbench(corner, seed=start_point(corner), code=code)
    run(corner, "paths", body, "\n".join(control))
    data = read_columns(corner.folder / "paths.dat", 5)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def decibels(h):
    return 20 * np.log10(np.abs(h))


def trimmed_code(corner):
    """The code that the trim picks, for a bench that has no figure to give a refused part."""
    code, reason = trim_part(corner)
    if code is None:
        raise SimulationError(f"the trim refused the part, so it has no trimmed code: {reason}")
    return code


def bench_trim(corner):
    code, reason = trim_part(corner)
    if code is None:
        return refused(reason, TRIM_FLAGS)
    freq, h_i, h_q = path_responses(corner, code)
    gain, q_gain = decibels(h_i), decibels(h_q)
    try:
        fc = measure.cutoff(freq, gain)
    except measure.MeasureError as error:
        return refused(f"response at code {code}: {error}", TRIM_FLAGS)
    peak = measure.peaking(freq, gain)
    passband = measure.gain_at(freq, gain, 100e3)
    irr = measure.image_rejection(freq, h_i, h_q, *IQ_BAND)
    print(f"code = {code}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"atten_4mhz_db = {measure.attenuation(freq, gain, 4e6):.3f}")
    print(f"peak_db = {peak:.4f}")
    print(f"peak_ok = {1 if peak <= 1.0 else 0}")
    print(f"stop_db = {measure.rejection(freq, gain, passband, *STOPBAND):.2f}")
    print(f"q_fc_mhz = {measure.cutoff(freq, q_gain) / 1e6:.4f}")
    print(f"q_gain_db = {measure.gain_at(freq, q_gain, 100e3):.3f}")
    if math.isinf(irr):
        print("# the two paths' responses are equal: no image")
    else:
        print(f"irr_db = {irr:.2f}")
    for flag, limit in IRR_LIMITS_DB.items():
        print(f"{flag} = {1 if irr >= limit else 0}")
    return 0


def transient(corner, name, code, vin, stop, step, nodes):
    # tighter tolerance, so the solver's own error stays under -70 dB of the tone
    body = testbench(corner, vin=vin, seed=start_point(corner), code=code, reltol=1e-4)
    control = [f"tran {step} {stop} 0 {step}", "set wr_singlescale",
               "set wr_vecnames", f"wrdata {name}.dat " + " ".join(f"v({node})" for node in nodes)]
    run(corner, name, body, "\n".join(control))
    data = read_columns(corner.folder / f"{name}.dat", 1 + len(nodes))
    return data[:, 0], [data[:, 1 + k] for k in range(len(nodes))]


THD_FREQ = 300e3
THD_OUT_PP = 0.100
THD_TRIES = 4
THD_LIMIT_DB = -40.0
# the specification's cutoff window, which a trimmed part of the sampled rows must land in
CUTOFF_WINDOW_HZ = (1.92e6, 2.08e6)
# the cutoff and the gain at 300 kHz, at the density of the trim bench's own sweep
TRIM_CHECK_SWEEP = ("100k", "10meg", 100)
# the flags of the thd bench's sampled rows, each failed for a part that gives no THD
THD_FLAGS = ("thd_ok", "trimmed_ok")


def bench_thd(corner):
    # Forty samples of two transients each on the whole macro would not fit CI's time, and the quiet Q
    # path reaches the I path's THD only through the shared DAC's bias, which one path keeps.
    corner.one_path = corner.sampled
    if corner.one_path:
        print("# mismatch sample: the I path alone on the shared DAC")
    code, reason = trim_part(corner)
    if code is None:
        return refused(reason, THD_FLAGS)
    # three periods to settle and four read, at a 20 ns step: on the extracted core this reads the same THD
    # within 0.01 dB as a 10 ns step (ss_cold sample 7 and ff_hot), which in turn read nine periods at 5 ns
    # within 0.01 dB
    periods = 4
    stop = 7 / THD_FREQ

    # the trimmed part's cutoff, and a first amplitude from its own small-signal gain, so that one
    # transient mostly lands within 1%
    freq, gain = ac_gain(corner, "thd_gain", [code], *TRIM_CHECK_SWEEP)[code]
    try:
        fc = measure.cutoff(freq, gain)
    except measure.MeasureError as error:
        return refused(f"response at code {code}: {error}", THD_FLAGS)
    amplitude = THD_OUT_PP / 2 / 10 ** (measure.gain_at(freq, gain, THD_FREQ) / 20)
    for attempt in range(THD_TRIES):
        vin = f"DC {{vcm}} SIN({{vcm}} {amplitude:.6g} {THD_FREQ:g})"
        time, (vout,) = transient(corner, f"thd_{attempt}", code, vin, stop, 20e-9, ["vout"])
        out, _phase = measure.tone(time, vout, THD_FREQ, periods)
        if abs(2 * out / THD_OUT_PP - 1) <= 0.01:
            print(f"code = {code}")
            print(f"fc_mhz = {fc / 1e6:.4f}")
            print(f"trimmed_ok = {1 if CUTOFF_WINDOW_HZ[0] <= fc <= CUTOFF_WINDOW_HZ[1] else 0}")
            print(f"vin_pp_mv = {2000 * amplitude:.2f}")
            print(f"vout_pp_mv = {2000 * out:.2f}")
            thd = measure.thd(time, vout, THD_FREQ, periods)
            print(f"thd_db = {thd:.2f}")
            print(f"thd_ok = {1 if thd <= THD_LIMIT_DB else 0}")
            print(f"thd_runs = {attempt + 1}")
            return 0
        amplitude *= THD_OUT_PP / (2 * out)
    raise SimulationError(f"output did not reach {1000 * THD_OUT_PP:g} mVpp within 1% in {THD_TRIES} runs")


def output_noise(corner, code, name="noise"):
    """Output noise from 1 kHz to 4 MHz, Vrms; the density is left in NAME_density.dat."""
    # KLU breaks .noise, so this deck keeps ngspice's default solver
    control = ["noise v(vout) Vin dec 50 1k 4meg",
               "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}_density.dat onoise_spectrum",
               "setplot noise2", "print onoise_total"]
    body = testbench(corner, noise=True, seed=start_point(corner), code=code)
    log = run(corner, name, body, "\n".join(control))
    match = re.search(r"(?m)^onoise_total\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"{name}: onoise_total missing from the log")
    return float(match.group(1))


def bench_noise(corner):
    # The supply rejection and the trimmed offset ride on this bench's trim: each trim of the macro costs
    # three operating points, and CI's time has no room for two more trims at every corner.
    code, reason = trim_part(corner)
    if code is None:
        return refused(reason)
    vn = output_noise(corner, code)
    print(f"code = {code}")
    print(f"vn_uvrms = {vn * 1e6:.2f}")
    supply_figures(corner, code)
    offset_figures(corner, code)
    return 0


PASS_FREQ = 300e3
STOP_FREQ = 8e6


def two_tones(corner, netlist=None, seed=None, code=32):
    """The testbench with 100 mVpp at 300 kHz and 100 mVpp at 8 MHz in series at the VIN source."""
    vin = f"DC {{vcm}} SIN({{vcm}} 0.05 {PASS_FREQ:g})"
    body = testbench(corner, vin=vin, netlist=netlist, seed=seed, code=code, reltol=TRAN_RELTOL)
    body += f"\nVstop vin_source vin_tone SIN(0 0.05 {STOP_FREQ:g})"
    # the 8 MHz source sits between the 300 kHz source and the 1 kOhm; a testbench without that resistor
    # line would leave it hanging, so the change must happen exactly once
    return replace_once(body, r"^Rin vin_source vin \S+$", f"Rin vin_tone vin {RIN:g}", "two tones")


def bench_tones(corner):
    code, reason = trim_part(corner)
    if code is None:
        return refused(reason)
    # 300 kHz and 8 MHz share a 10 us period, measured after 5 us of settling: at ss_cold the tones read
    # within 0.001 dB of a 10 us settling, and the Q output's leaks within 0.5 dB
    body = two_tones(corner, seed=start_point(corner), code=code)
    control = ["tran 2n 15u 0 2n", "set wr_singlescale",
               "set wr_vecnames", "wrdata tones.dat v(vin) v(vout) v(voutq)"]
    run(corner, "tones", body, "\n".join(control))
    data = read_columns(corner.folder / "tones.dat", 4)
    time, vin_pin, vout, voutq = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    window = 10e-6
    pass_in, _ = measure.tone(time, vin_pin, PASS_FREQ, PASS_FREQ * window)
    pass_out, _ = measure.tone(time, vout, PASS_FREQ, PASS_FREQ * window)
    stop_out, _ = measure.tone(time, vout, STOP_FREQ, STOP_FREQ * window)
    # the same two tones reach the quiet Q output only through the shared supply, DAC and VCM
    leaks = [measure.tone(time, voutq, freq, freq * window)[0] for freq in (PASS_FREQ, STOP_FREQ)]
    print(f"code = {code}")
    print(f"pass_db = {20 * math.log10(pass_out / pass_in):.3f}")
    print(f"stop_db = {20 * math.log10(pass_out / stop_out):.2f}")
    print(f"xtalk_300khz_db = {20 * math.log10(pass_out / leaks[0]):.2f}")
    print(f"xtalk_8mhz_db = {20 * math.log10(pass_out / leaks[1]):.2f}")
    print(f"xtalk_db = {20 * math.log10(pass_out / measure.worst(leaks, lowest=False)):.2f}")
    return 0


TUNE_CODES = range(64)


def bench_tune(corner):
    # The I path alone on the shared DAC: the Q path bears on the cutoff only through the DAC, whose Q outputs
    # still sink their currents, and the 64 codes on the whole macro would not fit CI's time.
    corner.one_path = True
    # 200 points a decade read each cutoff to 0.01 %, so a 3 % step reads true
    responses = ac_gain(corner, "tune", list(TUNE_CODES), "100k", "5meg", 200)
    cutoffs = [measure.cutoff(*responses[code]) for code in TUNE_CODES]
    span, step = measure.span_and_step(list(TUNE_CODES), cutoffs)
    (corner.folder / "tune_fc.csv").write_text(
        "code,fc_hz\n" + "".join(f"{code},{fc:.6g}\n" for code, fc in zip(TUNE_CODES, cutoffs)))
    print(f"fc_code0_mhz = {cutoffs[0] / 1e6:.4f}")
    print(f"fc_code63_mhz = {cutoffs[-1] / 1e6:.4f}")
    print(f"span_pct = {span:.3f}")
    print(f"step_pct = {step:.3f}")
    return 0


TRIM_TEMP = 27.0


def bench_drift(corner):
    code, reason = trim_part(corner, corner.header_at(TRIM_TEMP))
    if code is None:
        return refused(reason)
    freq, gain = ac_gain(corner, "drifted", [code], "10k", "20meg", 100)[code]
    fc = measure.cutoff(freq, gain)
    print(f"code = {code}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"fc_dev_pct = {100 * abs(fc / trim.TARGET_HZ - 1):.3f}")
    return 0


PSRR_BAND = (10e3, 2e6)
PSRR_HIGH = 10e6


def supply_figures(corner, code):
    """Prints the passband gain and the supply rejection at one code."""
    freq, gain = ac_gain(corner, "psrr_signal", [code], "10k", "20meg", 50)[code]
    passband = measure.gain_at(freq, gain, 100e3)

    # the supply source alone carries the AC, VIN sits at VCM
    control = ["set wr_singlescale", "set wr_vecnames", "alter vsupply acmag = 1", "ac dec 50 10k 20meg",
               "let supply = vdb(vout) - vdb(vdd_source)", "wrdata psrr_supply.dat supply"]
    body = testbench(corner, vin="DC {vcm}", seed=start_point(corner), code=code)
    run(corner, "psrr_supply", body, "\n".join(control))
    data = read_columns(corner.folder / "psrr_supply.dat", 2)
    supply_freq, supply = data[:, 0], data[:, 1]

    print(f"gain_db = {passband:.3f}")
    print(f"supply_10khz_db = {measure.gain_at(supply_freq, supply, 10e3):.2f}")
    print(f"psrr_db = {measure.rejection(supply_freq, supply, passband, *PSRR_BAND):.2f}")
    print(f"psrr_10mhz_db = {measure.rejection(supply_freq, supply, passband, PSRR_HIGH, PSRR_HIGH):.2f}")


def offset_figures(corner, code):
    """Prints VOUT - VCM at one code from an operating point."""
    control = ["op", "let vos_mv = (v(vout) - v(vcm)) * 1000",
               'echo "vos_mv = $&vos_mv"']
    body = testbench(corner, vin="DC {vcm}", seed=start_point(corner), code=code)
    log = run(corner, "offset_op", body, "\n".join(control))
    values = printed(log)
    if "vos_mv" not in values:
        raise SimulationError("offset_op: vos_mv was not printed")
    print(f"vos_mv = {values['vos_mv']:.3f}")


# devices of each cell that must stay saturated; the lower two of each native stack and the DVCC's zero
# device run in triode by design and are left out, and so does the TA of a lossless cell, whose output is tied to VDD.
# The native diode of the bottom Z cascode's replica stack is left out too: a diode-connected native reads
# as triode once its VT goes negative (ff_hot), which only moves the copy's drain by a few mV.
TA_DEVICES = {"xm_taz": "nfet_01v8_lvt", "xm_taref": "nfet_01v8_lvt", "xmp_ta1": "pfet_01v8_lvt",
              "xmp_ta2": "pfet_01v8_lvt", "xmn_tacz": "nfet_01v8_lvt", "xmn_tacr": "nfet_01v8_lvt",
              "xmp_tac1": "pfet_01v8", "xmp_tac2": "pfet_01v8"}
LOSSY_CELLS = (1, 4)
HEADROOM_DEVICES = {
    "xmp_ib": "pfet_01v8_lvt", "xmp_ib1": "pfet_01v8_lvt", "xmp_ibref": "pfet_01v8_lvt",
    "xmn_ibstack": "nfet_01v8_lvt", "xmn_ibref": "nfet_01v8_lvt", "xmn_ib1": "nfet_01v8_lvt",
    "xmn_ib2": "nfet_01v8_lvt", "xmn_fold": "nfet_01v8_lvt",
    "xmn_diode": "nfet_03v3_nvt", "xmp_diode": "pfet_01v8_lvt",
    "xmn_follow": "nfet_03v3_nvt", "xmp_follow": "pfet_01v8_lvt",
    "xmp_fref": "pfet_01v8", "xmp_fold1": "pfet_01v8", "xmp_fold2": "pfet_01v8", "xmp_cg": "pfet_01v8",
    "xmn_fd": "nfet_01v8_lvt", "xmn_fz": "nfet_01v8_lvt",
    "xmn_bot1": "nfet_01v8_lvt", "xmn_bot2": "nfet_01v8_lvt",
    "xmp_fc": "pfet_01v8", "xmn_cgsf": "nfet_03v3_nvt", "xmp_cgr": "pfet_01v8", "xmn_cgs": "nfet_01v8_lvt",
    "xmn_fdc": "nfet_01v8_lvt", "xmn_fzc": "nfet_01v8_lvt",
    "xmn_b2c": "nfet_03v3_nvt", "xmp_bsi": "pfet_01v8_lvt", "xmn_bdr": "nfet_01v8_lvt",
    "xmp_tacb": "pfet_01v8", "xmn_tacs": "nfet_01v8_lvt",
    "xm_y1": "nfet_01v8_lvt", "xm_xf": "nfet_01v8_lvt", "xm_y2": "nfet_01v8_lvt", "xm_ref": "nfet_01v8_lvt",
    "xmp_load1": "pfet_01v8_lvt", "xmp_load2": "pfet_01v8_lvt", "xmp_out": "pfet_01v8_lvt",
    "xmn_taila1": "nfet_01v8_lvt", "xmn_taila2": "nfet_01v8_lvt", "xmn_tailb1": "nfet_01v8_lvt",
    "xmn_tailb2": "nfet_01v8_lvt", "xmn_sink": "nfet_01v8_lvt",
    "xmp_idref": "pfet_01v8_lvt", "xmp_zrep": "pfet_01v8_lvt", "xmn_zbias": "nfet_01v8_lvt",
}
HEADROOM_CODE = 63


def device_vectors():
    names, vectors = [], []
    for cell in range(1, 5):
        devices = {**HEADROOM_DEVICES, **TA_DEVICES} if cell in LOSSY_CELLS else HEADROOM_DEVICES
        for device, model in devices.items():
            base = f"@m.xlpf.xi.xi{cell}.xcore.{device}.msky130_fd_pr__{model}"
            names.append(f"I{cell}.{device}")
            vectors += [f"{base}[vds]", f"{base}[vdsat]"]
    return names, vectors


def margins(corner, name, body, analysis):
    """Smallest saturation margin of the listed devices over one analysis of a deck."""
    names, vectors = device_vectors()
    control = ["save " + " ".join(vectors), analysis,
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(vectors)]
    run(corner, name, body, "\n".join(control))
    data = read_columns(corner.folder / f"{name}.dat", 1 + len(vectors))
    if data.shape[1] != 1 + len(vectors):
        raise SimulationError(f"{name}.dat: {data.shape[1]} columns, expected {1 + len(vectors)}")
    return measure.saturation_margin(names, data[:, 1::2], data[:, 2::2])


def with_schematic(netlist_text, cell, schematic_text):
    """The netlist with one cell's subcircuit (an extraction, say) replaced by its schematic."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?")
    found = pattern.findall(netlist_text)
    if len(found) != 1 or len(pattern.findall(schematic_text)) != 1:
        raise SimulationError(f"expected one .subckt {cell} in the netlist and in its schematic")
    return pattern.sub(lambda _: schematic_text.strip() + "\n", netlist_text)


def bench_headroom(corner):
    code = trimmed_code(corner)
    # The extraction renumbers devices, so the margins read the core's schematic, at the code that the
    # trim picked on the netlist that signoff gave.
    netlist = corner.folder / "schematic_core.spice"
    netlist.write_text(with_schematic(corner.netlist.read_text(), "dvcccta_core", CORE.read_text()))
    print("# saturation margins of the dvcccta_core schematic")
    # the THD tone at its input level and the two tones at the trimmed code, then code 63 at rest
    start_from = start_point(corner, netlist=netlist)
    thd_tone = testbench(corner, vin=f"DC {{vcm}} SIN({{vcm}} {THD_OUT_PP:g} {THD_FREQ:g})", netlist=netlist,
                         seed=start_from, code=code, reltol=TRAN_RELTOL)
    tones = two_tones(corner, netlist, start_from, code)
    at_rest = testbench(corner, netlist=netlist, seed=start_from, code=HEADROOM_CODE, reltol=TRAN_RELTOL)
    readings = [
        ("THD tone", margins(corner, "headroom_thd", thd_tone, "tran 5n 8u 0 5n")),
        ("two tones", margins(corner, "headroom_tones", tones, "tran 2n 5u 0 2n")),
        (f"code {HEADROOM_CODE}", margins(corner, "headroom_top", at_rest, "tran 10n 1u")),
    ]
    for case, (margin, device) in readings:
        print(f"# {case}: {1000 * margin:.1f} mV at {device}")
    print(f"code = {code}")
    print(f"margin_mv = {1000 * measure.worst([margin for _, (margin, _) in readings]):.1f}")
    return 0


# ---- the model's bench: the cell benches at the picked code's bias, the model beside the transistors ----
CELL_BENCHES = ROOT / "benches" / "cell"
MODEL_CELL_DECKS = ("rx", "ports", "noise")
DAC_DEVICE = "@m.xlpf.xdac.xc{pin}.msky130_fd_pr__nfet_01v8_lvt[id]"
DAC_PINS = {f"{kind}_{path}": [f"{kind}{path}{k}" for k in range(1, 5)] for path in "iq" for kind in ("ib", "id")}
DAC_BUFFER = "@m.xlpf.xdac.xncb{path}.msky130_fd_pr__nfet_03v3_nvt[id]"
REF_PORT = ROOT / "benches" / "blocks" / "ref_port.sp"


def with_corner(text, header, netlist):
    """A deck's text with the corner's models and cells included after its title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(corner, name, text):
    """Writes a whole deck, the corner's includes added, into the bench's folder and runs it."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(with_corner(text, corner.header, corner.netlist))
    return ngspice(corner, deck)


def ref_port(corner, ibuf):
    """The reference buffer's output impedance at REF (R + sL at 2 MHz) and its open-circuit noise."""
    text = replace_once(REF_PORT.read_text(), r"^\.param ibuf=.*$", f".param ibuf={ibuf:.6e}", REF_PORT.name)
    log = run_deck(corner, "ref_port", text)
    values = printed(log)
    missing = [name for name in ("ref_r_ohm", "ref_l_nh") if name not in values]
    if missing:
        raise SimulationError(f"ref_port: {', '.join(missing)} not printed")
    noise = read_columns(corner.folder / "ref_noise", 2)
    return {"ref_r": values["ref_r_ohm"], "ref_l": values["ref_l_nh"] * 1e-9,
            "ref_noise_freq": noise[:, 0], "ref_noise": noise[:, 1]}


DAC_NOISE = ROOT / "benches" / "blocks" / "dac_noise.sp"


def dac_noise(corner, code):
    """The DAC's current noise at one code as a share of its current: shared by all outputs, and each one's own."""
    text = replace_once(DAC_NOISE.read_text(), r"^\.include \$ROOT/benches/pins\.sp$", f".include {PINS}",
                        DAC_NOISE.name)
    run_deck(corner, "dac_noise", replace_once(text, r"^\.param code=32$", f".param code={code}", DAC_NOISE.name))
    whole = read_columns(corner.folder / "dac_noise", 2)
    apart = read_columns(corner.folder / "dac_noise_apart", 2)
    if whole.shape != apart.shape or not np.allclose(whole[:, 0], apart[:, 0]):
        raise SimulationError("dac_noise: the two densities are on different frequencies")
    # IB1 - IB2 holds twice one output's own noise power and none of the shared part
    own = apart[:, 1] ** 2 / 2
    return {"bias_noise_freq": whole[:, 0], "bias_common": np.sqrt(np.maximum(whole[:, 1] ** 2 - own, 0.0)),
            "bias_own": np.sqrt(own)}


def ngspice(corner, deck):
    """Runs a finished deck in the bench's folder and returns its log."""
    try:
        result = spice.run(deck, corner.folder, SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice did not finish in {SIM_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|singular matrix", log):
        raise SimulationError(f"{deck.name}: ngspice failed, see {deck.with_suffix('.log').name}")
    return log


def replace_once(text, pattern, replacement, what):
    changed, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{what}: expected one match of {pattern!r}, found {count}")
    return changed


def printed(log):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for name, value in re.findall(r"(?m)^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", log):
        values[name] = float(value)
    return values


def drive_text(ibias, idbias):
    """The cell benches' drive with its bias currents set to what the DAC gives."""
    drive = (CELL_BENCHES / "drive.sp").read_text()
    drive = replace_once(drive, r"^\.param ibias=.*$", f".param ibias={ibias:.6e}", "drive.sp")
    drive = replace_once(drive, r"^\.param idbias=.*$", f".param idbias={idbias:.6e}", "drive.sp")
    # the DAC current read in the top already holds what its output resistance adds, so the
    # bench's 10 MOhm stand-ins would count it twice
    for pin in ("ib", "id"):
        drive = replace_once(drive, rf"^R{pin} {pin} 0 10Meg$", f"* R{pin}: in the measured DAC current",
                             "drive.sp")
    return drive


def cell_deck_text(bench, code, ibias, idbias, header, netlist):
    """The text of a cell bench under benches/cell/ at one code, its bias currents set to the DAC's there."""
    text = (CELL_BENCHES / f"{bench}.sp").read_text()
    text = replace_once(text, r"^\.include \$ROOT/benches/cell/drive\.sp$", drive_text(ibias, idbias),
                        f"{bench}.sp")
    text = replace_once(text, r"^set codes = \( 0 32 63 \)$", f"set codes = ( {code} )", f"{bench}.sp")
    return with_corner(text, header, netlist)


def cell_deck(corner, bench, code, ibias, idbias):
    """Runs a cell bench at one code's bias; returns its figures at that code, the suffix taken off."""
    deck = corner.folder / f"cell_{bench}.sp"
    deck.write_text(cell_deck_text(bench, code, ibias, idbias, corner.header, corner.netlist))
    log = ngspice(corner, deck)
    suffix = f"_{code}"
    return {name[:-len(suffix)]: value for name, value in printed(log).items() if name.endswith(suffix)}


def dac_currents(corner, code):
    """The DAC's sixteen cell currents and the two buffers' at one code, from the macro's operating point:
    ib_i, id_i, ib_q and id_q (four each, cells 1 to 4), ibuf_i and ibuf_q."""
    vectors = {key: [DAC_DEVICE.format(pin=pin) for pin in pins] for key, pins in DAC_PINS.items()}
    vectors.update({f"ibuf_{path}": [DAC_BUFFER.format(path=path)] for path in "iq"})
    control = ["op"]
    control += [f"print {vector}" for group in vectors.values() for vector in group]
    log = run(corner, "dac_op", testbench(corner, seed=start_point(corner), code=code), "\n".join(control))
    currents = {}
    for key, group in vectors.items():
        values = []
        for vector in group:
            match = re.search(rf"(?m)^{re.escape(vector)}\s*=\s*([-+0-9.eE]+)", log)
            if not match:
                raise SimulationError(f"dac_op: {vector} missing from the log")
            values.append(float(match.group(1)))
        if not all(value > 0 for value in values):
            raise SimulationError(f"dac_op: a DAC output current is not positive: {key} {values}")
        currents[key] = values if key.startswith(("ib_", "id_")) else values[0]
    return currents


def top_passives(corner):
    """The top's four capacitor branches at the corner (a series R and C at 2 MHz) and its state wire loads."""
    text = LADDER.read_text()
    lines = ["* the top's capacitor branches alone, each driven at its top", f".include {corner.header}"]
    for k in range(1, 5):
        resistor = re.search(rf"(?m)^XRC{k} \S+ \S+ \S+ (sky130\S+ .*)$", text)
        capacitor = re.search(rf"(?m)^XC{k} \S+ \S+ (sky130\S+ .*)$", text)
        if not resistor or not capacitor:
            raise SimulationError(f"{LADDER.name}: branch {k} (XRC{k}, XC{k}) not found")
        lines += [f"Vb{k} b{k} 0 DC 0 AC 1", f"XRC{k} b{k} m{k} 0 {resistor.group(1)}",
                  f"XC{k} m{k} 0 {capacitor.group(1)}"]
    control = ["ac lin 1 2meg 2meg"]
    for k in range(1, 5):
        control += [f"let z{k} = -1/i(vb{k})", f"let r{k} = real(z{k})",
                    f"let c{k} = -1/(2*pi*2e6*imag(z{k}))", f"print r{k} c{k}"]
    log = run(corner, "passives", "\n".join(lines), "\n".join(control))
    values = printed(log)
    branches = []
    for k in range(1, 5):
        if f"r{k}" not in values or f"c{k}" not in values:
            raise SimulationError(f"passives: branch {k} not printed")
        branches.append({"r": values[f"r{k}"], "c": values[f"c{k}"]})
    wires = []
    for node in ("VI1", "V2", "VI3", "VOUT", "REF"):
        match = re.search(rf"(?m)^Cw_\w+ {node} VSS ([0-9.]+)f$", text)
        if not match:
            raise SimulationError(f"{LADDER.name}: no wire load on {node}")
        wires.append(float(match.group(1)) * 1e-15)
    return branches, wires[:4], wires[4]


def port_tables(folder, code):
    """The ports bench's admittances over frequency, into each port (the sources read the current out)."""
    z = read_columns(folder / f"yz_{code}", 5)
    o = read_columns(folder / f"yo_{code}", 3)
    if z.shape[0] != o.shape[0] or not np.allclose(z[:, 0], o[:, 0]):
        raise SimulationError("cell ports: the Z and O admittances are on different frequencies")
    return {"port_freq": z[:, 0], "yz_re": -z[:, 1], "yz_im": -z[:, 2], "yz_lossless_re": -z[:, 3],
            "yz_lossless_im": -z[:, 4], "yo_re": -o[:, 1], "yo_im": -o[:, 2]}


def small_signal_parameters(corner, code, ibias, idbias):
    """The model's parameters of one cell at one code's bias from the rx and ports benches: all but noise."""
    rx = cell_deck(corner, "rx", code, ibias, idbias)
    ports = cell_deck(corner, "ports", code, ibias, idbias)
    try:
        params = {
            "rx": rx["rx_kohm"] * 1e3, "alpha": rx["alpha"], "beta": rx["beta"], "lag_deg": rx["cell_lag_deg"],
            "gm": rx["gm_us"] * 1e-6, "gm_lag_deg": rx["gm_lag_deg"],
            "cy1": ports["cy1_ff"] * 1e-15, "cy2": ports["cy2_ff"] * 1e-15,
            "iz_rest": ports["iz_rest_na"] * 1e-9, "io_rest": ports["io_rest_na"] * 1e-9,
        }
    except KeyError as missing:
        raise SimulationError(f"cell benches at code {code}: {missing.args[0]} was not printed") from None
    params.update(port_tables(corner.folder, code))
    bias = read_columns(corner.folder / f"bias_{code}", 5)
    params.update(bias_freq=bias[:, 0], iz_bias_re=bias[:, 1], iz_bias_im=bias[:, 2], io_bias_re=bias[:, 3],
                  io_bias_im=bias[:, 4])
    return params


def cell_parameters(corner, code, ibias, idbias):
    """The model's parameters of one cell at one code's bias, from the cell benches."""
    params = small_signal_parameters(corner, code, ibias, idbias)
    cell_deck(corner, "noise", code, ibias, idbias)
    lossless = read_columns(corner.folder / f"noise_z_{code}", 2)
    lossy = read_columns(corner.folder / f"noise_zo_{code}", 2)
    if lossless.shape != lossy.shape or not np.allclose(lossless[:, 0], lossy[:, 0]):
        raise SimulationError("cell noise: the two densities are on different frequencies")
    params.update(noise_freq=lossless[:, 0], noise_lossless=lossless[:, 1], noise_lossy=lossy[:, 1])
    return params


def model_at(corner, code):
    """The model of the part at one corner and code: the DAC's currents from the top, the cell benches at
    that bias (one cell for all four), the top's passives, REF and the DAC's noise."""
    currents = dac_currents(corner, code)
    ib, idd, ibuf = currents["ib_i"], currents["id_i"], currents["ibuf_i"]
    ibias, idbias = float(np.mean(ib)), float(np.mean(idd))
    spread = 100 * (max(ib + idd) - min(ib + idd)) / ibias
    cell = model.Cell.from_dict(cell_parameters(corner, code, ibias, idbias), "cell")
    branches, wires, ref_wire = top_passives(corner)
    top = model.Top.from_dict({"branches": branches, "wires": wires, "rs": RIN, "cload": CLOAD,
                               "temp": corner.temp, "ref_wire": ref_wire, **ref_port(corner, ibuf),
                               **dac_noise(corner, code)})
    return model.Filter([cell] * 4, top), ibias, idbias, ibuf, spread


def bench_model(corner):
    code, reason = trim_part(corner)
    if code is None:
        # The cell's figures still mean something at the code that the fit picks when only the curve's
        # shape was refused, and the termination row is what shows why.
        try:
            code = trim.fit_table((corner.folder / "trim_table.csv").read_text()).code
        except trim.TrimError as error:
            raise SimulationError(f"the trim refused the part and its fit picks no code: {error}") from None
        print(f"# the trim refused the part ({reason}); compared at code {code}, which its fit picks")
    # the transistors at the picked code, to 100 MHz for the datasheet's curve
    freq, gain = ac_gain(corner, "transistors", [code], "10k", "100meg", 100)[code]
    fc = measure.cutoff(freq, gain)
    vn = output_noise(corner, code, "transistor_noise")
    lpf, ibias, idbias, ibuf, spread = model_at(corner, code)
    cell, top = lpf.cells[0], lpf.top
    figures = lpf.figures()
    model_freq = np.logspace(4, 8, 401)
    np.savetxt(corner.folder / "model_response.dat",
               np.column_stack([model_freq, lpf.gain_db(model_freq)]), header="frequency gain_db", comments="")
    noise_freq = np.logspace(3, math.log10(4e6), 183)
    np.savetxt(corner.folder / "model_noise_density.dat",
               np.column_stack([noise_freq, lpf.noise_density(noise_freq)]), header="frequency vn_density",
               comments="")
    (corner.folder / "model_params.json").write_text(json.dumps(
        {"corner": corner.name, "code": code, "ibias": ibias, "idbias": idbias, "cell": cell.to_dict(),
         "top": top.to_dict()}, indent=1))
    print("# cell benches run at the picked code: " + ", ".join(MODEL_CELL_DECKS) + "; REF from " + REF_PORT.name
          + ", the DAC's noise from " + DAC_NOISE.name)
    print(f"# DAC at code {code}: IB {ibias * 1e6:.4f} uA, ID {idbias * 1e6:.4f} uA, outputs within {spread:.3f} %,"
          f" IBUF {ibuf * 1e6:.3f} uA")
    print(f"# REF: {top.ref_r:.1f} Ohm + {top.ref_l * 1e6:.2f} uH")
    print(f"# cell: Rx {cell.rx / 1e3:.4f} kOhm, alpha {cell.alpha:.4f}, beta {cell.beta:.4f}, "
          f"gm Rx {cell.gm * cell.rx:.4f}, lag {cell.lag_deg:.3f} deg")
    print(f"code = {code}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"model_fc_mhz = {figures['fc_hz'] / 1e6:.4f}")
    print(f"fc_err_pct = {100 * abs(figures['fc_hz'] / fc - 1):.3f}")
    print(f"gain_db = {measure.gain_at(freq, gain, 100e3):.3f}")
    print(f"model_gain_db = {figures['gain_db']:.3f}")
    print(f"peak_db = {measure.peaking(freq, gain):.3f}")
    print(f"model_peak_db = {figures['peak_db']:.3f}")
    print(f"atten_4mhz_db = {measure.attenuation(freq, gain, 4e6):.3f}")
    print(f"model_atten_4mhz_db = {figures['atten_4mhz_db']:.3f}")
    print(f"vn_uvrms = {vn * 1e6:.2f}")
    print(f"model_vn_uvrms = {lpf.noise() * 1e6:.2f}")
    print(f"model_vos_mv = {lpf.offset() * 1e3:.3f}")
    print(f"gm_rx = {cell.gm * cell.rx:.4f}")
    # a lossy integrator's DC gain is alpha beta / (gm Rx); the ladder's unit terminations want it at one
    print(f"term_ratio = {cell.gm * cell.rx / (cell.alpha * cell.beta):.4f}")
    return 0


BENCHES = {"trim": bench_trim, "thd": bench_thd, "noise": bench_noise, "tones": bench_tones,
           "drift": bench_drift, "headroom": bench_headroom, "model": bench_model, "tune": bench_tune}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        return BENCHES[args.bench](corner)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
