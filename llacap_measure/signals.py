# ---------------------------------------------------------------------------
# signals.py -- phasors, harmonics, corners, margins and steps
# ---------------------------------------------------------------------------
"""Signal measurements on ngspice vectors (numpy arrays, time in s, frequency in Hz)."""

import numpy as np
from scipy.interpolate import CubicSpline

from .wrdata import MeasureError

POINTS_PER_PERIOD = 256


# ---- Periodic signals ------------------------------------------------------

def _last_periods(t, x, frequency, periods):
    """Resample the last whole ``periods`` of x(t) onto a uniform grid."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(t) != len(x) or len(t) < 4:
        raise MeasureError("time and signal vectors differ in length or are too short")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time vector is not increasing")
    span = periods / frequency
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {t[-1] - t[0]:.3g} s is shorter than "
                           f"{periods} periods of {frequency:g} Hz")
    count = periods * POINTS_PER_PERIOD
    grid = t[-1] - span + np.arange(count) * (span / count)
    return CubicSpline(t, x)(grid)


def harmonics(t, x, frequency, periods, count=10):
    """Complex amplitudes of harmonics 1..count over the last whole periods.

    Amplitude k means x contains Re(a_k · exp(j·k·w·t')) with t' measured from
    the start of the analysed window.
    """
    samples = _last_periods(t, x, frequency, periods)
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    bins = periods * np.arange(1, count + 1)
    return spectrum[bins]


def phasor(t, x, frequency, periods):
    """Complex amplitude of the fundamental over the last whole periods."""
    return harmonics(t, x, frequency, periods, count=1)[0]


def thd_percent(t, x, frequency, periods, count=10):
    """Total harmonic distortion, harmonics 2..count against the fundamental, in %."""
    amplitudes = np.abs(harmonics(t, x, frequency, periods, count))
    if amplitudes[0] == 0:
        raise MeasureError("fundamental is zero: no signal at the drive frequency")
    return 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


# ---- Admittance ------------------------------------------------------------

def admittance(voltage, current):
    """Y = I/V, for phasors or AC vectors; current flows into the node."""
    voltage = np.asarray(voltage)
    if np.any(voltage == 0):
        raise MeasureError("node voltage is zero: admittance undefined")
    return np.asarray(current) / voltage


def capacitance_pf(frequency, y):
    """Equivalent capacitance Im(Y)/w, in pF."""
    return np.imag(y) / (2 * np.pi * np.asarray(frequency)) * 1e12


def phase_deviation_deg(y):
    """Largest distance of the admittance phase from +90 degrees."""
    return float(np.max(np.abs(90 - np.degrees(np.angle(y)))))


# ---- Frequency responses ---------------------------------------------------

def corner_frequency(frequency, response):
    """First frequency where |H| falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(response)))
    target = level[0] - 10 * np.log10(2)
    below = np.nonzero(level <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("response never falls 3 dB within the swept range")
    k = below[0]
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    logf = np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    return 10 ** logf


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a return ratio T (negative feedback: T near 0 degrees where |T| peaks).

    PM = 180 + angle(T) where |T| first falls through 1 after rising above it,
    with the phase unwrapped from the lowest frequency.  A loop whose gain stays
    below 1 over the whole sweep cannot oscillate and is given 180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = np.nonzero(magnitude > 1)[0]
    if len(above) == 0:
        return 180.0
    peak = int(np.argmax(magnitude))
    if abs(phase[peak]) > 90:
        raise MeasureError(f"loop gain is at {phase[peak]:.0f} degrees where it peaks: "
                           "positive feedback or a reversed probe")
    falls = np.nonzero(magnitude[above[0]:] <= 1)[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through 1 within the swept range")
    k = above[0] + falls[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    return float(180 + phase[k - 1] + share * (phase[k] - phase[k - 1]))


# ---- Steps -----------------------------------------------------------------

def step_start(t, x):
    """Time at which a step input begins: the last point before x leaves its first value."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    departure = np.abs(x - x[0])
    if departure.max() == 0:
        raise MeasureError("input never steps")
    moved = np.nonzero(departure > 0.5 * departure.max())[0][0]
    if moved == 0:
        raise MeasureError("input steps at the first point")
    return float(t[moved - 1])


def step_time_constant(t, y, step_time, settled_share=0.05):
    """Time constant of a first-order step response: time from the step to 63.2 %.

    The start level is y at the step; the final level is the mean of the last
    ``settled_share`` of the record.  Works for rising and falling steps.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] < step_time < t[-1]:
        raise MeasureError("step time lies outside the record")
    start = np.interp(step_time, t, y)
    tail = t >= t[-1] - settled_share * (t[-1] - step_time)
    final = np.mean(y[tail])
    swing = final - start
    if abs(swing) < 1e-6:
        raise MeasureError("output did not move after the step")
    target = start + (1 - np.exp(-1)) * swing
    after = t > step_time
    progress = (y[after] - target) * np.sign(swing)
    crossed = np.nonzero(progress >= 0)[0]
    if len(crossed) == 0 or crossed[0] == 0:
        raise MeasureError("output never crosses 63 % of its swing after the step")
    k = crossed[0]
    times, values = t[after], y[after]
    share = (target - values[k - 1]) / (values[k] - values[k - 1])
    return float(times[k - 1] + share * (times[k] - times[k - 1]) - step_time)
