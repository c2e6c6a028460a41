import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from .figures import ELECTRON_FC, charge_fc, edge_time, enc_electrons, pulse_peak
from .waves import MeasureError, read_table, read_wrdata, reached_end

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "channel.osdi"

COMPARED_FC = [10, 50, 100]
FIT_FC = 25
SWING_FC = 150
TRANSISTOR_FC = sorted(COMPARED_FC + [FIT_FC, SWING_FC])
STRIPS_PF = (20, 10)
STOP = 2e-6
TRAN_COLUMNS = ["v(edge)", "i(vinj)", "v(xdut.csa_out)", "v(shaper_out)"]

# bands of the fits; above 100 MHz the followers' own poles show
CSA_BAND = (100.0, 50e6)
SHAPER_LOW_BAND = (100.0, 1e6)
CSA_WINDOW = (-20e-9, 1500e-9)
SHAPE_WINDOW = (-20e-9, 300e-9)
NOISE_BAND = (10.0, 10e9)

# a limiter that does not compress is written with this swing
NO_COMPRESSION_V = 100.0


def read_complex(path, names, min_rows=10):
    """Read complex vectors of an AC wrdata file: frequency, then a real and an imaginary column each."""
    header, rows = read_table(path, min_rows)
    data = {"frequency": rows[:, 0]}
    for name in names:
        index = [i for i, column in enumerate(header) if column == name.lower()]
        if len(index) != 2 or index[1] != index[0] + 1:
            raise MeasureError(f"{path}: {name} is not a pair of real and imaginary columns")
        data[name] = rows[:, index[0]] + 1j * rows[:, index[1]]
    if np.any(np.diff(data["frequency"]) <= 0):
        raise MeasureError(f"{path}: frequency column is not increasing")
    return data


# block transfer functions

@dataclass
class Csa:
    """Transimpedance from the charge current to csa_out."""

    gain: float  # V/C
    tau_reset: float
    tau_rise: float

    def response(self, s):
        return self.gain * self.tau_reset / ((1 + s * self.tau_reset) * (1 + s * self.tau_rise))

    def zpk_ns(self):
        """Zeros, poles and gain with time in ns; the gain carries the 1e-18 of two poles in s."""
        return [], [-1e-9 / self.tau_reset, -1e-9 / self.tau_rise], self.gain * 1e-18 / self.tau_rise


@dataclass
class Shaper:
    """Voltage transfer from csa_out to shaper_out.

    The pole-zero network and cr pole, the cr amplifier's closed loop as a second-order
    section, the coupling to the pole level, and three equal rc poles.
    """

    gain: float
    tau_zero: float
    tau_cr: float
    tau_ac: float
    tau_rc: float
    f_amp: float
    q_amp: float

    def response(self, s):
        w = 2 * np.pi * self.f_amp
        h = self.gain * (1 + s * self.tau_zero) / (1 + s * self.tau_cr)
        h = h / (1 + s / (w * self.q_amp) + (s / w) ** 2)
        h = h * s * self.tau_ac / (1 + s * self.tau_ac)
        return h / (1 + s * self.tau_rc) ** 3

    def zpk_ns(self):
        """Zeros, poles and gain with time in ns, so that lsim stays well scaled."""
        tau_zero, tau_cr, tau_ac, tau_rc = (tau * 1e9 for tau in (self.tau_zero, self.tau_cr, self.tau_ac, self.tau_rc))
        w = 2 * np.pi * self.f_amp * 1e-9
        root = np.sqrt(complex(1 - 4 * self.q_amp**2))
        zeros = [-1 / tau_zero, 0.0]
        poles = [-1 / tau_cr, -1 / tau_ac] + [-1 / tau_rc] * 3
        poles += [w / (2 * self.q_amp) * (-1 + root), w / (2 * self.q_amp) * (-1 - root)]
        gain = self.gain * tau_zero / (tau_cr * tau_rc**3) * w * w
        return zeros, poles, gain


def _band(freq, band):
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"the response does not cover {band[0]:g} to {band[1]:g} Hz")
    return inside


