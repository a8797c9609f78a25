#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves.py -- the datasheet's curves from runs at tt
# ---------------------------------------------------------------------------
"""Usage: python3 doc/curves.py RUNS OUTPUT --run TEXT

RUNS holds the spec folder of `signoff sim signoff/llacap.toml codes phase lpf filter
--corner tt --samples 0`, one BENCH/tt folder a bench.  Writes curve_ceq.png,
curve_phase.png, curve_lpf.png and curve_step.png to OUTPUT, each with TEXT, which
names the run, in small print at its foot.  Exits 1 on a missing or broken run.
"""

import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from llacap_measure import MeasureError, read_wrdata, signals  # noqa: E402
from llacap_measure.__main__ import codes as code_figures  # noqa: E402

CORNER = "tt"
CODES = range(8)
LPF_FILES = {0: "lpf0.dat", 6: "lpf.dat", 7: "lpf7.dat"}
CEQ_TOLERANCE = 0.12
PHASE_LIMIT_DEG = 5
F3DB_WINDOW_KHZ = (7.5, 12.5)
STEP_WINDOW_US = (-20, 150)
SIZE_INCHES = (6.4, 4.0)
DPI = 100


# ---- Figures -----------------------------------------------------------------
def figure(pyplot, title):
    fig, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    return fig, axes


def footed(fig, run):
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(run, 130)), fontsize=6, color="0.35",
             va="bottom")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return fig


# ---- Curves --------------------------------------------------------------------
def ceq_curve(pyplot, runs, run):
    figures = code_figures(runs / "codes" / CORNER)
    measured = [figures[f"ceq{code}_pf"] for code in CODES]
    target = [20 * (code + 2) for code in CODES]
    fig, axes = figure(pyplot, "C_EQ against code, AC at 10 kHz, tt")
    axes.plot(CODES, target, "--", color="0.5", linewidth=1, label="k·4 pF, k = 5·(code + 2)")
    axes.plot(CODES, measured, "o-", color="C0", markersize=4, label="active capacitor")
    for code in (0, 7):
        axes.errorbar(code, target[code], yerr=CEQ_TOLERANCE * target[code], fmt="none",
                      ecolor="C3", capsize=4, linewidth=1)
    axes.plot([], [], color="C3", label="±12 % window, codes 0 and 7")
    axes.set_xlabel("code", fontsize=9)
    axes.set_ylabel("C_EQ (pF)", fontsize=9)
    axes.legend(fontsize=8)
    return footed(fig, run)


def phase_curve(pyplot, runs, run):
    data = read_wrdata(runs / "phase" / CORNER / "phase.dat", need=("frequency", "vnode", "inode"))
    frequency = np.real(data["frequency"])
    phase = np.degrees(np.angle(signals.admittance(data["vnode"], data["inode"])))
    fig, axes = figure(pyplot, "Admittance phase of node F, code 7, tt")
    axes.semilogx(frequency / 1e3, phase, color="C0", label="active capacitor")
    axes.axhline(90, color="0.5", linestyle="--", linewidth=1, label="ideal capacitor")
    axes.axhline(90 - PHASE_LIMIT_DEG, color="C3", linewidth=1, label="90° ± 5°")
    axes.axhline(90 + PHASE_LIMIT_DEG, color="C3", linewidth=1)
    axes.set_xlabel("frequency (kHz)", fontsize=9)
    axes.set_ylabel("phase of Y (deg)", fontsize=9)
    axes.legend(fontsize=8)
    return footed(fig, run)


def lpf_curve(pyplot, runs, run):
    fig, axes = figure(pyplot, "Filter response, IN to OUT with 5 pF load, tt")
    for code, name in LPF_FILES.items():
        data = read_wrdata(runs / "lpf" / CORNER / name, need=("frequency", "vout"))
        frequency = np.real(data["frequency"])
        corner_khz = signals.corner_frequency(frequency, data["vout"]) / 1e3
        axes.semilogx(frequency, 20 * np.log10(np.abs(data["vout"])),
                      label=f"code {code}, -3 dB at {corner_khz:.3g} kHz")
    axes.axvspan(F3DB_WINDOW_KHZ[0] * 1e3, F3DB_WINDOW_KHZ[1] * 1e3, color="C3", alpha=0.12,
                 label="code 6 window, 7.5 kHz to 12.5 kHz")
    axes.axhline(-3, color="0.5", linestyle="--", linewidth=1)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("gain (dB)", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    return footed(fig, run)


def step_curve(pyplot, runs, run):
    data = read_wrdata(runs / "filter" / CORNER / "filter.dat", need=("time", "vin", "vout"))
    time = data["time"]
    step_time = signals.step_start(time, data["vin"])
    tau_us = signals.step_time_constant(time, data["vout"], step_time) * 1e6
    shown = (time >= step_time + STEP_WINDOW_US[0] * 1e-6) & (time <= step_time + STEP_WINDOW_US[1] * 1e-6)
    before = data["vin"][time < step_time - 1e-6][-1]
    elapsed = (time[shown] - step_time) * 1e6
    fig, axes = figure(pyplot, "Response to a 20 mV input step, code 7, tt")
    axes.plot(elapsed, 1e3 * (data["vin"][shown] - before), color="0.5", linewidth=1, label="IN")
    axes.plot(elapsed, 1e3 * (data["vout"][shown] - before), color="C0",
              label=f"OUT, time constant {tau_us:.3g} us")
    axes.set_xlabel("time from the step (us)", fontsize=9)
    axes.set_ylabel("level above 0.8 V (mV)", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    return footed(fig, run)


CURVES = {"curve_ceq.png": ceq_curve, "curve_phase.png": phase_curve,
          "curve_lpf.png": lpf_curve, "curve_step.png": step_curve}


def main(argv):
    if len(argv) != 4 or argv[2] != "--run" or not argv[3].strip():
        print(__doc__.strip(), file=sys.stderr)
        return 2
    runs, output, run = Path(argv[0]), Path(argv[1]), " ".join(argv[3].split())
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        print(f"curves.py: matplotlib is needed ({error})", file=sys.stderr)
        return 1
    if not output.is_dir():
        print(f"curves.py: {output}: no such folder", file=sys.stderr)
        return 1
    # Every run is read before any PNG is written, so a broken run leaves the old set whole.
    try:
        figures = {name: curve(pyplot, runs, run) for name, curve in CURVES.items()}
    except MeasureError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    for name, fig in figures.items():
        fig.savefig(output / name, dpi=DPI, metadata={"Software": None})
        pyplot.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
