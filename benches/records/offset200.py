#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset200.py -- 200-sample offset record on transistors
# ---------------------------------------------------------------------------
"""Usage: python3 benches/records/offset200.py RUN.log RUN_FOLDER OUTPUT.rst

Reads the run of ``signoff sim signoff/llacap.toml offset -j 3 --corner tt
--samples 200`` (its printed log and its run folder), takes vos_mv from every
sample's own log, and writes the count, mean, sigma, least and greatest as an
rst table.  Exits 1 when a sample failed, printed no figure, or fewer samples
ran than asked.
"""

import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import RecordError  # noqa: E402

SAMPLES = 200
LIMIT_MV = 60.0       # offset_sigma's limit
COMMAND = "signoff sim signoff/llacap.toml offset -j 3 --corner tt --samples 200"
FIGURE = re.compile(r"^\s*vos_mv\s*=\s*(\S+)\s*$", re.M)


def samples(folder):
    runs = sorted((Path(folder) / "spec" / "offset").glob("tt_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != SAMPLES:
        raise RecordError(f"{folder}: {len(runs)} sample folders, {SAMPLES} asked")
    values = []
    for run in runs:
        log = run / "run.log"
        found = FIGURE.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(found) != 1:
            raise RecordError(f"{log}: {len(found)} vos_mv figures, one expected")
        value = float(found[0])
        if not math.isfinite(value):
            raise RecordError(f"{log}: vos_mv is not a number")
        values.append((int(run.name.rsplit("_", 1)[1]), value))
    return values


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    log_path, folder, output = Path(argv[0]), Path(argv[1]), Path(argv[2])
    if not log_path.is_file():
        raise RecordError(f"{log_path}: no log of the run")
    log = log_path.read_text(errors="replace")
    if re.search(r"runs? failed|^SIGNOFF (ERROR|FAIL)", log, re.M):
        raise RecordError(f"{log_path}: a run failed:\n{log[-1500:]}")
    summary = re.search(r"^offset .*mismatch: (.*)$", log, re.M)
    if not summary:
        raise RecordError(f"{log_path}: no figures of the offset bench")
    row = re.search(r"^row offset_sigma, (\w+)", log, re.M)
    plain = re.search(r"^Not a sign-off\. Schematic of ([^;]+);", log, re.M)
    if not plain:
        raise RecordError(f"{log_path}: does not say which cells ran as schematics")

    values = samples(folder)
    numbers = [value for _, value in values]
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    low = min(values, key=lambda item: item[1])
    high = max(values, key=lambda item: item[1])
    first30 = statistics.stdev(numbers[:30])
    beyond = sum(abs(v - mean) > 3 * sigma for v in numbers)

    text = common.rst_head("offset200.py", "make record-offset200", "offset200.rst",
                           "200-sample offset record on transistors",
                           "Offset, 200 mismatch samples (transistors)")
    cells = " and ".join(name.strip() for name in plain.group(1).split(","))
    text += common.paragraph(
        f"Figures of ``{COMMAND}``, the run that ``make record-offset200`` makes, at",
        f"commit {common.commit()}, on transistors at corner tt (1.8 V, 27 C), code 7: the",
        f"extracted core, with {cells} as schematics; one ngspice process a sample.")
    text += common.section(1, "Bench")
    text += common.paragraph(
        "The offset bench of the specification's row offset_sigma: IN held at 0.8 V",
        "through 100 Ohm, code 7, 5 pF at OUT, and the figure vos_mv = V(OUT) - V(IN)",
        "at the operating point.  Each sample draws its own mismatch with a fixed",
        "seed; signoff's --samples option takes the count, so the 200 samples that",
        "the specification asks for ran as such.")
    text += common.section(2, "Results")
    text += common.paragraph("The figures of the 200 samples, and the sigma of the first 30 (the row's own",
                             "sample count) for comparison.")
    rows = [["Samples run", f"{len(numbers)}", "samples"],
            ["Mean", f"{mean:.4g}", "mV"],
            ["Sigma", f"{sigma:.4g}", "mV"],
            [f"Least (sample {low[0]})", f"{low[1]:.4g}", "mV"],
            [f"Greatest (sample {high[0]})", f"{high[1]:.4g}", "mV"],
            ["Samples beyond 3 sigma of the mean", f"{beyond}", "samples"],
            ["Sigma of samples 1 to 30", f"{first30:.4g}", "mV"],
            ["Row offset_sigma at 200 samples (limit 60 mV)", row.group(1) if row else "not printed", "verdict"]]
    text += common.list_table(["Figure", "Value", "Unit"], rows)
    verdict = "meets" if sigma <= LIMIT_MV else "misses"
    text += common.paragraph(
        f"The 200-sample sigma {verdict} the row's {LIMIT_MV:g} mV at tt.  The seeds are fixed, so",
        "samples 1 to 30 are those of a 30-sample run at tt.  The row itself judges 30",
        "samples at each of tt, slow and fast, which this record does not replace.")
    common.write_record(output, text)
    return 0


if __name__ == "__main__":
    common.main_of(main, "record-offset200")
