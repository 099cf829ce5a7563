"""The filter's model: the leapfrog of four non-ideal DVCCCTA integrators, solved node by node.

Each cell is the linear two-port that its benches measure (Rx, alpha, beta, gm, the excess phase as one pole,
the Z, O and Y port admittances, the rest currents, the noise densities and the response to its bias). The
top adds the kit's capacitor branches, the wire loads, REF's impedance, the 1 kOhm source and the 0.2 pF
load. With currents into a node positive, integrator k reads

    G_k(s) (v(Y1) - v(Y2)) + i_rest,k = Y_k(s) v(Z_k) - [gm(s) v(REF) in the two lossy integrators],

    G_k(s) = alpha beta / Rx / (1 + s tau),   tau = tan(lag) / (2 pi F_LAG),
    Y_k(s) = Y_cap,k(s) + s C_wire,k + the Y gates on the node + the Z port
             (+ gm(s) + the O port in the two lossy integrators, whose O is tied to Z),

and REF takes each cell's X current G_k / alpha (v(Y1) - v(Y2)) through the buffer's impedance. The six
unknowns are the VIN pin, the four states vI1, V2, vI3, VOUT, and REF.
"""

import math
from dataclasses import dataclass, field, fields

import numpy as np

from ratlaf import measure

F_LAG = 2e6          # where the cell benches read the excess phase and the gates' capacitance
F0 = 2.0e6           # the Butterworth prototype's cutoff
BOLTZMANN = 1.380649e-23
# doubly terminated Butterworth ladder, Rs = RL = 1: L1, C1, L2, C2 = 2 sin((2k - 1) pi / 8)
PROTOTYPE = tuple(2 * math.sin((2 * k - 1) * math.pi / 8) for k in range(1, 5))
LOSSY = (True, False, False, True)
NOISE_BAND = (1e3, 4e6)


class ModelError(ValueError):
    """A missing, garbled or unphysical parameter."""


def _number(params, key, where, positive=False, nonnegative=False):
    if key not in params:
        raise ModelError(f"{where}: parameter {key} is missing")
    try:
        value = float(params[key])
    except (TypeError, ValueError):
        raise ModelError(f"{where}: parameter {key} = {params[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: parameter {key} is {value}")
    if positive and value <= 0:
        raise ModelError(f"{where}: parameter {key} = {value:g} must be above zero")
    if nonnegative and value < 0:
        raise ModelError(f"{where}: parameter {key} = {value:g} must not be negative")
    return value


