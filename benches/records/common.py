# ---------------------------------------------------------------------------
# common.py -- shared parts of the long records
# ---------------------------------------------------------------------------
"""Runs, model cards, headers and rst tables for benches/records/*.py.

Every model-based record takes the corner's header.spice and llacap.model from
the model bench's run folder (``make`` runs that bench first, see records.mk),
simulates the Verilog-A model from build/model/llacap.osdi, and writes one rst
file under doc/records/.  Every failure raises RecordError, which the scripts
turn into a non-zero exit."""

import math
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from llacap_measure.wrdata import MeasureError, read_wrdata  # noqa: E402

OSDI = ROOT / "build" / "model" / "llacap.osdi"
MODEL_RUNS = ROOT / "build" / "records" / "model" / "spec" / "model"
MODEL_COMMAND = ("signoff sim signoff/llacap.toml model -j 3 --corner tt,slow,fast "
                 "--samples 0 --out build/records/model")
CORNERS = ["tt", "slow", "fast"]
RESISTOR = "sky130_fd_pr__res_high_po w=0.69 l=211.2"
WORKERS = 3           # ngspice processes at once
# Transients: keep method=gear and the default vntol; the trapezoidal rule
# stalled at the 0-to-1 code edge while the model's limit fell to 1 pA there.
OPTIONS = ".options reltol=1e-6 method=gear"


class RecordError(Exception):
    pass


# ---- Provenance -------------------------------------------------------------
def commit():
    """Short commit of the checkout, marked when its tree differs from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RecordError("git rev-parse failed: the record needs its commit")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                            capture_output=True, text=True).stdout
    return done.stdout.strip() + (" with uncommitted changes" if status.strip() else "")


# ---- Model bench outputs ------------------------------------------------------
def corner_files(corner):
    """The corner's header.spice and llacap.model from the model bench."""
    folder = MODEL_RUNS / corner
    header, card = folder / "header.spice", folder / "llacap.model"
    for path in (header, card):
        if not path.is_file():
            raise RecordError(f"{path} is missing: run {MODEL_COMMAND}")
    if not OSDI.is_file():
        raise RecordError(f"{OSDI} is missing: make model")
    return header, card


def card_line(corner):
    """The corner's .model line."""
    _, card = corner_files(corner)
    lines = [line for line in card.read_text().splitlines() if line.lower().startswith(".model")]
    if len(lines) != 1:
        raise RecordError(f"{card}: expected one .model line, found {len(lines)}")
    return lines[0]


def model_parameters(corner):
    """The corner's model parameters as a dict of floats."""
    values = dict(re.findall(r"(\w+)=(\S+)", card_line(corner)))
    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError as error:
        raise RecordError(f"{corner}: {error}") from None


def multiplier(params, code):
    """k_a and the current limit at a whole code, as the model computes them."""
    errors = {number: params.get(f"e{number}", 0.0) for number in range(1, 8)}
    fixed = params.get("f_fix", 0.0)
    k_a = 5 * (fixed + code) * (1 + errors.get(code, 0.0))
    k_a7 = 5 * (fixed + 7) * (1 + errors[7])
    return k_a, params["i_lim7"] * max((k_a / k_a7) ** 2, 1 / 49)


# ---- Decks and runs -----------------------------------------------------------
def deck_head(title, corner, header=True, card_text=None):
    """Title, the OSDI load, the corner's header and the model card."""
    head_file, card = corner_files(corner)
    lines = [f"* {title}", ".control", f"pre_osdi {OSDI}", ".endc"]
    if header:
        lines.append(f".include {head_file}")
    lines.append(card_text if card_text else f".include {card}")
    return lines


def run(deck, folder, name="run"):
    """One ngspice batch run in its own folder; returns its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise RecordError(f"{folder}/{name}.sp: ngspice exited {done.returncode}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise RecordError(f"{folder}/{name}.sp: {line.strip()}")
    return done.stdout


def read(path, need):
    try:
        return read_wrdata(path, need)
    except MeasureError as error:
        raise RecordError(str(error)) from None


def in_parallel(function, cases):
    """function(case) for every case, WORKERS at a time, in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, cases))


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


# ---- Measurements -----------------------------------------------------------------
def settling_time(time, value, final, band, start):
    """Time from start until |value - final| stays within band, or None."""
    outside = [k for k in range(len(time)) if time[k] >= start and abs(value[k] - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return None
    # linear interpolation to the band's edge
    outer, inner = abs(value[last] - final), abs(value[last + 1] - final)
    share = (outer - band) / (outer - inner) if outer != inner else 0.0
    return time[last] + share * (time[last + 1] - time[last]) - start


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise RecordError(f"{name}: no value")
    return value


# ---- Documents ----------------------------------------------------------------
def rst_head(script, target, name, description, title):
    rule = ".. " + "-" * 75
    lines = [f".. Generated by benches/records/{script} ({target}); edit that script, not this file.",
             rule, f".. {name} -- {description}", rule, "",
             "=" * len(title), title, "=" * len(title), ""]
    return lines


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")
    return lines


def save_png(figure, axes, path):
    """Gridded axes, written as a 64-colour PNG to keep it small."""
    from io import BytesIO
    import matplotlib.pyplot as plt
    from PIL import Image
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def write_record(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


def main_of(main, target):
    """Exit status of a record's main; a RecordError is one line and 1."""
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print(f"{target}: {error}", file=sys.stderr)
        sys.exit(1)


def paragraph(*sentences):
    """Sentences as one wrapped paragraph and a blank line."""
    text = " ".join(sentences)
    return textwrap.wrap(text, width=80, break_long_words=False, break_on_hyphens=False) + [""]


def model_run(target, revision, where):
    """The opening paragraph of a record made on the model."""
    return paragraph(
        f"Run of ``make {target}`` at commit {revision}, on the Verilog-A model",
        "(build/model/llacap.osdi) with the parameters that the model bench",
        f"(``{MODEL_COMMAND}``) gives at {where}.")


def section(number, title):
    text = f"{number}. {title}"
    return [text, "-" * len(text), ""]
