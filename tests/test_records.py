import numpy as np
import pytest

from measure import MeasureError
from measure import records


def sweep_text(peaks, rest=0.5):
    lines = ["some ngspice chatter", f"rest {rest:.6e}"]
    lines += [f"peak {charge:.6e} {rest + peak:.6e}" for charge, peak in enumerate(peaks)]
    return "\n".join(lines) + "\n"


def test_sweep_read_back_above_rest():
    peaks = 5e-3 * np.arange(4)
    charges, read = records.parse_sweep(sweep_text(peaks), 3)
    assert np.allclose(charges, [0, 1, 2, 3])
    assert np.allclose(read, peaks, atol=1e-9)


def test_sweep_with_a_missing_charge_or_no_rest_fails():
    text = sweep_text(5e-3 * np.arange(4)).splitlines()
    with pytest.raises(MeasureError, match="expected 4"):
        records.parse_sweep("\n".join(text[:-1]), 3)
    with pytest.raises(MeasureError, match="rest"):
        records.parse_sweep("\n".join(line for line in text if not line.startswith("rest")), 3)
    garbled = "\n".join(text).replace("peak 2.000000e+00", "peak 2.0O0000e+00")
    with pytest.raises(MeasureError):
        records.parse_sweep(garbled, 3)


def test_gain_falls_at_known_charges():
    # gain falls by 1 % per 10 fC above 50 fC, so 1, 5 and 10 % are reached at 60, 100 and 150 fC
    charges = np.arange(0, 201, dtype=float)
    relative = 1 - np.clip(charges - 50, 0, None) / 1000
    peaks = 5e-3 * charges * relative
    found = records.gain_falls(charges, peaks)
    assert found[1] == pytest.approx(60, abs=0.01)
    assert found[5] == pytest.approx(100, abs=0.01)
    assert found[10] == pytest.approx(150, abs=0.01)


def test_gain_that_never_falls_is_reported_as_none():
    charges = np.arange(0, 101, dtype=float)
    found = records.gain_falls(charges, 5e-3 * charges)
    assert found == {1: None, 5: None, 10: None}
