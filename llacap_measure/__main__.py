# ---------------------------------------------------------------------------
# __main__.py -- bench post scripts: figures from the run folder
# ---------------------------------------------------------------------------
"""Usage: python3 -m llacap_measure BENCH [FOLDER]
       python3 -m llacap_measure table CONFIG VALUES_CSV
       python3 -m llacap_measure datasheet CONFIG VALUES_CSV --run TEXT

Reads the wrdata files that bench BENCH wrote in FOLDER (default $SIGNOFF_DIR) and
prints its figures as 'name = value'; or prints the worst corner of every row of a
sign-off run as a Markdown table; or prints the datasheet's RST table of rows, titled
with TEXT, which names the run.  Exits 1 with a message on any problem.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import datasheet, signals, table
from .wrdata import MeasureError, read_wrdata

TWO_PI = 2 * np.pi
CEQ_FREQUENCY = 10e3
THD_FREQUENCY = 2e3
CEQ_PERIODS = 3
THD_PERIODS = 4
PHASE_BAND = (10e3, 200e3)
CODES = range(8)
SETTLED_WINDOW = 50e-6
ACTIVE_CODES = range(1, 7)


# ---- Benches -----------------------------------------------------------------

def ceq(folder, codes=(0, 7)):
    figures = {}
    for code in codes:
        data = read_wrdata(folder / f"ceq{code}.dat", need=("time", "vnode", "inode"))
        voltage = signals.phasor(data["time"], data["vnode"], CEQ_FREQUENCY, CEQ_PERIODS)
        current = signals.phasor(data["time"], data["inode"], CEQ_FREQUENCY, CEQ_PERIODS)
        y = signals.admittance(voltage, current)
        figures[f"c{code}_pf"] = float(signals.capacitance_pf(CEQ_FREQUENCY, y))
    return figures


def ceqmm(folder):
    return ceq(folder, codes=(0,))


def phase(folder):
    data = read_wrdata(folder / "phase.dat", need=("frequency", "vnode", "inode"))
    frequency = np.real(data["frequency"])
    band = (frequency >= PHASE_BAND[0] * 0.999) & (frequency <= PHASE_BAND[1] * 1.001)
    if np.count_nonzero(band) < 2:
        raise MeasureError("phase.dat: sweep does not cover 10 kHz to 200 kHz")
    y = signals.admittance(data["vnode"][band], data["inode"][band])
    return {"dev_deg": signals.phase_deviation_deg(y)}


def codes(folder):
    names = ["frequency"] + [f"{kind}{code}" for code in CODES for kind in ("vnode", "inode", "iact")]
    data = read_wrdata(folder / "codes.dat", need=names, min_rows=1)
    frequency = np.real(data["frequency"][0])
    figures = {}
    ceq_pf, active_pf, deviation = [], [], []
    for code in CODES:
        voltage = data[f"vnode{code}"][0]
        y = signals.admittance(voltage, data[f"inode{code}"][0])
        ceq_pf.append(float(signals.capacitance_pf(frequency, y)))
        active_pf.append(float(signals.capacitance_pf(frequency, signals.admittance(voltage, data[f"iact{code}"][0]))))
        deviation.append(signals.phase_deviation_deg(np.atleast_1d(y)))
        figures[f"ceq{code}_pf"] = ceq_pf[-1]

    # k_a against code 7, by code/7: C_X and the IB/IA ratio drop out.  Code 0
    # is passive (no active part), so it has no ratio.
    linearity = []
    for code in ACTIVE_CODES:
        ideal = code / CODES[-1]
        linearity.append(100 * (active_pf[code] / active_pf[-1] / ideal - 1))
        figures[f"ka_err{code}_pct"] = linearity[-1]
    figures["ka_min_pct"] = min(linearity)
    figures["ka_max_pct"] = max(linearity)
    figures["min_step_pf"] = float(np.min(np.diff(ceq_pf)))
    figures["phase_dev_deg"] = float(np.max(deviation))
    return figures


def thd(folder):
    data = read_wrdata(folder / "thd.dat", need=("time", "inode"))
    return {"thd_pct": signals.thd_percent(data["time"], data["inode"], THD_FREQUENCY, THD_PERIODS)}


def lpf(folder):
    data = read_wrdata(folder / "lpf.dat", need=("frequency", "vout"))
    return {"f3db_khz": signals.corner_frequency(np.real(data["frequency"]), data["vout"]) / 1e3}


def node(folder):
    figures = {}
    for code in (0, 7):
        data = read_wrdata(folder / f"node{code}.dat", need=("frequency", "loop"))
        figures[f"pm{code}_deg"] = signals.phase_margin_deg(np.real(data["frequency"]), data["loop"])
        figures[f"peak{code}"] = float(np.max(np.abs(data["loop"])))
    figures["pm_deg"] = min(figures["pm0_deg"], figures["pm7_deg"])
    return figures


def filter_(folder):
    data = read_wrdata(folder / "filter.dat", need=("time", "vin", "vout", "vnode", "isupply", "vsupply"))
    time = data["time"]
    step_time = signals.step_start(time, data["vin"])
    settled = (time >= step_time - SETTLED_WINDOW) & (time < step_time)
    if np.count_nonzero(settled) < 10:
        raise MeasureError("filter.dat: too few points in the settled window before the step")
    window = time[settled]
    power = -np.trapezoid(data["vsupply"][settled] * data["isupply"][settled], window)
    power /= window[-1] - window[0]
    return {
        "tau_us": signals.step_time_constant(time, data["vout"], step_time) * 1e6,
        "dc_err_mv": 1e3 * float(np.mean(data["vout"][settled] - data["vin"][settled])),
        "p_mw": 1e3 * float(power),
        "ripple_mv": 1e3 * float(np.ptp(data["vnode"][settled])),
    }


def noiref(folder):
    """Node voltages above the supply and below VSS, from an operating point written
    with 'wrdata all'."""
    data = read_wrdata(folder / "noiref.dat", need=("vdd",), min_rows=1)
    nodes = [name for name in data if "#" not in name and not name.startswith(("i(", "@"))]
    levels = np.array([np.real(data[name][0]) for name in nodes])
    return {"over_v": float(levels.max() - np.real(data["vdd"][0])), "vmin_v": float(levels.min())}


BENCHES = {"ceq": ceq, "ceqmm": ceqmm, "phase": phase, "codes": codes, "thd": thd, "lpf": lpf,
           "node": node, "filter": filter_, "noiref": noiref}


def main(argv):
    if len(argv) == 3 and argv[0] == "table":
        try:
            print(table.markdown(argv[1], argv[2]), end="")
        except (MeasureError, OSError, KeyError) as error:
            print(f"llacap_measure table: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 5 and argv[0] == "datasheet" and argv[3] == "--run":
        try:
            print(datasheet.rst(argv[1], argv[2], argv[4]), end="")
        except (MeasureError, OSError, KeyError, ValueError) as error:
            print(f"llacap_measure datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        print("benches: " + " ".join(BENCHES), file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"llacap_measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"llacap_measure {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