def _fit(model, start, freq, measured):
    """Least squares on the complex logarithm of model over measured, with parameters in log scale."""
    s = 2j * np.pi * freq

    def residual(log_values):
        with np.errstate(all="ignore"):
            ratio = model(np.exp(log_values), s) / measured
        if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
            return np.full(2 * len(freq), 1e3)
        log_ratio = np.log(ratio)
        phase = np.angle(np.exp(1j * log_ratio.imag))
        return np.concatenate([log_ratio.real, phase])

    result = optimize.least_squares(residual, np.log(start), method="lm", max_nfev=20000)
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return np.exp(result.x), rms


def fit_csa(freq, z, tolerance=0.05):
    """Gain, reset and rise time constants of the CSA from its transimpedance."""
    inside = _band(freq, CSA_BAND)
    freq, z = freq[inside], z[inside]
    if np.real(z[0]) <= 0:
        raise MeasureError("csa_out does not follow the charge current with a positive sign")
    middle = np.argmin(np.abs(freq - 1e6))
    gain = abs(z[middle]) * 2 * np.pi * freq[middle]
    tau_reset = abs(z[0]) / gain
    values, rms = _fit(lambda p, s: Csa(*p).response(s), [gain, tau_reset, 5e-9], freq, z)
    if rms > tolerance:
        raise MeasureError(f"CSA fit leaves {rms:.3f} of log error")
    return Csa(*values), rms


def fit_shaper_low(freq, h, tolerance=0.05):
    """Pole-zero and coupling time constants from the shaper's transfer below 1 MHz.

    There the cr, amplifier and rc poles act as one short lag, fitted alongside.
    """
    inside = _band(freq, SHAPER_LOW_BAND)
    freq, h = freq[inside], h[inside]
    if np.real(h[-1]) <= 0:
        raise MeasureError("shaper_out does not follow csa_out with a positive sign")

    def low(p, s):
        gain, tau_zero, tau_ac, lag = p
        return gain * (1 + s * tau_zero) / (1 + s * lag) * s * tau_ac / (1 + s * tau_ac)

    best = None
    for tau_zero in (1e-7, 1e-6, 1e-5):
        for tau_ac in (1e-6, 1e-5, 1e-4):
            values, rms = _fit(low, [0.1, tau_zero, tau_ac, 50e-9], freq, h)
            if best is None or rms < best[1]:
                best = (values, rms)
    values, rms = best
    if rms > tolerance:
        raise MeasureError(f"shaper low-frequency fit leaves {rms:.3f} of log error")
    gain, tau_zero, tau_ac, lag = values
    # the coupling and the lag can trade places; the coupling is the long one
    if tau_ac < lag:
        gain, tau_ac, lag = gain * tau_ac / lag, lag, tau_ac
    return np.array([gain, tau_zero, tau_ac, lag]), rms


def uniform(t, v, t0, window=SHAPE_WINDOW, step=0.25e-9):
    """A waveform on a uniform grid over the window around t0, less its value just before t0."""
    grid = np.arange(t0 + window[0], t0 + window[1], step)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError("the waveform does not cover the fit window")
    return grid, np.interp(grid, t, v) - np.interp(t0 - 1e-9, t, v)


def block_output(block, grid, x):
    """Response of a block's transfer to a waveform on a uniform grid that starts at rest."""
    zeros, poles, gain = block.zpk_ns()
    _, y, _ = signal.lsim(signal.ZerosPolesGain(zeros, poles, gain), x, (grid - grid[0]) * 1e9)
    return y


def fit_csa_pulse(t, current, csa, t0, start, tolerance=0.03):
    """Gain, reset and rise of the CSA from its own pulse: csa_out against the charge current.

    The shape is a least-squares fit; the gain is then set so that the fit has the simulated peak.
    """
    grid, _ = uniform(t, current, t0, CSA_WINDOW)
    x = np.interp(grid, t, current)
    _, y = uniform(t, csa, t0, CSA_WINDOW)
    peak = np.max(y)
    if peak <= 0:
        raise MeasureError("the CSA's fit pulse has no positive peak")

    def residual(log_values):
        with np.errstate(all="ignore"):
            out = block_output(Csa(*np.exp(log_values)), grid, x)
        if not np.all(np.isfinite(out)):
            return np.full(len(grid), 1e3)
        return (out - y) / peak

    values = [start.gain, start.tau_reset, start.tau_rise]
    result = optimize.least_squares(residual, np.log(values), method="trf", diff_step=1e-3, max_nfev=2000)
    rms = float(np.sqrt(np.mean(result.fun**2)))
    if rms > tolerance:
        raise MeasureError(f"CSA pulse fit leaves {rms:.3f} of the peak")
    fitted = Csa(*np.exp(result.x))
    fitted.gain *= peak / np.max(block_output(fitted, grid, x))
    return fitted, rms


