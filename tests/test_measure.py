import json
from pathlib import Path

import numpy as np
import pytest

import synth
from measure import MeasureError, crossings, enc_electrons, line_fit, pulse_peak, read_wrdata, rising_edges, spread, undershoot_pct
from measure import benches

CASES = Path(__file__).parent / "cases"


def check_case(name, tmp_path, tolerance):
    case, figures = run_case(name, tmp_path)
    for key, value in case["expect"].items():
        assert figures[key] == pytest.approx([value], abs=tolerance), key


def run_case(name, tmp_path):
    case = synth.make(CASES / f"{name}.json", tmp_path)
    lines = benches.BENCHES[case["bench"]](tmp_path, case["vdd"])
    figures = {}
    for key, value in lines:
        figures.setdefault(key, []).append(value)
    return case, figures


# known answers

def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    assert np.allclose(crossings(t, v, 1.0, "rise"), [0.5, 2.5])
    assert np.allclose(crossings(t, v, 1.0, "fall"), [1.5])


def test_rising_edges_ignore_ringing():
    t = np.arange(8.0)
    v = np.array([0.0, 1.0, 0.8, 1.0, 1.8, 1.7, 1.8, 0.0])
    assert np.allclose(rising_edges(t, v, 0.54, 1.26), [2.5])


def test_pulse_peak_known_shape():
    t = np.arange(0, 400e-9, 0.5e-9)
    v = synth.shaper_pulse(t, 100e-9, 0.25, 48e-9, 0.5)
    amplitude, peaking, base = pulse_peak(t, v, 100e-9)
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert peaking == pytest.approx(48e-9, abs=0.2e-9)
    assert base == pytest.approx(0.5)


def test_line_fit_residual():
    x = [0, 10, 25, 50, 75, 100]
    y = [5.0 * value for value in x]
    y[-1] = 485.0
    slope, intercept, worst = line_fit(x, y)
    design = np.column_stack([x, np.ones(len(x))])
    solution = np.linalg.lstsq(design, y, rcond=None)[0]
    residual = np.array(y) - design @ solution
    assert slope == pytest.approx(solution[0])
    assert worst == pytest.approx(np.max(np.abs(residual)) / 485.0)
    assert 0.01 < worst < 0.03


def test_spread_in_either_order():
    assert spread([3.0, 1.0, 2.0]) == pytest.approx(2.0)
    assert spread([1.0, 3.0, 2.0]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        spread([1.0])


def test_enc_of_white_noise():
    freq = np.logspace(1, 10, 181)
    density = np.full_like(freq, 1e-8)
    assert enc_electrons(freq, density, 1e-6) == pytest.approx(1e-8 * np.sqrt(1e10 - 10) / 1e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        enc_electrons(freq[:100], density[:100], 1e-6)


# bench cases

@pytest.mark.parametrize(
    "name",
    ["channel_good", "channel_out_low", "channel_cut_50ns", "channel_double_pulse", "channel_fires_on_noise", "channel_out_stuck_high"],
)
def test_channel_cases(name, tmp_path):
    case, figures = run_case(name, tmp_path)
    assert figures["function_ok"] == [case["expect"]["function_ok"]]


def test_pulse_linear(tmp_path):
    _, figures = run_case("pulse_linear", tmp_path)
    assert figures["gain_mv_fc"][0] == pytest.approx(5.0, rel=2e-3)
    assert figures["inl_pct"][0] < 0.05
    assert len(figures["peaking_ns"]) == 5
    assert np.allclose(figures["peaking_ns"], 50.0, atol=0.2)


def test_pulse_compressed(tmp_path):
    _, figures = run_case("pulse_compressed", tmp_path)
    charges = [0, 10, 25, 50, 75, 100]
    amplitudes = [4.0 * charge for charge in charges]
    amplitudes[-1] *= 0.97
    _, _, worst = line_fit(charges, amplitudes)
    assert figures["inl_pct"][0] == pytest.approx(100 * worst, rel=0.02)
    assert figures["gain_mv_fc"][0] == pytest.approx(np.polyfit(charges, amplitudes, 1)[0], rel=3e-3)
    assert np.allclose(figures["peaking_ns"], 45.0, atol=0.2)


def test_pulse_positive_charge_gives_negative_gain(tmp_path):
    _, figures = run_case("pulse_positive_charge", tmp_path)
    assert figures["gain_mv_fc"][0] == pytest.approx(-5.0, rel=2e-3)


WALK_CASES = [
    "walk_falling",
    "walk_rising",
    "walk_arm_high_at_rest",
    "walk_missing_pulse",
    "walk_arm_lead",
    "walk_arm_after_out",
    "walk_fires_at_1p5",
    "walk_fires_twice",
    "walk_avg_below_baseline",
    "walk_compressed",
    "walk_threshold_below_baseline",
]


@pytest.mark.parametrize("name", WALK_CASES)
def test_walk_cases(name, tmp_path):
    check_case(name, tmp_path, 0.05)


def test_walk_reports_rest_levels(tmp_path):
    _, figures = run_case("walk_falling", tmp_path)
    assert figures["baseline_v"][0] == pytest.approx(0.5)
    assert figures["threshold_above_baseline_mv"][0] == pytest.approx(15.0)


def test_noise_white(tmp_path):
    _, figures = run_case("noise_white", tmp_path)
    electrons = 1.0 / 1.602176634e-4
    expected = 1e-8 * np.sqrt(1e10 - 10) / (5e-3 / electrons)
    assert figures["enc_e"][0] == pytest.approx(expected, rel=5e-3)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.channel(tmp_path, 1.8)


def garble(path, line):
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines))


