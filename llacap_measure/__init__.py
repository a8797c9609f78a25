# ---------------------------------------------------------------------------
# llacap_measure -- figures from llacap's ngspice runs
# ---------------------------------------------------------------------------
"""Measurements that turn llacap's ngspice output into the figures its benches print."""

from .wrdata import MeasureError, read_wrdata
from .signals import (
    admittance, capacitance_pf, corner_frequency, harmonics, phase_deviation_deg,
    phase_margin_deg, phasor, step_time_constant, thd_percent,
)
from .corners import worst

__all__ = [
    "MeasureError", "read_wrdata", "admittance", "capacitance_pf", "corner_frequency",
    "harmonics", "phase_deviation_deg", "phase_margin_deg", "phasor",
    "step_time_constant", "thd_percent", "worst",
]
