#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ceq.py -- model's C_EQ and admittance phase against frequency
# ---------------------------------------------------------------------------
"""Usage: python3 benches/records/ceq.py OUTPUT.rst OUTPUT.png

The Verilog-A model alone at F, one instance per code, driven through 100 Ohm
by an AC source at 0.8 V; C_EQ = Im(Y)/(2·pi·f) and the phase of Y = I/V(F)
from 1 kHz to 1 MHz at tt, slow and fast.  Writes an rst table at four
decades and one PNG of the whole sweep.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import RecordError  # noqa: E402

CODES = range(8)
POINTS = [1e3, 10e3, 100e3, 1e6]
OUT = common.ROOT / "build" / "records" / "ceq"


def deck(corner):
    lines = common.deck_head(f"ceq: the model at each code, corner {corner}", corner, header=True)
    lines += ["vhigh chigh 0 {vdd}"]
    for code in CODES:
        pins = " ".join(f"code{code}{bit}" for bit in range(3))
        for bit, level in enumerate(common.bits(code)):
            lines.append(f"rcode{code}{bit} {'chigh' if level else '0'} code{code}{bit} 1k")
        lines += [f"vin{code} src{code} 0 dc 0.8 ac 1", f"rsrc{code} src{code} sense{code} 100",
                  f"vsense{code} sense{code} f{code} 0", f"n{code} f{code} 0 {pins} llacap"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac dec 50 1k 1meg"]
    names = []
    for code in CODES:
        lines.append(f"let y{code} = i(vsense{code})/v(f{code})")
        names.append(f"y{code}")
    lines += ["wrdata ceq.dat " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner):
    folder = OUT / corner
    common.run(deck(corner), folder)
    data = common.read(folder / "ceq.dat", ["frequency"] + [f"y{c}" for c in CODES])
    freq = np.real(data["frequency"])
    if freq[0] > 1.001e3 or freq[-1] < 0.999e6:
        raise RecordError(f"{folder}: sweep does not span 1 kHz to 1 MHz")
    result = {"freq": freq}
    for code in CODES:
        y = data[f"y{code}"]
        result[f"ceq{code}"] = np.imag(y) / (2 * math.pi * freq)
        result[f"phase{code}"] = np.degrees(np.angle(y))
    return result


def at(result, name, f):
    index = int(np.argmin(np.abs(np.log(result["freq"] / f))))
    if abs(result["freq"][index] / f - 1) > 1e-3:
        raise RecordError(f"no point at {f:g} Hz")
    return common.finite(f"{name} at {f:g} Hz", float(result[name][index]))


def plot(results, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for corner, result in results.items():
        for code in CODES:
            top.semilogx(result["freq"], result[f"ceq{code}"] * 1e12, styles[corner],
                         color=colours[code], linewidth=1,
                         label=f"code {code}" if corner == "tt" else None)
            bottom.semilogx(result["freq"], result[f"phase{code}"], styles[corner],
                            color=colours[code], linewidth=1)
    top.set_ylabel("C_EQ (pF)")
    bottom.set_ylabel("phase of Y (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=6, ncol=4, loc="upper left")
    top.set_title(label, fontsize=7)
    common.save_png(figure, (top, bottom), path)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    results = dict(zip(common.CORNERS, common.in_parallel(sweep, common.CORNERS)))
    revision = common.commit()

    text = common.rst_head("ceq.py", "make record-ceq", "ceq.rst",
                           "model's C_EQ and phase against code and frequency",
                           "C_EQ and admittance phase against frequency (model)")
    text += common.model_run("record-ceq", revision, "tt, slow and fast")
    text += common.section(1, "Bench")
    text += common.paragraph(
        "One model instance per code, its code pins through 1 kOhm to VSS or the",
        "corner's supply, is driven at F through 100 Ohm by an AC source at 0.8 V.",
        "Y = I(F)/V(F); C_EQ = Im(Y)/(2·pi·f), and the phase of Y is 90 degrees for a",
        "pure capacitance.  The sweep has 50 points a decade from 1 kHz to 1 MHz.")
    for number, corner in enumerate(common.CORNERS, start=2):
        text += common.section(number, f"Corner {corner}")
        text += common.paragraph(f"C_EQ in pF and the phase of Y in degrees at four frequencies, corner {corner}.")
        rows = []
        for code in CODES:
            rows.append([code] + [f"{at(results[corner], f'ceq{code}', f)*1e12:.4g}" for f in POINTS]
                        + [f"{at(results[corner], f'phase{code}', f):.3f}" for f in POINTS])
        text += common.list_table(["Code", "C_EQ 1 kHz", "C_EQ 10 kHz", "C_EQ 100 kHz", "C_EQ 1 MHz",
                                   "Phase 1 kHz", "Phase 10 kHz", "Phase 100 kHz", "Phase 1 MHz"], rows)
    poles = ", ".join(f"{common.model_parameters(corner)['f_p']/1e6:.3g} MHz at {corner}"
                      for corner in common.CORNERS)
    text += common.paragraph(
        "Below 10 kHz the phase falls from 90 degrees by the model's DC conductances",
        "(g_fo and k_a·g_x); above 100 kHz the active part of C_EQ and the phase fall",
        f"by the active path's first pole f_p ({poles}).  Code 0 has no active path.")
    png = Path(argv[1])
    text += common.section(len(common.CORNERS) + 2, "Figure")
    text += common.paragraph(f"The whole sweep is in {png.name} beside this file (tt solid, slow dashed,",
                             "fast dotted), from the same run.")
    common.write_record(argv[0], text)
    plot(results, png, f"make record-ceq, commit {revision}\nVerilog-A model; "
                       "tt solid, slow dashed, fast dotted")
    return 0


if __name__ == "__main__":
    common.main_of(main, "record-ceq")
