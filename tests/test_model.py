import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasureError
from measure import model
from measure.model import Csa, Parameters, Shaper

CSA = Csa(gain=1.4e12, tau_reset=1.2e-6, tau_rise=7e-9)
SHAPER = Shaper(gain=0.16, tau_zero=1.1e-6, tau_cr=10e-9, tau_ac=13e-6, tau_rc=10e-9, f_amp=24e6, q_amp=0.8)
FREQ = np.logspace(1, 10, 181)


def parameters(**changes):
    values = dict(
        gain_csa=CSA.gain,
        tau_reset=CSA.tau_reset,
        tau_rise=CSA.tau_rise,
        gain_shaper=SHAPER.gain,
        tau_zero=CSA.tau_reset,
        tau_cr=SHAPER.tau_cr,
        tau_ac=SHAPER.tau_ac,
        tau_rc=SHAPER.tau_rc,
        f_amp=SHAPER.f_amp,
        q_amp=SHAPER.q_amp,
        swing_shaper=model.NO_COMPRESSION_V,
        baseline=0.5,
        c_det_fit=20e-12,
        c_in=2.5e-12,
        e_white=1.4e-9,
        k_flicker=0.0,
        e_late=15e-9,
        i_parallel=100e-15,
        k_out=0.0,
        e_out=0.0,
    )
    values.update(changes)
    return Parameters(**values)


def write_ac(path, freq, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    rows = [freq]
    for values in vectors.values():
        rows += [values.real, values.imag]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(rows)]
    path.write_text("\n".join(lines) + "\n")


# transfer fits, known answers

def test_csa_fit_recovers_gain_and_time_constants():
    z = CSA.response(2j * np.pi * FREQ)
    fitted, rms = model.fit_csa(FREQ, z)
    assert rms < 1e-3
    assert fitted.gain == pytest.approx(CSA.gain, rel=0.01)
    assert fitted.tau_reset == pytest.approx(CSA.tau_reset, rel=0.01)
    assert fitted.tau_rise == pytest.approx(CSA.tau_rise, rel=0.02)


def test_csa_fit_refuses_an_inverted_output():
    with pytest.raises(MeasureError, match="sign"):
        model.fit_csa(FREQ, -CSA.response(2j * np.pi * FREQ))


def test_shaper_low_band_gives_pole_zero_and_coupling():
    h = SHAPER.response(2j * np.pi * FREQ)
    values, rms = model.fit_shaper_low(FREQ, h)
    assert values[1] == pytest.approx(SHAPER.tau_zero, rel=0.05)
    assert values[2] == pytest.approx(SHAPER.tau_ac, rel=0.05)


def test_shaper_pulse_fit_recovers_a_known_shaper():
    t = np.arange(0, 2e-6, 0.5e-9)
    t0 = 100e-9
    after = np.clip(t - t0, 0, None)
    csa = np.where(t > t0, 10e-3 * (1 - np.exp(-after / 5e-9)) * np.exp(-after / CSA.tau_reset), 0.0)
    grid, x = model.uniform(t, csa, t0)
    shaped = np.interp(t, grid, model.block_output(SHAPER, grid, x), left=0.0)
    fitted, rms = model.fit_shaper_pulse(t, csa, shaped, t0, SHAPER.tau_zero, SHAPER.tau_ac)
    assert rms < 0.005
    assert fitted.gain == pytest.approx(SHAPER.gain, rel=0.03)
    peak = np.max(model.block_output(fitted, grid, x))
    assert peak == pytest.approx(np.max(model.block_output(SHAPER, grid, x)), rel=0.01)


def test_shaper_response_and_its_time_form_agree():
    # the zeros, poles and gain in ns must give the same step as the transfer function in s
    grid = np.arange(0, 3e-6, 0.25e-9)
    step = model.block_output(SHAPER, grid, np.ones_like(grid))
    zeros, poles, gain = SHAPER.zpk_ns()
    s = 2j * np.pi * 3e6 * 1e-9
    form = gain * np.prod([s - zero for zero in zeros]) / np.prod([s - pole for pole in poles])
    assert form == pytest.approx(SHAPER.response(2j * np.pi * 3e6), rel=1e-6)
    assert np.max(step) > 0


# noise

def test_output_noise_fit_recovers_its_terms():
    transfer = CSA.response(2j * np.pi * FREQ) * SHAPER.response(2j * np.pi * FREQ)
    last = 1 / (1 + 2j * np.pi * FREQ * SHAPER.tau_rc)
    terms = np.array([1e-26, 0.0, 3e-37, 1e-12, 1e-15])
    gain = np.abs(transfer) ** 2
    basis = np.column_stack([gain, gain * FREQ, gain * FREQ**2, np.abs(last) ** 2 / FREQ, np.abs(last) ** 2])
    fitted = model.fit_output_noise(FREQ, basis @ terms, transfer, last)
    assert fitted[2] == pytest.approx(terms[2], rel=0.01)
    assert fitted[0] == pytest.approx(terms[0], rel=0.05)
    assert fitted[4] == pytest.approx(terms[4], rel=0.05)