@dataclass
class Cell:
    """One DVCCCTA as its benches read it, SI units (Ohm, S, F, A, A/sqrt(Hz))."""
    rx: float                 # X resistance
    alpha: float              # i(Z) over i(X)
    beta: float               # v(X) - v(REF) over v(Y1) - v(Y2), X open
    lag_deg: float            # excess phase of i(Z) behind v(Y1) - v(Y2) at F_LAG, Z held
    gm: float                 # transconductance from Z to O
    gm_lag_deg: float         # its phase lag at F_LAG
    cy1: float                # Y1 gate capacitance
    cy2: float                # Y2 gate capacitance
    iz_rest: float = 0.0      # current leaving Z with every port on REF
    io_rest: float = 0.0      # current leaving O with every port on REF
    noise_freq: np.ndarray = field(default_factory=lambda: np.array(NOISE_BAND))
    noise_lossless: np.ndarray = field(default_factory=lambda: np.zeros(2))  # into Z, O on VDD
    noise_lossy: np.ndarray = field(default_factory=lambda: np.zeros(2))     # into Z tied to O
    # port admittances into the cell, complex over frequency: Z with O held at REF (lossy use), Z with O
    # on VDD (lossless use), and O with Z held
    port_freq: np.ndarray = field(default_factory=lambda: np.array(NOISE_BAND))
    yz_re: np.ndarray = field(default_factory=lambda: np.zeros(2))
    yz_im: np.ndarray = field(default_factory=lambda: np.zeros(2))
    yz_lossless_re: np.ndarray = field(default_factory=lambda: np.zeros(2))
    yz_lossless_im: np.ndarray = field(default_factory=lambda: np.zeros(2))
    yo_re: np.ndarray = field(default_factory=lambda: np.zeros(2))
    yo_im: np.ndarray = field(default_factory=lambda: np.zeros(2))
    # Z and O currents per unit share of both bias currents, complex over frequency (the DAC's noise path)
    bias_freq: np.ndarray = field(default_factory=lambda: np.array(NOISE_BAND))
    iz_bias_re: np.ndarray = field(default_factory=lambda: np.zeros(2))
    iz_bias_im: np.ndarray = field(default_factory=lambda: np.zeros(2))
    io_bias_re: np.ndarray = field(default_factory=lambda: np.zeros(2))
    io_bias_im: np.ndarray = field(default_factory=lambda: np.zeros(2))

    POSITIVE = ("rx", "alpha", "beta", "gm")
    NONNEGATIVE = ("cy1", "cy2")
    PORTS = ("yz_re", "yz_im", "yz_lossless_re", "yz_lossless_im", "yo_re", "yo_im")
    BIAS = ("iz_bias_re", "iz_bias_im", "io_bias_re", "io_bias_im")
    ARRAYS = ("noise_freq", "noise_lossless", "noise_lossy", "port_freq") + PORTS + ("bias_freq",) + BIAS
    SIGNED = PORTS + BIAS

    GRIDS = (("noise_freq", ("noise_lossless", "noise_lossy")), ("port_freq", PORTS), ("bias_freq", BIAS))

    @classmethod
    def from_dict(cls, params, where="cell"):
        values = {}
        for grid, names in cls.GRIDS:
            values.update(_on_grid(params, grid, names, where, signed=cls.SIGNED, cover=NOISE_BAND))
        for item in fields(cls):
            if item.name not in cls.ARRAYS:
                values[item.name] = _number(params, item.name, where, item.name in cls.POSITIVE,
                                            item.name in cls.NONNEGATIVE)
        return cls(**values)

    def to_dict(self):
        out = {}
        for item in fields(self):
            value = getattr(self, item.name)
            out[item.name] = [float(v) for v in value] if item.name in self.ARRAYS else float(value)
        return out

    @classmethod
    def ideal(cls, rx=10e3):
        return cls(rx=rx, alpha=1.0, beta=1.0, lag_deg=0.0, gm=1 / rx, gm_lag_deg=0.0, cy1=0.0, cy2=0.0)

    def transfer(self, s):
        """G(s): current into Z per volt of v(Y1) - v(Y2)."""
        tau = math.tan(math.radians(self.lag_deg)) / (2 * math.pi * F_LAG)
        return self.alpha * self.beta / self.rx / (1 + s * tau)

    def transconductance(self, s):
        tau = math.tan(math.radians(self.gm_lag_deg)) / (2 * math.pi * F_LAG)
        return self.gm / (1 + s * tau)

    @staticmethod
    def _table(s, grid, real, imag):
        """A complex quantity that a bench read over frequency, at s."""
        freq = abs(s) / (2 * math.pi)
        return complex(_at(freq, grid, real), _at(freq, grid, imag))

    def port(self, s, lossy):
        """Admittance that the cell puts on its own Z node: the Z port, and in a lossy cell its
        transconductor and O port as well."""
        if lossy:
            return (self._table(s, self.port_freq, self.yz_re, self.yz_im) + self.transconductance(s)
                    + self._table(s, self.port_freq, self.yo_re, self.yo_im))
        return self._table(s, self.port_freq, self.yz_lossless_re, self.yz_lossless_im)

    def bias_current(self, freq, lossy):
        """Current into the Z node per unit share of the bias currents (O joins it in a lossy cell)."""
        s = 2j * math.pi * freq
        current = self._table(s, self.bias_freq, self.iz_bias_re, self.iz_bias_im)
        if lossy:
            current += self._table(s, self.bias_freq, self.io_bias_re, self.io_bias_im)
        return current

    def noise(self, freq, lossy):
        """Noise current density into the Z node, A^2/Hz, read log-log between the bench's points."""
        density = self.noise_lossy if lossy else self.noise_lossless
        return math.exp(_at(freq, self.noise_freq, np.log(np.maximum(density, 1e-30)) * 2))


