"""Measurements of the Baofe benches, run as signoff post scripts."""

from .waves import MeasureError, read_wrdata
from .figures import (
    baseline,
    charge_fc,
    crossings,
    edge_time,
    enc_electrons,
    line_fit,
    pulse_peak,
    rising_edges,
    spread,
    undershoot_pct,
)

__all__ = [
    "MeasureError",
    "baseline",
    "read_wrdata",
    "charge_fc",
    "crossings",
    "edge_time",
    "enc_electrons",
    "line_fit",
    "pulse_peak",
    "rising_edges",
    "spread",
    "undershoot_pct",
]
