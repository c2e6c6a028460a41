import numpy as np

from .waves import MeasureError

ELECTRON_FC = 1.602176634e-4


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    above = v > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(t, v, low, high):
    """Mid-level times of the clean rising edges of a logic signal.

    An edge counts once the signal has been below low and then goes above high,
    so ringing around one threshold is not counted twice.
    """
    if not low < high:
        raise MeasureError("rising_edges needs low < high")
    mid = 0.5 * (low + high)
    edges = []
    armed = v[0] < low
    for index in range(1, len(v)):
        if v[index] < low:
            armed = True
        elif armed and v[index] > high:
            rise = crossings(t[: index + 1], v[: index + 1], mid, "rise")
            edges.append(rise[-1] if len(rise) else t[index])
            armed = False
    return np.array(edges)


def edge_time(t, marker):
    """Time of the one rising edge of a 0 to 1 V bench marker."""
    rise = crossings(t, marker, 0.5, "rise")
    if len(rise) != 1:
        raise MeasureError(f"marker has {len(rise)} rising edges, expected 1")
    return rise[0]


def baseline(t, v, t0, settle=50e-9):
    """Mean of v over the settle interval before t0."""
    before = (t >= t0 - settle) & (t < t0)
    if not np.any(before):
        raise MeasureError("waveform does not cover the baseline before the edge")
    return float(np.mean(v[before]))


def pulse_peak(t, v, t0, settle=50e-9):
    """Peak above the baseline before t0, and its time after t0.

    The baseline is the mean over the settle interval before t0. The peak time
    is refined by a parabola through the largest sample and its neighbours.
    """
    base = baseline(t, v, t0, settle)
    after = np.nonzero(t >= t0)[0]
    if len(after) < 3:
        raise MeasureError("waveform stops at the edge")
    index = after[int(np.argmax(v[after]))]
    if index in (after[0], len(v) - 1):
        raise MeasureError("no peak inside the waveform after the edge")
    t_peak, v_peak = _parabola(t[index - 1 : index + 2], v[index - 1 : index + 2])
    return v_peak - base, t_peak - t0, base


def undershoot_pct(t, v, t0, settle=50e-9):
    """Depth of v below its baseline after the peak, in percent of the peak; 0 when it stays above."""
    amplitude, peaking, base = pulse_peak(t, v, t0, settle)
    if amplitude <= 0:
        raise MeasureError("undershoot of a pulse with no positive peak")
    after = t > t0 + peaking
    lowest = float(np.min(v[after]))
    return max(0.0, 100 * (base - lowest) / amplitude)


def _parabola(t, v):
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a >= 0:
        return t[1], v[1]
    shift = -b / (2 * a)
    shift = min(max(shift, t[0] - t[1]), t[2] - t[1])
    return t[1] + shift, a * shift**2 + b * shift + c


def charge_fc(t, current):
    """Charge in fC carried by a current waveform (A), signed."""
    return float(np.trapezoid(current, t)) * 1e15


def line_fit(x, y):
    """Least-squares line; returns slope, intercept and the largest residual as a share of y's largest magnitude."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("line fit needs three points or more")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    full_scale = np.max(np.abs(y))
    if full_scale <= 0:
        raise MeasureError("line fit over a zero signal")
    return float(slope), float(intercept), float(np.max(np.abs(residual)) / full_scale)


def spread(values):
    """Largest minus smallest of two values or more."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    return float(np.max(values) - np.min(values))


def enc_electrons(freq, density, volts_per_electron, low=10.0, high=1e10):
    """Equivalent noise charge: rms output noise over the band, over the gain per electron."""
    if volts_per_electron <= 0:
        raise MeasureError("gain per electron must be positive")
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise MeasureError("noise spectrum does not cover the band")
    if freq[band][0] > low * 1.01 or freq[band][-1] < high * 0.99:
        raise MeasureError("noise spectrum stops short of the band")
    rms = np.sqrt(np.trapezoid(density[band] ** 2, freq[band]))
    return float(rms / volts_per_electron)