def test_output_noise_fit_refuses_a_zero_density():
    transfer = np.ones_like(FREQ)
    output = np.ones_like(FREQ)
    output[10] = 0
    with pytest.raises(MeasureError):
        model.fit_output_noise(FREQ, output, transfer, transfer)


def test_input_capacitance_from_the_rise_in_either_order():
    c_in = 2.5e-12
    strips = [20e-12, 10e-12]
    rise = [7e-9 * (strip + c_in) / (20e-12 + c_in) for strip in strips]
    assert model.input_capacitance(rise, strips) == pytest.approx(c_in, rel=1e-9)
    assert model.input_capacitance(rise[::-1], strips[::-1]) == pytest.approx(c_in, rel=1e-9)
    with pytest.raises(MeasureError):
        model.input_capacitance([7e-9, 7e-9], strips)


def test_series_and_late_noise_split():
    c_in, c_f, e_white, e_late = 2.5e-12, 0.7e-12, 1.4e-9, 15e-9
    scale = (2 * math.pi) ** 2
    fits = {}
    for strip in (20e-12, 10e-12):
        white = scale * (e_white**2 * (strip + c_in) ** 2 + e_late**2 * c_f**2)
        fits[strip] = (1e-26, 0.0, white)
    noise = model.series_parallel(fits, c_in, c_f)
    assert noise.e_white == pytest.approx(e_white, rel=1e-6)
    assert noise.e_late == pytest.approx(e_late, rel=1e-6)
    assert noise.i_parallel == pytest.approx(1e-13, rel=1e-6)


def test_series_noise_that_falls_with_the_strip_fails():
    fits = {20e-12: (0.0, 0.0, 1e-37), 10e-12: (0.0, 0.0, 2e-37)}
    with pytest.raises(MeasureError):
        model.series_parallel(fits, 2e-12, 0.7e-12)


# compression and comparison

def test_limiter_swing_round_trip():
    swing = 0.9
    linear = 0.7
    assert model.limiter_swing(linear, float(model.limiter(linear, swing))) == pytest.approx(swing, rel=1e-6)
    assert model.limiter_swing(0.5, 0.5) == model.NO_COMPRESSION_V
    with pytest.raises(MeasureError):
        model.limiter_swing(0.5, -0.1)


def test_peak_error_sign_and_worst_in_both_orders():
    assert model.peak_error_pct(1.02, 1.0) == pytest.approx(2.0)
    assert model.peak_error_pct(0.5, 1.0) == pytest.approx(-50.0)
    assert model.worst([-3.0, 2.0]) == -3.0
    assert model.worst([2.0, -3.0]) == -3.0
    with pytest.raises(MeasureError):
        model.peak_error_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        model.worst([])


# files

def test_ac_file_read_back(tmp_path):
    z = CSA.response(2j * np.pi * FREQ)
    write_ac(tmp_path / "ac.dat", FREQ, {"v(a)": z})
    data = model.read_complex(tmp_path / "ac.dat", ["v(a)"])
    assert np.allclose(data["v(a)"], z, rtol=1e-8)


def test_garbled_or_short_ac_files_fail(tmp_path):
    write_ac(tmp_path / "ac.dat", FREQ, {"v(a)": CSA.response(2j * np.pi * FREQ)})
    text = (tmp_path / "ac.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="unparsed"):
        model.read_complex(tmp_path / "garbled.dat", ["v(a)"])
    with pytest.raises(MeasureError, match="pair"):
        model.read_complex(tmp_path / "ac.dat", ["v(b)"])
    with pytest.raises(MeasureError, match="no such"):
        model.read_complex(tmp_path / "missing.dat", ["v(a)"])


def test_parameter_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters().write(path)
    assert Parameters.read(path) == parameters()
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[1:]))
    with pytest.raises(MeasureError, match="missing"):
        Parameters.read(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join([lines[0].split()[0] + " 1.0e-6x"] + lines[1:]))
    with pytest.raises(MeasureError, match="unparsed"):
        Parameters.read(tmp_path / "garbled.txt")


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2


def test_bench_fails_without_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(MeasureError, match="compiled model"):
        model.bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# the compiled model against the transfer functions that the fit uses

