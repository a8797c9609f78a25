# ---------------------------------------------------------------------------
# test_signals.py -- measurements against signals with known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from llacap_measure import MeasureError, signals


def uneven_time(stop, points, seed=3):
    """A time axis with uneven steps, as ngspice writes it."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


# ---- Capacitance and phase -----------------------------------------------

@pytest.mark.parametrize("farads", [40e-12, 180e-12])
def test_capacitor_current_gives_its_capacitance(farads):
    frequency = 10e3
    time = uneven_time(5 / frequency, 4000)
    voltage = 0.8 + 0.02 * np.sin(2 * np.pi * frequency * time)
    current = farads * 0.02 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    y = signals.admittance(signals.phasor(time, voltage, frequency, 3),
                           signals.phasor(time, current, frequency, 3))
    assert signals.capacitance_pf(frequency, y) == pytest.approx(farads * 1e12, rel=2e-3)
    assert signals.phase_deviation_deg(np.atleast_1d(y)) < 0.2


def test_reversed_current_reads_negative():
    frequency = 10e3
    time = uneven_time(5 / frequency, 4000)
    voltage = 0.02 * np.sin(2 * np.pi * frequency * time)
    current = -180e-12 * 0.02 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    y = signals.admittance(signals.phasor(time, voltage, frequency, 3),
                           signals.phasor(time, current, frequency, 3))
    assert signals.capacitance_pf(frequency, y) == pytest.approx(-180, rel=2e-3)
    assert signals.phase_deviation_deg(np.atleast_1d(y)) == pytest.approx(180, abs=0.2)


def test_lossy_node_phase_deviation():
    frequency = np.array([10e3, 200e3])
    y = 1e-6 + 2j * np.pi * frequency * 100e-12
    expected = np.degrees(np.arctan(1e-6 / (2 * np.pi * 10e3 * 100e-12)))
    assert signals.phase_deviation_deg(y) == pytest.approx(expected, rel=1e-6)


# ---- Distortion -------------------------------------------------------------

def test_thd_of_known_harmonics():
    frequency = 2e3
    time = uneven_time(6 / frequency, 20000)
    phase = 2 * np.pi * frequency * time
    current = np.sin(phase) + 0.01 * np.sin(2 * phase + 0.3) + 0.005 * np.cos(3 * phase)
    assert signals.thd_percent(time, current, frequency, 4) == pytest.approx(np.hypot(1, 0.5), rel=1e-2)


def test_thd_of_pure_sine_is_small():
    frequency = 2e3
    time = uneven_time(6 / frequency, 20000)
    assert signals.thd_percent(time, np.sin(2 * np.pi * frequency * time), frequency, 4) < 1e-3


def test_short_record_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError, match="shorter"):
        signals.thd_percent(time, np.sin(2 * np.pi * 2e3 * time), 2e3, 4)


# ---- Corner frequency -------------------------------------------------------

def test_first_order_corner():
    frequency = np.logspace(2, 6, 81)
    response = 1 / (1 + 1j * frequency / 10e3)
    assert signals.corner_frequency(frequency, response) == pytest.approx(10e3, rel=5e-3)


def test_corner_of_gain_stage_uses_its_own_level():
    frequency = np.logspace(2, 6, 81)
    response = 0.5 / (1 + 1j * frequency / 20e3)
    assert signals.corner_frequency(frequency, response) == pytest.approx(20e3, rel=5e-3)


def test_flat_response_has_no_corner():
    with pytest.raises(MeasureError, match="never falls"):
        signals.corner_frequency(np.logspace(2, 4, 11), np.ones(11))


# ---- Phase margin -----------------------------------------------------------

def two_pole_loop(gain, first, second):
    frequency = np.logspace(2, 10, 1601)
    s = 1j * frequency
    loop = gain / ((1 + s / first) * (1 + s / second))
    crossover = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return frequency, loop, expected


@pytest.mark.parametrize("second", [1e6, 10e6, 100e6])
def test_two_pole_margin(second):
    frequency, loop, expected = two_pole_loop(1000, 10e3, second)
    assert signals.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_positive_feedback_is_refused():
    frequency, loop, _ = two_pole_loop(1000, 10e3, 1e6)
    with pytest.raises(MeasureError, match="positive feedback"):
        signals.phase_margin_deg(frequency, -loop)


def test_loop_below_one_cannot_oscillate():
    frequency, loop, _ = two_pole_loop(0.5, 10e3, 1e6)
    assert signals.phase_margin_deg(frequency, loop) == 180


def test_vanishing_loop_of_any_phase_cannot_oscillate():
    frequency, loop, _ = two_pole_loop(1000, 10e3, 1e6)
    assert signals.phase_margin_deg(frequency, -1e-7 * loop) == 180


def test_node_loop_rising_from_a_zero():
    # node F: T = M * sRC/(1 + sRC) * H(s), gain rises through 1, peaks, falls
    frequency = np.logspace(3, 10, 2801)
    s = 2j * np.pi * frequency
    zero = 2 * np.pi * 53e3
    first, second = 2 * np.pi * 3e6, 2 * np.pi * 15e6
    loop = 5 * (s / zero) / (1 + s / zero) / ((1 + s / first) * (1 + s / second))
    falling = np.nonzero(np.abs(loop) <= 1)[0]
    crossover = frequency[falling[falling > np.argmax(np.abs(loop))][0]]
    expected = 180 + np.degrees(np.angle(loop[frequency == crossover][0]))
    assert signals.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 30 < expected < 80


# ---- Step time constant -----------------------------------------------------

@pytest.mark.parametrize("height", [0.02, -0.02])
def test_step_time_constant_either_edge(height):
    tau, step = 18e-6, 250e-6
    time = uneven_time(450e-6, 6000)
    output = 0.8 + height * np.where(time > step, 1 - np.exp(-(time - step) / tau), 0)
    assert signals.step_time_constant(time, output, step) == pytest.approx(tau, rel=1e-2)


def test_wrong_step_time_is_caught():
    tau, step = 18e-6, 250e-6
    time = uneven_time(450e-6, 6000)
    output = 0.8 + 0.02 * np.where(time > step, 1 - np.exp(-(time - step) / tau), 0)
    assert signals.step_time_constant(time, output, step - 9e-6) == pytest.approx(27e-6, rel=2e-2)


def test_flat_output_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError, match="did not move"):
        signals.step_time_constant(time, np.full(100, 0.8), 5e-4)


def test_step_start_found_on_input():
    time = np.array([0, 100e-6, 250e-6, 250.001e-6, 300e-6])
    level = np.array([0.8, 0.8, 0.8, 0.82, 0.82])
    assert signals.step_start(time, level) == pytest.approx(250e-6)


def test_input_without_step_fails():
    with pytest.raises(MeasureError, match="never steps"):
        signals.step_start(np.arange(5.0), np.full(5, 0.8))
