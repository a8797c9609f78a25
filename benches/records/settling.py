#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settling.py -- offset-cancellation loop settling on the model
# ---------------------------------------------------------------------------
"""Usage: python3 benches/records/settling.py OUTPUT.rst OUTPUT.png

The loop of a receiver's DC-offset cancellation, built in the test bench
around the filter: a behavioural forward amplifier of gain A subtracts F
from its input, OUT = V_CM + A·(V_IN - (V(F) - V_CM)), and the kit's
res_high_po (100 kOhm) from OUT into F with the Verilog-A model at F closes
it.  An offset step at V_IN settles at OUT; the record gives the settling
time to 1 % and 0.1 % of the final change, the model's peak active current
against its tanh limit, and the same settling time with the limit lifted.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import RecordError  # noqa: E402

GAIN = 10.0           # forward gain A
V_CM = 0.8            # loop's level, the model's v_q
T_STEP = 20e-6        # offset step time
T_EDGE = 10e-9        # offset step edge
T_STOP = 1e-3         # run length
T_MAX = 5e-9          # largest time step
T_TRACE = 40e-6       # figure's span after the step
CODES = [0, 6, 7]
OFFSETS = [1e-3, 10e-3, 50e-3]
LIFTED = 1.0          # i_lim7 with the limit lifted, A
OUT = common.ROOT / "build" / "records" / "settling"


def deck(corner, code, offset, lifted):
    card = common.card_line(corner)
    if lifted:
        card = " ".join(word for word in card.split() if not word.startswith("i_lim7="))
        card += f" i_lim7={LIFTED:g}"
    title = f"settling: corner {corner}, code {code}, {offset*1e3:g} mV" + (", limit lifted" if lifted else "")
    lines = common.deck_head(title, corner, card_text=card)
    lines += ["* ---- Code pins through 1 kOhm"]
    for bit, level in enumerate(common.bits(code)):
        lines += [f"vcode{bit} csrc{bit} 0 {{vdd*{level}}}", f"rcode{bit} csrc{bit} code{bit} 1k"]
    lines += ["* ---- Offset step at the receiver's input",
              f"vin rin 0 pwl(0 0 {T_STEP:g} 0 {T_STEP + T_EDGE:g} {offset:g})",
              "* ---- Forward amplifier minus the filtered output",
              f"bamp out 0 v = {V_CM:g} + {GAIN:g}*(v(rin) - (v(f) - {V_CM:g}))",
              "* ---- Filter: kit resistor into F, model at F",
              f"xr out f 0 {common.RESISTOR}",
              "n1 f 0 code0 code1 code2 llacap",
              common.OPTIONS,
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1n {T_STOP:g} 0 {T_MAX:g}",
              "let vout = v(out)", "let vf = v(f)", "let vs = v(n1#s)",
              "wrdata settling.dat vout vf vs", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(case):
    corner, code, offset, lifted = case
    folder = OUT / f"{corner}_code{code}_{offset*1e3:g}mv" / ("lifted" if lifted else "model")
    common.run(deck(corner, code, offset, lifted), folder)
    data = common.read(folder / "settling.dat", ["time", "vout", "vf", "vs"])
    time, vout = data["time"], data["vout"]
    before = float(np.interp(T_STEP, time, vout))
    final = float(vout[-1])
    change = final - before
    if abs(change) < 0.5 * GAIN / (1 + GAIN) * offset:
        raise RecordError(f"{folder}: OUT moved {change*1e3:.4g} mV for a {offset*1e3:g} mV step")
    # settled: last 100 us within 0.01 %
    tail = vout[time >= T_STOP - 100e-6]
    if np.max(np.abs(tail - final)) > 1e-4 * abs(change):
        raise RecordError(f"{folder}: OUT still moves in the last 100 us")
    result = {"change": change}
    for name, share in (("settle_1", 1e-2), ("settle_01", 1e-3)):
        value = common.settling_time(time, vout, final, share * abs(change), T_STEP)
        result[name] = common.finite(f"{folder} {name}", value)
    # multiplied current against its limit
    params = common.model_parameters(corner)
    k_a, limit = common.multiplier(params, code)
    if lifted:
        limit = LIFTED * limit / params["i_lim7"]
    tau = 1 / (2 * math.pi * params["f_p"])
    slope = (data["vf"] - data["vs"]) / tau
    current = k_a * (params.get("a_x", 1.0) * params["c_x"] * slope
                     + params.get("g_x", 0.0) * (data["vs"] - params.get("v_q", 0.8)))
    result["peak"] = float(np.max(np.abs(current)))
    result["limit"] = limit if k_a > 0 else 0.0
    result["ratio"] = result["peak"] / limit if k_a > 0 else 0.0
    # normalised trace for the figure
    keep = (time >= T_STEP) & (time <= T_STEP + T_TRACE)
    result["trace"] = (time[keep] - T_STEP, (vout[keep] - final) / change)
    return result


def compression(ratio):
    return 1 - math.tanh(ratio) / ratio if ratio > 0 else 0.0


def plot(results, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {0: "tab:blue", 6: "tab:orange", 7: "tab:green"}
    for code in CODES:
        for offset, style in ((OFFSETS[0], "-"), (OFFSETS[-1], "--")):
            time, error = results[("tt", code, offset, False)]["trace"]
            axis.semilogy(time * 1e6, np.maximum(np.abs(error), 1e-6), style, color=colours[code],
                          linewidth=1, label=f"code {code}, {offset*1e3:g} mV")
    for share in (1e-2, 1e-3):
        axis.axhline(share, color="grey", linewidth=0.5)
    axis.set_xlabel("time after the offset step (us)")
    axis.set_ylabel("|OUT - final| / final change")
    axis.set_ylim(1e-5, 20)
    axis.set_title(label, fontsize=7)
    axis.legend(fontsize=7)
    common.save_png(figure, (axis,), path)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    revision = common.commit()
    cases = [(corner, code, offset, lifted) for corner in common.CORNERS for code in CODES
             for offset in OFFSETS for lifted in (False, True)]
    results = dict(zip(cases, common.in_parallel(measure, cases)))

    rows = []
    for corner in common.CORNERS:
        for code in CODES:
            for offset in OFFSETS:
                model = results[(corner, code, offset, False)]
                free = results[(corner, code, offset, True)]
                active = code > 0
                rows.append([corner, code, f"{offset*1e3:g}", f"{model['change']*1e3:.4g}",
                             f"{model['settle_1']*1e6:.4g}", f"{model['settle_01']*1e6:.4g}",
                             f"{free['settle_01']*1e6:.4g}",
                             f"{model['peak']*1e6:.3g}" if active else "none",
                             f"{model['limit']*1e6:.3g}" if active else "none",
                             f"{model['ratio']:.2f}" if active else "none",
                             f"{100*compression(model['ratio']):.2g}" if active else "none"])
    plain = [(case, result) for case, result in results.items() if not case[3]]
    worst_case, worst = max(plain, key=lambda item: item[1]["ratio"])
    slow_case, slow = max(plain, key=lambda item: item[1]["settle_01"])
    moved = max(abs(result["settle_01"] - results[case[:3] + (True,)]["settle_01"]) for case, result in plain)
    # agreement within one largest time step
    shorter = all(result["settle_01"] <= results[case[:3] + (True,)]["settle_01"] + T_MAX
                  for case, result in plain)
    reached = [case for case, result in plain if result["ratio"] >= 1]

    text = common.rst_head("settling.py", "make record-settling", "settling.rst",
                           "offset-cancellation loop settling on the model",
                           "Offset-cancellation loop settling (model)")
    text += common.model_run("record-settling", revision,
                             "each corner, and the kit's res_high_po under the same corner's header")
    text += common.section(1, "Loop")
    text += common.paragraph(
        "The loop is the test bench's, not the IP's.  A behavioural amplifier of",
        f"gain A = {GAIN:g} takes the receiver's input and subtracts the filter's output:",
        f"OUT = {V_CM:g} V + A·(V_IN - (V(F) - {V_CM:g} V)).  OUT drives the kit's res_high_po",
        "(w = 0.69 um, l = 211.2 um, 100 kOhm nominal) into F, where the model sits",
        "alone: the filter's output is taken at F, and the buffer (gain 0.99 to 1.0)",
        "is left out.  The code pins are held through 1 kOhm.  At DC the loop leaves",
        "A/(1 + A) of the input offset at OUT, against A without it, and its time",
        "constant is R·C_EQ/(1 + A).")
    text += common.paragraph(
        f"V_IN steps by the offset at {T_STEP*1e6:g} us with a {T_EDGE*1e9:g} ns edge; the run",
        f"lasts {T_STOP*1e3:g} ms, with time steps of {T_MAX*1e9:g} ns at most.  A settling time",
        "runs from the step until OUT stays within 1 % or 0.1 % of its final change",
        f"(OUT at {T_STOP*1e3:g} ms less OUT before the step).  Every run is checked to move",
        "by less than 0.01 % of that change over its last 100 us.")
    text += common.section(2, "Settling times")
    text += common.paragraph(
        "The table gives OUT's final change, the settling times, the 0.1 % time with",
        f"the model's current limit lifted (i_lim7 = {LIFTED:g} A), the peak of the model's",
        "multiplied current i_a before its limit (from V(F) and the model's internal",
        "node behind the pole f_p), the limit i_lim at the code, their ratio x, and",
        "the compression 1 - tanh(x)/x that the limit applies to i_a at that peak.")
    text += common.list_table(["Corner", "Code", "Offset (mV)", "OUT change (mV)", "1 % (us)",
                               "0.1 % (us)", "0.1 %, no limit (us)", "Peak i_a (uA)",
                               "i_lim (uA)", "i_a / i_lim", "Compression (%)"], rows)
    text += common.paragraph(
        f"The slowest case settles to 0.1 % in {slow['settle_01']*1e6:.3g} us ({slow_case[0]}, code",
        f"{slow_case[1]}, {slow_case[2]*1e3:g} mV): the loop settles in microseconds, and the",
        f"{T_STOP*1e3:g} ms run shows no slower part.  Code 0 has no active path, so it has no i_a.")
    text += common.section(3, "Current limit")
    if reached:
        where = "; ".join(f"{case[0]} code {case[1]} {case[2]*1e3:g} mV" for case in reached)
        text += common.paragraph(f"The model's current limit is reached (x of 1 or more) at {where}.")
    else:
        text += common.paragraph("The model's current limit is not reached: x stays below 1 in every case.")
    text += common.paragraph(
        f"The highest x is {worst['ratio']:.2f} ({worst_case[0]}, code {worst_case[1]},",
        f"{worst_case[2]*1e3:g} mV), where tanh takes {100*compression(worst['ratio']):.2g} % off i_a",
        f"at its peak.  The limit moves the 0.1 % settling time by {moved*1e9:.3g} ns at most",
        "(shorter with the limit, which takes active current and so capacitance off F",
        f"while it slews; at 1 mV the two agree within the {T_MAX*1e9:g} ns time step)." if shorter
        else "(longer with the limit in some cases).")
    png = Path(argv[1])
    text += common.section(4, "Figure")
    text += common.paragraph(
        f"OUT's distance from its final value at tt, codes {', '.join(map(str, CODES))},",
        f"{OFFSETS[0]*1e3:g} mV and {OFFSETS[-1]*1e3:g} mV, is in {png.name} beside this file, from the",
        "same run; grey lines mark 1 % and 0.1 %.")
    common.write_record(argv[0], text)
    plot(results, png, f"make record-settling, commit {revision}\nVerilog-A model at tt; "
                       f"forward gain A = {GAIN:g}; solid {OFFSETS[0]*1e3:g} mV, dashed {OFFSETS[-1]*1e3:g} mV")
    return 0


if __name__ == "__main__":
    common.main_of(main, "record-settling")