def test_compiled_model_matches_its_transfer_functions(tmp_path):
    # needs ngspice and build/model/channel.osdi (make model); without them the test fails
    assert shutil.which("ngspice"), "ngspice is missing"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing"
    t0 = 100e-9
    t = np.array([0.0, t0, t0 + 0.5e-9, t0 + 1e-9, model.STOP])
    current = np.array([0.0, 0.0, 20e-6, 0.0, 0.0])
    grid_out, shaper_out = model.run_model(parameters(), t, current, tmp_path, "pulse")
    peak, _, base = model.pulse_peak(grid_out, shaper_out, t0)
    assert base == pytest.approx(0.5, abs=1e-6)

    grid = np.arange(0, model.STOP, 0.1e-9)
    charge = np.interp(grid, t, current)
    csa = Csa(CSA.gain, CSA.tau_reset, CSA.tau_rise)
    # time in ns: poles in 1/ns, and the gain of g tau_f / (1 + s tau_f)(1 + s tau_r) scaled to match
    zeros, poles, gain = [], [-1e-9 / csa.tau_reset, -1e-9 / csa.tau_rise], csa.gain * 1e-18 / csa.tau_rise
    from scipy import signal

    _, csa_out, _ = signal.lsim(signal.ZerosPolesGain(zeros, poles, gain), charge, grid * 1e9)
    shaper = Shaper(SHAPER.gain, CSA.tau_reset, SHAPER.tau_cr, SHAPER.tau_ac, SHAPER.tau_rc, SHAPER.f_amp, SHAPER.q_amp)
    expected = np.max(model.block_output(shaper, grid, csa_out))
    assert peak == pytest.approx(expected, rel=0.005)
    assert peak > 0


def test_model_runs_in_a_folder_named_from_elsewhere(tmp_path, monkeypatch):
    # make model-records names its folder relative to the project, while ngspice runs in that folder
    assert shutil.which("ngspice"), "ngspice is missing"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing"
    (tmp_path / "records").mkdir()
    monkeypatch.chdir(tmp_path)
    t = np.array([0.0, 100e-9, 100.5e-9, 101e-9, model.STOP])
    current = np.array([0.0, 0.0, 20e-6, 0.0, 0.0])
    grid, shaper_out = model.run_model(parameters(), t, current, Path("records"), "pulse")
    peak, _, _ = model.pulse_peak(grid, shaper_out, 100e-9)
    assert peak > 0


# decks of model/

def test_deck_fields_filled():
    text = model.deck_text("noise.sp", osdi="/x/channel.osdi", card="/x/card.spice", output="out.dat")
    assert "pre_osdi /x/channel.osdi" in text
    assert ".include /x/card.spice" in text
    assert "wrdata out.dat onoise_spectrum" in text
    assert "@" not in text


def test_deck_field_left_empty_fails():
    with pytest.raises(MeasureError, match="fields"):
        model.deck_text("noise.sp", osdi="/x/channel.osdi", output="out.dat")


def test_deck_value_without_field_fails():
    with pytest.raises(MeasureError, match="fields"):
        model.deck_text("noise.sp", osdi="a", card="b", output="c", stop="2u")


def test_missing_deck_fails():
    with pytest.raises(MeasureError, match="no such deck"):
        model.deck_text("absent.sp")


def test_every_deck_names_its_fields():
    expected = {
        "transistors.sp": {"header", "netlist", "fixture", "charges"},
        "pulse.sp": {"osdi", "card", "injection", "output"},
        "noise.sp": {"osdi", "card", "output"},
        "sweep.sp": {"osdi", "card", "charges"},
    }
    for name, fields in expected.items():
        assert set(model.FIELD.findall((model.DECKS / name).read_text())) == fields, name


# calibration of the whole model

def injection(charge, t0=100e-9):
    t = np.array([0.0, t0, t0 + 0.5e-9, t0 + 1e-9, model.STOP])
    current = np.array([0.0, 0.0, 2 * charge / 1e-9, 0.0, 0.0])
    return t, current


def test_calibration_meets_the_fit_and_large_peaks(tmp_path):
    # needs ngspice and build/model/channel.osdi; without them the test fails
    assert shutil.which("ngspice"), "ngspice is missing"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing"
    base = parameters()
    t, current = injection(25e-15)
    probe = SimpleNamespace(t=t, current=current, t0=100e-9)
    linear_peak, _ = model.model_pulse(base, probe, tmp_path, "linear")
    fit = SimpleNamespace(t=t, current=current, t0=100e-9, peak=1.07 * linear_peak)
    t_large, current_large = injection(150e-15)
    large_probe = SimpleNamespace(t=t_large, current=current_large, t0=100e-9)
    large_linear, _ = model.model_pulse(base, large_probe, tmp_path, "large_linear")
    large = SimpleNamespace(t=t_large, current=current_large, t0=100e-9, peak=0.95 * 1.07 * large_linear)

    calibrated, correction = model.calibrate(base, fit, large, tmp_path)
    assert correction == pytest.approx(1.07, rel=1e-3)
    assert calibrated.gain_shaper == pytest.approx(1.07 * base.gain_shaper, rel=1e-3)
    assert model.model_pulse(calibrated, fit, tmp_path, "check_fit")[0] == pytest.approx(fit.peak, rel=2e-3)
    assert model.model_pulse(calibrated, large, tmp_path, "check_large")[0] == pytest.approx(large.peak, rel=2e-3)


def test_calibration_refuses_a_dead_fit_pulse(tmp_path):
    assert model.OSDI.is_file(), f"{model.OSDI} is missing"
    t, current = injection(25e-15)
    fit = SimpleNamespace(t=t, current=current, t0=100e-9, peak=0.0)
    with pytest.raises(MeasureError, match="two positive peaks"):
        model.calibrate(parameters(), fit, fit, tmp_path)
