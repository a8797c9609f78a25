#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# codesteps.py -- code steps through all eight codes on the model
# ---------------------------------------------------------------------------
"""Usage: python3 benches/records/codesteps.py OUTPUT.rst OUTPUT.png

F is driven through the kit's res_high_po from a DC level, the Verilog-A
model at F, and the code steps 0, 1, ... 7, 6, ... 0, each held long enough
to settle.  The code pins are driven by sources with 10 ns edges through
1 kOhm.  For each step the record gives F's peak disturbance from its level
before the step, the shift it settles to, and the settling time.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import RecordError  # noqa: E402

LEVEL = 0.7           # DC level at IN, off the model's v_q
SEQUENCE = list(range(8)) + list(range(6, -1, -1))
T_FIRST = 100e-6      # first step
T_HOLD = 300e-6       # hold of each code
T_EDGE = 10e-9        # code edge
T_MAX = 20e-9         # largest time step
BAND = 1e-2           # settling band, share of the peak disturbance
FLOOR = 1e-7          # settling band's floor, V
OUT = common.ROOT / "build" / "records" / "codesteps"


def edges():
    return [T_FIRST + index * T_HOLD for index in range(len(SEQUENCE) - 1)]


def pwl(bit, vdd):
    points = [(0.0, vdd * ((SEQUENCE[0] >> bit) & 1))]
    for index, start in enumerate(edges()):
        old, new = (SEQUENCE[index] >> bit) & 1, (SEQUENCE[index + 1] >> bit) & 1
        if old != new:
            points += [(start, vdd * old), (start + T_EDGE, vdd * new)]
    return " ".join(f"{time:.9g} {level:g}" for time, level in points)


def deck(corner):
    header, _ = common.corner_files(corner)
    vdd = corner_vdd(header)
    stop = T_FIRST + (len(SEQUENCE) - 1) * T_HOLD
    lines = common.deck_head(f"codesteps: corner {corner}", corner)
    lines += ["* ---- Code pins: 10 ns edges through 1 kOhm"]
    for bit in range(3):
        lines += [f"vcode{bit} csrc{bit} 0 pwl({pwl(bit, vdd)})", f"rcode{bit} csrc{bit} code{bit} 1k"]
    lines += ["* ---- DC level through the kit resistor into F",
              f"vin in 0 {LEVEL:g}",
              f"xr in f 0 {common.RESISTOR}",
              "n1 f 0 code0 code1 code2 llacap",
              common.OPTIONS,
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1n {stop:.9g} 0 {T_MAX:g}",
              "let vf = v(f)", "wrdata codesteps.dat vf", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_vdd(header):
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[3])
    raise RecordError(f"{header}: no .param vdd")


def measure(corner):
    folder = OUT / corner
    common.run(deck(corner), folder)
    data = common.read(folder / "codesteps.dat", ["time", "vf"])
    time, vf = data["time"], data["vf"]
    steps = []
    for index, start in enumerate(edges()):
        end = start + T_HOLD
        before = float(np.interp(start, time, vf))
        window = (time >= start) & (time <= end)
        times, values = time[window], vf[window]
        after = float(np.interp(end, time, vf))
        # settled: last tenth within the floor
        tail = values[times >= end - 0.1 * T_HOLD]
        if np.max(np.abs(tail - after)) > FLOOR:
            raise RecordError(f"{folder}: F still moves at the end of step {index + 1}")
        peak = float(values[np.argmax(np.abs(values - before))] - before)
        band = max(BAND * abs(peak), FLOOR)
        settle = common.settling_time(times, values, after, band, start)
        steps.append({"from": SEQUENCE[index], "to": SEQUENCE[index + 1], "peak": peak,
                      "shift": after - before, "band": band, "before": before,
                      "settle": common.finite(f"{folder} step {index + 1}", settle)})
    return {"steps": steps, "time": time, "vf": vf}


def plot(results, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    for corner, result in results.items():
        start = result["steps"][0]["before"]
        axis.plot(result["time"] * 1e3, (result["vf"] - start) * 1e6, styles[corner],
                  linewidth=1, label=corner)
    top = axis.get_ylim()[1]
    for index, start in enumerate(edges()):
        axis.axvline(start * 1e3, color="grey", linewidth=0.3)
        axis.text(start * 1e3, top, str(SEQUENCE[index + 1]), fontsize=6, ha="center", va="bottom")
    axis.set_xlabel("time (ms); the code after each step stands above its edge")
    axis.set_ylabel("V(F) less its level before the first step (uV)")
    axis.set_title(label, fontsize=7, pad=12)
    axis.legend(fontsize=7)
    common.save_png(figure, (axis,), path)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    results = dict(zip(common.CORNERS, common.in_parallel(measure, common.CORNERS)))
    revision = common.commit()

    text = common.rst_head("codesteps.py", "make record-codesteps", "codesteps.rst",
                           "code steps through all eight codes on the model",
                           "Code steps (model)")
    text += common.model_run("record-codesteps", revision,
                             "each corner, and the kit's res_high_po under the same corner's header")
    text += common.section(1, "Bench")
    text += common.paragraph(
        f"A DC source at {LEVEL:g} V drives F through the kit's res_high_po (w = 0.69 um,",
        "l = 211.2 um); the model sits alone at F, and F is the record's output (the",
        "buffer is left out).  The code pins are driven through 1 kOhm by sources",
        f"with {T_EDGE*1e9:g} ns edges between 0 V and the corner's supply.  The code runs",
        ", ".join(str(c) for c in SEQUENCE) + f", the first step at {T_FIRST*1e6:g} us, each code",
        f"held {T_HOLD*1e6:g} us; the largest time step is {T_MAX*1e9:g} ns.  The level sits off",
        "the model's v_q (0.8 V), so that the code-dependent loss k_a·g_x moves F.")
    text += common.paragraph(
        "The bench runs ngspice with Gear integration and the default vntol.  A model",
        "whose current limit fell as k_a squared to a 1 pA floor near code 0 stalled",
        "the trapezoidal rule at the first edge (code 0 to 1); the model now holds the",
        "limit at its code-1 value below code 1, and Gear is kept.")
    steps = [step for result in results.values() for step in result["steps"]]
    floored = all(step["band"] == FLOOR for step in steps)
    clean = all(abs(step["peak"] - step["shift"]) <= 0.01 * abs(step["shift"]) for step in steps)
    text += common.paragraph(
        "For each step: the peak disturbance is F's largest distance from its level",
        "just before the step, within the hold; the shift is F at the end of the",
        "hold less F before the step; the settling time runs from the edge until F",
        f"stays within {BAND*100:g} % of the peak disturbance or {FLOOR*1e6:g} uV, whichever is larger,",
        "of its level at the end of the hold" + (f" (the {FLOOR*1e6:g} uV floor holds at every step here)."
                                                 if floored else "."),
        f"Each hold is checked to stay within {FLOOR*1e6:g} uV over its last tenth.")
    text += common.paragraph(
        "The model holds no charge injection from the code switches and no bias",
        "settling inside the multiplier: a code step changes only its coefficients",
        "(k_a, i_lim, and c_y0 to and from code 0), none of which carries charge, so F",
        "moves by the change in the loss k_a·g_x·(V(F) - v_q) through the resistor, with",
        "the node's time constant R·C_EQ.  The transistors' own code-step glitch is not",
        "in this record." + ("  No step overshoots: each peak disturbance is its shift, within 1 %."
                             if clean else ""))
    for number, corner in enumerate(common.CORNERS, start=2):
        text += common.section(number, f"Corner {corner}")
        steps = results[corner]["steps"]
        text += common.paragraph(f"The fourteen steps at {corner}; F sat at {steps[0]['before']:.6f} V",
                                 "before the first.")
        rows = [[index + 1, f"{step['from']} to {step['to']}", f"{step['peak']*1e3:.4g}",
                 f"{step['shift']*1e3:.4g}", f"{step['settle']*1e6:.3g}"] for index, step in enumerate(steps)]
        text += common.list_table(["Step", "Code", "Peak disturbance (mV)", "Shift (mV)",
                                   "Settling (us)"], rows)
    png = Path(argv[1])
    text += common.section(len(common.CORNERS) + 2, "Figure")
    text += common.paragraph(f"F against time at the three corners is in {png.name} beside this file,",
                             "from the same run.")
    common.write_record(argv[0], text)
    plot(results, png, f"make record-codesteps, commit {revision}\nVerilog-A model at tt, "
                       f"slow and fast; F from {LEVEL:g} V through res_high_po")
    return 0


if __name__ == "__main__":
    common.main_of(main, "record-codesteps")
