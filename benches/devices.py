#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# devices.py -- current mismatch of each matched device at its bias
# ---------------------------------------------------------------------------
"""Usage: python3 benches/devices.py [--corner tt|ss|ff] [CSV ...]

Each CSV row (benches/devices/*.csv by default) names one matched device:
block, device, model, w, l, nf, current_ua, vds.  For each row ngspice runs
60 mismatched instances at one gate voltage and the given drain voltage,
sweeps that gate voltage, and the row is read where the mean current equals
current_ua.  Prints gate voltage, gm/I and sigma(I)/I.  Exits 1 when a run
fails or a current is out of the swept range.
"""

import csv
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("/opt/pdk/sky130A/libs.tech/combined")
INSTANCES = 60
SEED = 1
SUPPLY = 1.8
STEP = 0.002
CORNERS = {"tt": (27, "res_typical__cap_typical"),
           "ss": (-40, "res_high__cap_high"),
           "ff": (105, "res_low__cap_low")}


def header(corner):
    temp, rescap = CORNERS[corner]
    lines = ["* devices.py mismatch run", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", f"corners/{corner}.spice", f"rescap/{rescap}.spice"):
        lines.append(f".include {KIT / name}")
    lines += [f".option seed={SEED}", f".temp {temp}"]
    return lines


def deck(row, corner, data):
    model = row["model"].strip()
    w, l, nf = float(row["w"]), float(row["l"]), int(row["nf"])
    vds = float(row["vds"])
    finger = w / nf
    junction = (f"ad={finger * 0.29 * ((nf + 1) // 2):.4g} as={finger * 0.29 * ((nf + 2) // 2):.4g} "
                f"pd={2 * ((nf + 1) // 2) * (finger + 0.29):.4g} ps={2 * ((nf + 2) // 2) * (finger + 0.29):.4g}")
    p_type = model.startswith("pfet")
    lines = header(corner)
    if p_type:
        lines += [f"vs s 0 {SUPPLY}", "vg s g 0", f"vd s d {vds}"]
    else:
        lines += ["vs s 0 0", "vg g 0 0", f"vd d 0 {vds}"]
    for k in range(INSTANCES):
        lines += [f"vm{k} d d{k} 0",
                  f"xm{k} d{k} g s s sky130_fd_pr__{model} W={w} L={l} nf={nf} {junction}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"dc vg 0 {SUPPLY} {STEP}",
              "wrdata " + str(data) + " " + " ".join(f"i(vm{k})" for k in range(INSTANCES)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(row, corner):
    target = float(row["current_ua"]) * 1e-6
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        data = folder / "currents.dat"
        (folder / "run.sp").write_text(deck(row, corner, data))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed for {row['device']}: {run.stdout[-400:]}{run.stderr[-400:]}")
        table = np.loadtxt(data)
    gate = table[:, 0]
    currents = np.abs(table[:, 1:])
    mean = currents.mean(axis=1)
    if not mean[0] < target < mean[-1]:
        raise RuntimeError(f"{row['device']}: {target * 1e6:g} uA is outside the swept range")
    index = int(np.searchsorted(mean, target))
    share = (np.log(target) - np.log(mean[index - 1])) / (np.log(mean[index]) - np.log(mean[index - 1]))
    vgs = gate[index - 1] + share * STEP
    sigma = currents.std(axis=1) / mean
    gm_over_i = np.gradient(np.log(mean), gate)
    return (vgs, float(np.interp(vgs, gate, gm_over_i)), 100 * float(np.interp(vgs, gate, sigma)))


def main(argv):
    corner = "tt"
    if argv[:1] == ["--corner"]:
        corner, argv = argv[1], argv[2:]
    if corner not in CORNERS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    files = [Path(name) for name in argv] or sorted((ROOT / "benches" / "devices").glob("*.csv"))
    if not files:
        print("devices.py: no device tables", file=sys.stderr)
        return 1
    print(f"Current mismatch, {INSTANCES} instances, seed {SEED}, corner {corner}")
    print(f"{'block':<11}{'device':<10}{'model':<14}{'W':>6}{'L':>6}{'nf':>4}"
          f"{'I (uA)':>9}{'VGS (V)':>9}{'gm/I':>7}{'sigma %':>9}")
    status = 0
    for path in files:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                try:
                    vgs, gm_over_i, sigma = measure(row, corner)
                except (RuntimeError, ValueError, KeyError, OSError) as error:
                    print(f"devices.py: {path.name}: {error}", file=sys.stderr)
                    status = 1
                    continue
                print(f"{row['block']:<11}{row['device']:<10}{row['model']:<14}{float(row['w']):>6g}"
                      f"{float(row['l']):>6g}{int(row['nf']):>4}{float(row['current_ua']):>9.4g}"
                      f"{vgs:>9.3f}{gm_over_i:>7.1f}{sigma:>9.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