def fit_shaper_pulse(t, csa, shaper, t0, tau_zero, tau_ac, tolerance=0.03):
    """Gain, cr pole, rc poles and the cr amplifier's loop from the shaper's own pulse response.

    shaper_out is fitted against the csa_out waveform that drove it; the residual is
    taken over the window as a share of the peak. The gain is then set so that the fit
    has the simulated peak.
    """
    grid, x = uniform(t, csa, t0)
    _, y = uniform(t, shaper, t0)
    peak = np.max(y)
    if peak <= 0:
        raise MeasureError("the shaper's fit pulse has no positive peak")

    def build(values):
        gain, tau_cr, tau_rc, f_amp, q_amp = values
        return Shaper(gain, tau_zero, tau_cr, tau_ac, tau_rc, f_amp, q_amp)

    def residual(log_values):
        with np.errstate(all="ignore"):
            out = block_output(build(np.exp(log_values)), grid, x)
        if not np.all(np.isfinite(out)):
            return np.full(len(grid), 1e3)
        return (out - y) / peak

    best = None
    for tau in np.arange(5e-9, 30e-9, 1e-9):
        for q_amp in (0.5, 0.8):
            start = np.array([1.0, tau, tau, 1 / (2 * np.pi * tau), q_amp])
            out = block_output(build(start), grid, x)
            start[0] = np.dot(out, y) / np.dot(out, out)
            if not start[0] > 0:
                continue
            error = np.sqrt(np.mean(residual(np.log(start)) ** 2))
            if best is None or error < best[0]:
                best = (error, start)
    if best is None:
        raise MeasureError("no start of the shaper pulse fit has a positive gain")
    result = optimize.least_squares(residual, np.log(best[1]), method="trf", diff_step=1e-3, max_nfev=2000)
    rms = float(np.sqrt(np.mean(result.fun**2)))
    if rms > tolerance:
        raise MeasureError(f"shaper pulse fit leaves {rms:.3f} of the peak")
    fitted = build(np.exp(result.x))
    fitted.gain *= peak / np.max(block_output(fitted, grid, x))
    return fitted, rms


# noise

def fit_output_noise(freq, output, transfer, output_pole):
    """Fit the output noise density (V^2/Hz) with the model's sources.

    Through transfer (the model's, from charge current to shaper_out): a parallel
    current, and series 1/f and white noise seen through the input capacitance, so
    densities flat, rising as f and as f^2. Through output_pole (the last rc pole): a
    1/f density and a white one, from the stages after the cr network. Each point is
    weighted by its share of the output noise. Returns the five densities in that order.
    """
    inside = _band(freq, NOISE_BAND)
    freq, output, transfer, output_pole = freq[inside], output[inside], transfer[inside], output_pole[inside]
    if np.any(output <= 0):
        raise MeasureError("noise density must be positive")
    weight = output * np.gradient(np.log(freq)) * freq
    weight = np.sqrt(weight / np.sum(weight))
    gain = np.abs(transfer) ** 2
    last = np.abs(output_pole) ** 2
    basis = np.column_stack([gain, gain * freq, gain * freq**2, last / freq, last])
    scale = np.max(basis / output[:, None], axis=0)
    matrix = basis / output[:, None] / scale * weight[:, None]
    terms, _ = optimize.nnls(matrix, weight)
    terms = terms / scale
    if terms[2] <= 0:
        raise MeasureError("noise fit found no series white noise")
    return terms