def _at(freq, grid, values):
    """A quantity that a bench read on a frequency grid, at freq, straight between points on a log axis
    (held at the grid's ends)."""
    return np.interp(math.log(max(freq, grid[0])), np.log(grid), values)


def _on_grid(params, grid, names, where, signed=(), cover=None):
    """A frequency grid and the curves read on it, checked: the grid positive and rising (and covering a
    band, if given), each curve one value a point."""
    values = {grid: _curve(params, grid, where)}
    for name in names:
        values[name] = _curve(params, name, where, signed=name in signed)
    freq = values[grid]
    for name in names:
        if values[name].shape != freq.shape:
            raise ModelError(f"{where}: {name} has {values[name].size} points for {freq.size} frequencies")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{where}: {grid} is not positive and rising")
    if cover and (freq[0] > cover[0] * 1.001 or freq[-1] < cover[1] * 0.999):
        raise ModelError(f"{where}: {grid} does not cover {cover[0]:g} to {cover[1]:g} Hz")
    return values


def _curve(params, key, where, signed=False):
    if key not in params:
        raise ModelError(f"{where}: parameter {key} is missing")
    try:
        values = np.asarray(params[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: parameter {key} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise ModelError(f"{where}: parameter {key} needs at least two points")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{where}: parameter {key} holds a NaN or infinite value")
    if not signed and np.any(values < 0):
        raise ModelError(f"{where}: parameter {key} holds a negative value")
    return values


@dataclass
class Branch:
    """An integrating capacitor with its series lead resistor (the kit's devices at the corner)."""
    c: float
    r: float = 0.0

    def admittance(self, s):
        return s * self.c / (1 + s * self.r * self.c)


@dataclass
class Top:
    """Everything on the state nodes and REF that is not a cell."""
    branches: list               # four Branch
    wires: list = field(default_factory=lambda: [0.0] * 4)
    rs: float = 1e3              # the mixer's output resistance at VIN
    cload: float = 0.0           # the next stage's gate on VOUT
    temp: float = 27.0           # for the source resistance's noise
    ref_r: float = 0.0           # the reference buffer's output, R + sL at REF; zero is an ideal REF
    ref_l: float = 0.0
    ref_wire: float = 0.0        # wiring on REF
    ref_noise_freq: np.ndarray = field(default_factory=lambda: np.array(NOISE_BAND))
    ref_noise: np.ndarray = field(default_factory=lambda: np.zeros(2))   # open-circuit noise at REF, V/sqrt(Hz)
    # the DAC's current noise as a share of the current, 1/sqrt(Hz): the part that all cells share and
    # the part of each output alone
    bias_noise_freq: np.ndarray = field(default_factory=lambda: np.array(NOISE_BAND))
    bias_common: np.ndarray = field(default_factory=lambda: np.zeros(2))
    bias_own: np.ndarray = field(default_factory=lambda: np.zeros(2))

    @classmethod
    def ideal(cls, rx=10e3, f0=F0):
        w0 = 2 * math.pi * f0
        return cls(branches=[Branch(g / (w0 * rx)) for g in PROTOTYPE])

    @classmethod
    def from_dict(cls, params, where="top"):
        try:
            branches = [Branch(_number(b, "c", f"{where} branch {k + 1}", positive=True),
                               _number(b, "r", f"{where} branch {k + 1}", nonnegative=True))
                        for k, b in enumerate(params["branches"])]
            wires = [float(w) for w in params["wires"]]
        except (KeyError, TypeError) as error:
            raise ModelError(f"{where}: missing or garbled {error}") from None
        if len(branches) != 4 or len(wires) != 4 or not all(math.isfinite(w) and w >= 0 for w in wires):
            raise ModelError(f"{where}: needs four branches and four wire loads")
        curves = {**_on_grid(params, "ref_noise_freq", ("ref_noise",), where),
                  **_on_grid(params, "bias_noise_freq", ("bias_common", "bias_own"), where)}
        return cls(branches, wires, _number(params, "rs", where, positive=True),
                   _number(params, "cload", where, nonnegative=True), _number(params, "temp", where),
                   _number(params, "ref_r", where, nonnegative=True), _number(params, "ref_l", where, nonnegative=True),
                   _number(params, "ref_wire", where, nonnegative=True), **curves)

    def to_dict(self):
        return {"branches": [{"c": b.c, "r": b.r} for b in self.branches], "wires": list(self.wires),
                "rs": self.rs, "cload": self.cload, "temp": self.temp, "ref_r": self.ref_r, "ref_l": self.ref_l,
                "ref_wire": self.ref_wire, "ref_noise_freq": [float(f) for f in self.ref_noise_freq],
                "ref_noise": [float(v) for v in self.ref_noise],
                "bias_noise_freq": [float(f) for f in self.bias_noise_freq],
                "bias_common": [float(v) for v in self.bias_common], "bias_own": [float(v) for v in self.bias_own]}

    def ref_impedance(self, s):
        return self.ref_r + s * self.ref_l

    def ref_admittance(self, s):
        z = self.ref_impedance(s)
        return 1e12 if z == 0 else 1 / z

    def ref_noise_power(self, freq):
        """Open-circuit noise of REF, V^2/Hz."""
        return _at(freq, self.ref_noise_freq, self.ref_noise ** 2)

    def bias_noise_power(self, freq):
        """The DAC's shared and own noise, each as a share of the current squared per Hz."""
        return (_at(freq, self.bias_noise_freq, self.bias_common ** 2),
                _at(freq, self.bias_noise_freq, self.bias_own ** 2))


# nodes: 0 the VIN pin, 1..4 the states vI1, V2, vI3, VOUT, 5 REF
VIN, VOUT, REF = 0, 4, 5
# which nodes each integrator's Y1 and Y2 read
INPUTS = ((0, 2), (1, 3), (2, 4), (3, REF))


class Filter:
    """The leapfrog: four cells on their nodes and REF, solved at each frequency."""

    def __init__(self, cells, top):
        if len(cells) != 4:
            raise ModelError(f"the leapfrog needs four cells, got {len(cells)}")
        self.cells = list(cells)
        self.top = top

    def matrix(self, s):
        """Nodal admittance matrix, currents into each node positive: Y v = sources."""
        y = np.zeros((6, 6), dtype=complex)
        y[VIN, VIN] += 1 / self.top.rs
        y[REF, REF] += self.top.ref_admittance(s) + s * self.top.ref_wire
        for k, cell in enumerate(self.cells):
            node = k + 1
            plus, minus = INPUTS[k]
            y[node, node] += self.top.branches[k].admittance(s) + s * self.top.wires[k] + cell.port(s, LOSSY[k])
            if LOSSY[k]:
                # O tied to Z: the transconductor's current -gm (v(Z) - v(REF)); port() holds its gm v(Z)
                y[node, REF] -= cell.transconductance(s)
            # the cell's current into its Z node, G (v(Y1) - v(Y2)), moved to the left-hand side
            g = cell.transfer(s)
            y[node, plus] -= g
            y[node, minus] += g
            # X sits on REF and draws i(X) = -beta (v(Y1) - v(Y2)) / Rx from it, that is G / alpha
            y[REF, plus] -= g / cell.alpha
            y[REF, minus] += g / cell.alpha
            # the gates load the nodes that drive them
            y[plus, plus] += s * cell.cy1
            y[minus, minus] += s * cell.cy2
        y[VOUT, VOUT] += s * self.top.cload
        return y

    def _source(self):
        source = np.zeros(6, dtype=complex)
        source[VIN] = 1 / self.top.rs    # 1 V behind the source resistance
        return source

    def response(self, freq):
        """VOUT over the VIN pin (as the benches read it), complex."""
        out = np.empty(len(freq), dtype=complex)
        for n, f in enumerate(freq):
            v = np.linalg.solve(self.matrix(2j * math.pi * f), self._source())
            out[n] = v[VOUT] / v[VIN]
        return out

    def figures(self, freq=None):
        """Cutoff, gain at 100 kHz, peaking and attenuation at 4 MHz, read as the benches read them."""
        freq = np.logspace(4, math.log10(20e6), 1331) if freq is None else np.asarray(freq)
        gain = self.gain_db(freq)
        return {"fc_hz": self.cutoff(freq, gain), "gain_db": measure.gain_at(freq, gain, 100e3),
                "peak_db": measure.peaking(freq, gain), "atten_4mhz_db": measure.attenuation(freq, gain, 4e6)}

    def gain_db(self, freq):
        return 20 * np.log10(np.abs(self.response(freq)))

    def cutoff(self, freq, gain, reference=100e3, drop=3.01):
        """The -3.01 dB point of the continuous response, bracketed on the grid and halved to 1 ppm."""
        coarse = measure.cutoff(freq, gain, reference, drop)
        level = float(self.gain_db([reference])[0]) - drop
        low, high = coarse / 1.01, coarse * 1.01
        if not self.gain_db([low])[0] > level >= self.gain_db([high])[0]:
            return coarse
        while high / low > 1 + 1e-6:
            middle = math.sqrt(low * high)
            if self.gain_db([middle])[0] > level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def noise_density(self, freq):
        """Output noise density at VOUT, V/sqrt(Hz): each cell's noise current through its transimpedance,
        the source resistance's and REF's noise, and the DAC's through each cell's bias."""
        kt4 = 4 * BOLTZMANN * (self.top.temp + 273.15)
        total = np.zeros(len(freq))
        for n, f in enumerate(freq):
            z = np.linalg.inv(self.matrix(2j * math.pi * f))
            # the source resistance's noise current 4kT/Rs into the VIN pin
            power = abs(z[VOUT, VIN]) ** 2 * kt4 / self.top.rs
            # REF's open-circuit noise behind its impedance
            power += abs(z[VOUT, REF]) ** 2 * self.top.ref_noise_power(f) * abs(self.top.ref_admittance(2j * math.pi * f)) ** 2
            # the DAC's noise moves each cell's Z current through its bias: the shared part adds up
            # in voltage, each output's own part in power
            common, own = self.top.bias_noise_power(f)
            through = [z[VOUT, k + 1] * cell.bias_current(f, LOSSY[k]) for k, cell in enumerate(self.cells)]
            power += abs(sum(through)) ** 2 * common + sum(abs(t) ** 2 for t in through) * own
            for k, cell in enumerate(self.cells):
                power += abs(z[VOUT, k + 1]) ** 2 * cell.noise(f, LOSSY[k])
            total[n] = power
        return np.sqrt(total)

    def noise(self, band=NOISE_BAND, points=50):
        """Output noise integrated over the band, Vrms, on `points` a decade like the transistor bench."""
        count = int(round(points * math.log10(band[1] / band[0]))) + 1
        freq = np.logspace(math.log10(band[0]), math.log10(band[1]), count)
        return float(math.sqrt(np.trapezoid(self.noise_density(freq) ** 2, freq)))

    def offset(self):
        """VOUT - VIN at DC (VIN on REF) from the cells' rest currents, V."""
        y = self.matrix(0.0).real
        rest = np.zeros(6)
        for k, cell in enumerate(self.cells):
            # currents that leave the cell at Z (and at O, tied to Z in the lossy cells) enter the node
            rest[k + 1] = cell.iz_rest + (cell.io_rest if LOSSY[k] else 0.0)
        return float(np.linalg.solve(y, rest)[VOUT])


def ideal(rx=10e3):
    return Filter([Cell.ideal(rx) for _ in range(4)], Top.ideal(rx))


def butterworth(freq, f0=F0, gain=0.5):
    """The ideal fourth-order Butterworth, as a complex response."""
    s = 1j * np.asarray(freq) / f0
    # poles at angles 112.5 and 157.5 degrees
    den = (s ** 2 + 2 * math.sin(math.pi / 8) * s + 1) * (s ** 2 + 2 * math.sin(3 * math.pi / 8) * s + 1)
    return gain / den