def test_garbled_file_fails(tmp_path):
    synth.make(CASES / "channel_good.json", tmp_path)
    garble(tmp_path / "channel_q10.dat", 500)
    with pytest.raises(MeasureError):
        benches.channel(tmp_path, 1.8)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n" + "\n".join(f"{i} {i}" for i in range(20)))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(b)"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_cli_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benches.main(["channel"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benches.main(["channel"]) == 1


# undershoot and arm lead

def test_undershoot_known_depth():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = synth.shaper_pulse(t, 100e-9, 0.25, 50e-9, 0.5) - synth.undershoot_lobe(t, 100e-9, 0.25 * 0.08)
    assert undershoot_pct(t, v, 100e-9) == pytest.approx(8.0, abs=0.1)
    clean = synth.shaper_pulse(t, 100e-9, 0.25, 50e-9, 0.5)
    assert undershoot_pct(t, clean, 100e-9) == 0.0


def test_undershoot_of_a_negative_pulse_fails():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = synth.shaper_pulse(t, 100e-9, -0.25, 50e-9, 0.5)
    with pytest.raises(MeasureError):
        undershoot_pct(t, v, 100e-9)


def test_pulse_prints_undershoot_per_charge(tmp_path):
    _, figures = run_case("pulse_undershoot", tmp_path)
    assert figures["undershoot_pct"] == pytest.approx([8.0, 8.0], abs=0.1)
    _, figures = run_case("pulse_linear", tmp_path)
    assert figures["undershoot_pct"] == [0.0, 0.0]


def test_walk_linear_has_no_inl(tmp_path):
    _, figures = run_case("walk_falling", tmp_path)
    assert figures["inl_pct"][0] < 0.05
    assert figures["pulses_q0"] == [0] and figures["pulses_q1p5"] == [0] and figures["pulses_q10"] == [1]


def test_walk_inl_reads_quiet_run_at_10fc_peak(tmp_path):
    _, figures = run_case("walk_compressed", tmp_path)
    charges = [0, 1.5, 10, 20, 40, 70, 100]
    amplitudes = [4.0 * charge for charge in charges]
    amplitudes[-1] *= 0.97
    x = 45 / 15
    amplitudes[0] = 20.0 * x**3 * np.exp(3 * (1 - x))
    _, _, worst = line_fit(charges, amplitudes)
    assert figures["inl_pct"][0] == pytest.approx(100 * worst, rel=0.02)
    amplitudes[0] = 20.0
    _, _, at_own_peak = line_fit(charges, amplitudes)
    assert 100 * at_own_peak > 2 * figures["inl_pct"][0]


def test_walk_arm_delay_of_a_late_crossing(tmp_path):
    # the crossing comes after arm's edge, and the sign of the figure must show it
    case = json.loads((CASES / "walk_arm_lead.json").read_text())
    case["arm_delays_ns"]["10"] = [10.0]
    path = tmp_path / "walk_early_arm.json"
    path.write_text(json.dumps(case))
    synth.make(path, tmp_path)
    figures = dict(benches.walk(tmp_path, 1.8))
    assert figures["arm_delay_ns"] == pytest.approx(10.0 - 17.46, abs=0.05)
    assert figures["arm_lead_ns"] == pytest.approx(52.0, abs=0.05)


def test_walk_cut_short_fails(tmp_path):
    synth.make(CASES / "walk_arm_lead.json", tmp_path)
    path = tmp_path / "walk_q1.5.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]))
    figures = dict(benches.walk(tmp_path, 1.8))
    assert figures["function_ok"] == 0
    assert figures["inl_pct"] == 999
    assert figures["walk_ns"] == 999
    assert figures["arm_lead_ns"] == -999
    assert figures["arm_delay_ns"] == 999


@pytest.mark.parametrize("charge", ["0", "1.5", "100"])
def test_walk_missing_file_fails(charge, tmp_path):
    synth.make(CASES / "walk_arm_lead.json", tmp_path)
    (tmp_path / f"walk_q{charge}.dat").unlink()
    with pytest.raises(MeasureError):
        benches.walk(tmp_path, 1.8)


def test_walk_garbled_file_fails(tmp_path):
    synth.make(CASES / "walk_arm_lead.json", tmp_path)
    garble(tmp_path / "walk_q0.dat", 900)
    with pytest.raises(MeasureError):
        benches.walk(tmp_path, 1.8)


# double hits

DOUBLE_HIT_CASES = [
    "double_hit_latched",
    "double_hit_resolved",
    "double_hit_extra_pulse",
    "double_hit_gap_above",
    "double_hit_gap_below",
    "double_hit_both_from_first",
    "double_hit_high_at_hit",
    "double_hit_cut_short",
    "double_hit_wrong_separation",
    "double_hit_small_second",
]


@pytest.mark.parametrize("name", DOUBLE_HIT_CASES)
def test_double_hit_cases(name, tmp_path):
    check_case(name, tmp_path, 0)


def test_double_hit_prints_every_separation(tmp_path):
    _, figures = run_case("double_hit_latched", tmp_path)
    assert [key for key in figures if key.startswith("pulses_s")] == [f"pulses_s{separation}" for separation in range(50, 301, 25)]


@pytest.mark.parametrize("separation", [50, 175, 300])
def test_double_hit_missing_file_fails(separation, tmp_path):
    synth.make(CASES / "double_hit_resolved.json", tmp_path)
    (tmp_path / f"double_hit_s{separation}.dat").unlink()
    figures = dict(benches.double_hit(tmp_path, 1.8))
    assert figures[f"pulses_s{separation}"] == -1
    assert figures["double_hit_ns"] == 999
    assert figures["double_hit_extra"] == 1


def test_double_hit_garbled_file_fails(tmp_path):
    synth.make(CASES / "double_hit_resolved.json", tmp_path)
    garble(tmp_path / "double_hit_s300.dat", 700)
    figures = dict(benches.double_hit(tmp_path, 1.8))
    assert figures["double_hit_ns"] == 999
    assert figures["double_hit_extra"] == 1


def test_double_hit_empty_folder_fails(tmp_path):
    figures = dict(benches.double_hit(tmp_path, 1.8))
    assert figures["double_hit_ns"] == 999
    assert figures["double_hit_extra"] == 11


def test_double_hit_cli_prints_failing_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benches.main(["double_hit"]) == 0
    printed = capsys.readouterr().out
    assert "double_hit_ns = 999" in printed
    assert "double_hit_extra = 11" in printed


# detector benches

@pytest.mark.parametrize(
    "name",
    [
        "leakage_good",
        "leakage_gain_up",
        "leakage_no_pulse",
        "overload_good",
        "overload_missed",
        "overload_stuck_high",
        "overload_first_double",
        "overload_high_at_hit",
        "polarity_quiet",
        "polarity_fires_on_rebound",
        "startup_good",
        "startup_late_toggle",
        "startup_high_into_window",
        "startup_no_hit_pulse",
    ],
)
def test_detector_cases(name, tmp_path):
    check_case(name, tmp_path, 0.1)


def test_polarity_of_a_negative_charge_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_case("polarity_wrong_sign", tmp_path)


@pytest.mark.parametrize("bench", ["leakage", "overload", "polarity", "startup"])
def test_detector_bench_without_files_fails(bench, tmp_path):
    with pytest.raises(MeasureError):
        benches.BENCHES[bench](tmp_path, 1.8)


def test_overload_cut_short_fails(tmp_path):
    synth.make(CASES / "overload_good.json", tmp_path)
    path = tmp_path / "overload.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]))
    figures = dict(benches.overload(tmp_path, 1.8))
    assert figures["overload_first_pulses"] == -1
    assert figures["overload_ok"] == 0


def test_startup_cut_short_fails(tmp_path):
    synth.make(CASES / "startup_good.json", tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]))
    figures = dict(benches.startup(tmp_path, 1.8))
    assert figures["startup_ok"] == 0