def input_capacitance(tau_rise, strips):
    """Input capacitance from the CSA's rise at two strips: the rise is in proportion to c_strip + c_in."""
    (large, tau_large), (small, tau_small) = sorted(zip(strips, tau_rise), reverse=True)
    if not tau_large > tau_small > 0:
        raise MeasureError("the CSA's rise does not grow with the strip")
    c_in = (large * tau_small - small * tau_large) / (tau_large - tau_small)
    if not 0 < c_in < large:
        raise MeasureError(f"the CSA's rise gives an input capacitance of {c_in * 1e12:.3g} pF")
    return c_in


@dataclass
class Noise:
    e_white: float  # V/sqrt(Hz), input device, through c_strip + c_in
    k_flicker: float  # V^2, input device 1/f, through c_strip + c_in
    e_late: float  # V/sqrt(Hz), later stages, at csa_out
    i_parallel: float  # A/sqrt(Hz)


def series_parallel(fits, c_in, c_f):
    """Split the fitted terms of two strips into the sources of the model.

    fits maps each strip capacitance (F) to its (parallel, flicker, white) terms. The
    white term is (2 pi)^2 (e_white^2 (c_strip + c_in)^2 + e_late^2 c_f^2): the part
    that grows with the strip is the input device's, the rest comes after the CSA.
    """
    large, small = sorted(fits, reverse=True)
    span = (large + c_in) ** 2 - (small + c_in) ** 2
    white = (fits[large][2] - fits[small][2]) / span
    if white <= 0:
        raise MeasureError("series white noise does not grow with the strip")
    # a rest below zero is the fits' scatter, read as no noise after the CSA
    rest = fits[large][2] - white * (large + c_in) ** 2
    scale = (2 * math.pi) ** 2
    e_white = math.sqrt(white / scale)
    e_late = math.sqrt(max(rest, 0.0) / scale) / c_f
    k_flicker = fits[large][1] / scale / (large + c_in) ** 2
    return Noise(e_white, k_flicker, e_late, math.sqrt(fits[large][0]))


# compression

def limiter(x, swing):
    """Fourth-order soft limit of the model's output: x / (1 + (x/swing)^4)^(1/4)."""
    u = (np.asarray(x) / swing) ** 2
    return x / np.sqrt(np.sqrt(1 + u * u))


def limiter_swing(linear, actual):
    """Swing of the limiter that turns the linear peak into the one simulated."""
    if linear <= 0 or actual <= 0:
        raise MeasureError("compression needs two positive peaks")
    ratio = linear / actual
    if ratio ** 4 - 1 <= (linear / NO_COMPRESSION_V) ** 4:
        return NO_COMPRESSION_V
    return linear / (ratio**4 - 1) ** 0.25


# comparison

def peak_error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError("the transistor channel gave no positive peak")
    return 100 * (model - transistor) / transistor


def worst(errors):
    """The error of largest magnitude, keeping its sign."""
    if not errors:
        raise MeasureError("no charge was compared")
    return max(errors, key=abs)


# parameters

@dataclass
class Parameters:
    gain_csa: float
    tau_reset: float
    tau_rise: float
    gain_shaper: float
    tau_zero: float
    tau_cr: float
    tau_ac: float
    tau_rc: float
    f_amp: float
    q_amp: float
    swing_shaper: float
    baseline: float
    c_det_fit: float
    c_in: float
    e_white: float
    k_flicker: float
    e_late: float
    i_parallel: float
    k_out: float
    e_out: float

    def write(self, path):
        text = "".join(f"{item.name} {getattr(self, item.name):.9e}\n" for item in fields(self))
        Path(path).write_text(text)

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such parameter file")
        values = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: expected a name and a value")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed value {words[1]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value")
            values[words[0]] = value
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing or unknown:
            raise MeasureError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**values)

    def model_line(self, c_det=None):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        values["c_det"] = self.c_det_fit if c_det is None else c_det
        return ".model baofe channel " + " ".join(f"{name}={value:.9e}" for name, value in values.items())

    def figures(self):
        return [
            ("csa_gain_mv_fc", self.gain_csa * 1e-12),
            ("csa_tau_reset_us", self.tau_reset * 1e6),
            ("csa_tau_rise_ns", self.tau_rise * 1e9),
            ("shaper_gain", self.gain_shaper),
            ("shaper_tau_zero_us", self.tau_zero * 1e6),
            ("shaper_tau_cr_ns", self.tau_cr * 1e9),
            ("shaper_tau_ac_us", self.tau_ac * 1e6),
            ("shaper_tau_rc_ns", self.tau_rc * 1e9),
            ("shaper_amp_f_mhz", self.f_amp * 1e-6),
            ("shaper_amp_q", self.q_amp),
            ("shaper_swing_v", self.swing_shaper),
            ("baseline_v", self.baseline),
            ("input_cap_pf", self.c_in * 1e12),
            ("noise_white_nv", self.e_white * 1e9),
            ("noise_flicker_1khz_nv", math.sqrt(self.k_flicker / 1e3) * 1e9),
            ("noise_late_nv", self.e_late * 1e9),
            ("noise_parallel_fa", self.i_parallel * 1e15),
            ("noise_out_1khz_uv", math.sqrt(self.k_out / 1e3) * 1e6),
            ("noise_out_white_nv", self.e_out * 1e9),
        ]


# simulation decks, kept as plain ngspice under model/ with @name@ fields for paths and charges

DECKS = ROOT / "model"
FIELD = re.compile(r"@(\w+)@")


def deck_text(name, **values):
    """A deck of model/ with every @field@ filled; a field left empty or a value with no field fails."""
    path = DECKS / name
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    text = path.read_text()
    fields = set(FIELD.findall(text))
    if fields != set(values):
        raise MeasureError(f"{path}: fields {sorted(fields)}, values given for {sorted(values)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def write_card(parameters, folder, name, c_det=None):
    """The model card of a parameter set, as a file that a deck includes.

    The path is absolute, because ngspice runs each deck from its own folder.
    """
    path = (Path(folder) / f"{name}_card.spice").resolve()
    path.write_text(parameters.model_line(c_det) + "\n")
    return path


def run_ngspice(deck, folder, name, outputs):
    """Run one deck in folder; fail on a non-zero exit or a missing output."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {path} (see {log})")
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("Error")]
    if errors:
        raise MeasureError(f"{path}: {errors[0]} (see {log})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasureError(f"{path} wrote no {missing} (see {log})")


def write_injection(t, current, folder, name):
    """An injection current as a PWL source line of its own file, which a deck includes."""
    path = (Path(folder) / f"{name}_injection.spice").resolve()
    points = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in zip(t, current))
    path.write_text(f"iin in 0 pwl(\n{points}\n+ )\n")
    return path


class TransistorPulse:
    def __init__(self, path):
        data = read_wrdata(path, TRAN_COLUMNS)
        self.t = data["scale"]
        if not reached_end(self.t, STOP):
            raise MeasureError(f"{path}: the transient stopped short of {STOP:g} s")
        self.t0 = edge_time(self.t, data["v(edge)"])
        self.current = data["i(vinj)"]
        self.charge_fc = charge_fc(self.t, self.current)
        self.csa = data["v(xdut.csa_out)"]
        self.shaper = data["v(shaper_out)"]
        self.peak, self.peaking, self.baseline = pulse_peak(self.t, self.shaper, self.t0)


def run_model(parameters, t, current, folder, name, c_det=None):
    """The model's shaper_out for an injection current; fails unless it runs to STOP."""
    output = f"{name}.dat"
    deck = deck_text(
        "pulse.sp",
        osdi=OSDI,
        card=write_card(parameters, folder, name, c_det),
        injection=write_injection(t, current, folder, name),
        output=output,
    )
    run_ngspice(deck, folder, name, [output])
    data = read_wrdata(Path(folder) / output, ["v(shaper_out)"])
    if not reached_end(data["scale"], STOP):
        raise MeasureError(f"{name}: the model's transient stopped short")
    return data["scale"], data["v(shaper_out)"]


def model_pulse(parameters, pulse, folder, name):
    """Run the Verilog-A model on the transistor run's own injection current; return its peak."""
    t, shaper = run_model(parameters, pulse.t, pulse.current, folder, name)
    peak, peaking, _ = pulse_peak(t, shaper, pulse.t0)
    return peak, peaking


def model_noise(parameters, folder, name, c_det=None):
    output = f"{name}.dat"
    deck = deck_text("noise.sp", osdi=OSDI, card=write_card(parameters, folder, name, c_det), output=output)
    run_ngspice(deck, folder, name, [output])
    spectrum = read_wrdata(Path(folder) / output, ["onoise_spectrum"])
    return spectrum["scale"], spectrum["onoise_spectrum"]


def extract(folder):
    """Fit every parameter of the model from the transistor runs in folder."""
    folder = Path(folder)
    transfers = {}
    for strip in STRIPS_PF:
        transfers[strip] = read_complex(folder / f"ac_c{strip}.dat", ["v(xdut.csa_out)", "v(shaper_out)", "i(vinj)"])

    csas = {}
    for strip, ac in transfers.items():
        csas[strip] = fit_csa(ac["frequency"], ac["v(xdut.csa_out)"] / ac["i(vinj)"])
    nominal = transfers[STRIPS_PF[0]]
    csa, csa_rms = csas[STRIPS_PF[0]]
    small_signal_reset = csa.tau_reset
    c_in = input_capacitance([csas[strip][0].tau_rise for strip in STRIPS_PF], [strip * 1e-12 for strip in STRIPS_PF])

    low, low_rms = fit_shaper_low(nominal["frequency"], nominal["v(shaper_out)"] / nominal["v(xdut.csa_out)"])
    tau_zero, tau_ac = low[1], low[2]
    fit_pulse = TransistorPulse(folder / f"tran_q{FIT_FC}.dat")
    csa, csa_pulse_rms = fit_csa_pulse(fit_pulse.t, fit_pulse.current, fit_pulse.csa, fit_pulse.t0, csa)
    shaper, shaper_rms = fit_shaper_pulse(fit_pulse.t, fit_pulse.csa, fit_pulse.shaper, fit_pulse.t0, tau_zero, tau_ac)

    # noise is fitted at the output through the model's own transfer, so that the model
    # gives back the transistors' output noise
    noise_fits = {}
    for strip in STRIPS_PF:
        spectrum = read_wrdata(folder / f"noise_c{strip}.dat", ["onoise_spectrum"])
        freq = spectrum["scale"]
        rise = csa.tau_rise * (strip * 1e-12 + c_in) / (STRIPS_PF[0] * 1e-12 + c_in)
        strip_csa = Csa(csa.gain, csa.tau_reset, rise)
        transfer = strip_csa.response(2j * np.pi * freq) * shaper.response(2j * np.pi * freq)
        last = 1 / (1 + 2j * np.pi * freq * shaper.tau_rc)
        noise_fits[strip * 1e-12] = fit_output_noise(freq, spectrum["onoise_spectrum"] ** 2, transfer, last)
    noise = series_parallel({strip: fit[:3] for strip, fit in noise_fits.items()}, c_in, 1 / csa.gain)
    _, _, _, out_flicker, out_white = noise_fits[STRIPS_PF[0] * 1e-12]

    # compression of the shaper: its simulated peak against its linear response to the same csa_out
    large = TransistorPulse(folder / f"tran_q{SWING_FC}.dat")
    grid, x = uniform(large.t, large.csa, large.t0)
    linear = block_output(shaper, grid, x)
    swing = limiter_swing(float(np.max(linear)), large.peak)

    parameters = Parameters(
        gain_csa=csa.gain,
        tau_reset=csa.tau_reset,
        tau_rise=csa.tau_rise,
        gain_shaper=shaper.gain,
        tau_zero=shaper.tau_zero,
        tau_cr=shaper.tau_cr,
        tau_ac=shaper.tau_ac,
        tau_rc=shaper.tau_rc,
        f_amp=shaper.f_amp,
        q_amp=shaper.q_amp,
        swing_shaper=swing,
        baseline=large.baseline,
        c_det_fit=STRIPS_PF[0] * 1e-12,
        c_in=c_in,
        e_white=noise.e_white,
        k_flicker=noise.k_flicker,
        e_late=noise.e_late,
        i_parallel=noise.i_parallel,
        k_out=out_flicker,
        e_out=math.sqrt(out_white),
    )
    parameters, correction = calibrate(parameters, fit_pulse, large, folder)
    fits = [
        ("pole_zero_pct", 100 * (tau_zero / small_signal_reset - 1)),
        ("cascade_gain_correction_pct", 100 * (correction - 1)),
        ("csa_ac_fit_log_rms", csa_rms),
        ("csa_pulse_fit_rms_pct", 100 * csa_pulse_rms),
        ("shaper_low_fit_log_rms", low_rms),
        ("shaper_pulse_fit_rms_pct", 100 * shaper_rms),
    ]
    return parameters, fits


def calibrate(parameters, fit_pulse, large, folder):
    """The whole model set to the fit pulse's peak, and its limit fitted again on the large pulse.

    The blocks are fitted one at a time, and the csa's one-pole rise leaves their product
    short of the channel's peak by up to a few percent. The shaper's gain takes up that
    error at the fit charge, with the limit out of the way, and the limit is then set so that
    the whole model gives the large pulse's peak. Returns the parameters and the gain's
    correction as a ratio.
    """
    linear = replace(parameters, swing_shaper=NO_COMPRESSION_V)
    peak, _ = model_pulse(linear, fit_pulse, folder, "calibrate_gain")
    if peak <= 0 or fit_pulse.peak <= 0:
        raise MeasureError("calibration needs two positive peaks")
    correction = fit_pulse.peak / peak
    linear = replace(linear, gain_shaper=linear.gain_shaper * correction)
    big, _ = model_pulse(linear, large, folder, "calibrate_swing")
    return replace(linear, swing_shaper=limiter_swing(big, large.peak)), correction


def compare(parameters, folder):
    lines = []
    errors = []
    for charge in COMPARED_FC:
        pulse = TransistorPulse(Path(folder) / f"tran_q{charge}.dat")
        peak, _ = model_pulse(parameters, pulse, folder, f"model_q{charge}")
        error = peak_error_pct(peak, pulse.peak)
        errors.append(error)
        lines.append((f"model_peak_q{charge}_mv", peak * 1e3))
        lines.append((f"transistor_peak_q{charge}_mv", pulse.peak * 1e3))
    lines.append(("peak_error_pct", abs(worst(errors))))
    return lines


def model_enc(parameters, folder, c_det=None, name="model"):
    """ENC of the model: its output noise over the peak of a 1 fC pulse, both from the model."""
    freq, density = model_noise(parameters, folder, f"{name}_noise", c_det)
    t0 = 100e-9
    t = np.array([0.0, t0, t0 + 0.5e-9, t0 + 1e-9, STOP])
    current = np.array([0.0, 0.0, 2e-6, 0.0, 0.0])
    grid, shaper = run_model(parameters, t, current, folder, f"{name}_q1", c_det)
    peak, peaking, _ = pulse_peak(grid, shaper, t0)
    electrons = charge_fc(t, current) / ELECTRON_FC
    return enc_electrons(freq, density, peak / electrons), peak / charge_fc(t, current), peaking


def format_lines(lines):
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines)


def bench(folder, header, netlist):
    folder = Path(folder)
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: the compiled model is missing (make model)")
    charges = " ".join(str(charge) for charge in TRANSISTOR_FC)
    deck = deck_text("transistors.sp", header=header, netlist=netlist, fixture=ROOT / "benches" / "fixture.spice", charges=charges)
    outputs = [f"{kind}_c{strip}.dat" for kind in ("ac", "noise") for strip in STRIPS_PF]
    outputs += [f"tran_q{charge}.dat" for charge in TRANSISTOR_FC]
    run_ngspice(deck, folder, "transistors", outputs)

    parameters, fit_lines = extract(folder)
    parameters.write(folder / "model_parameters.txt")
    lines = parameters.figures() + fit_lines
    enc, gain, _ = model_enc(parameters, folder)
    lines += [("model_enc_e", enc), ("model_gain_mv_fc", gain * 1e3)]
    return lines + compare(parameters, folder)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        print(format_lines(bench(folder, header, netlist)))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
