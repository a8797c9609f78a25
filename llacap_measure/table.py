# ---------------------------------------------------------------------------
# table.py -- worst corner of each row, for the datasheet
# ---------------------------------------------------------------------------
"""Turn a sign-off run's spec/values.csv into a Markdown table of worst cases."""

import csv
import math
import tomllib
from pathlib import Path

from .corners import worst
from .wrdata import MeasureError


def read_rows(config):
    """Rows of a configuration and of the files it includes, by name, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    if include:
        root = config.parent.parent
        rows.update(read_rows(root / include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: {where: value}} from values.csv; a missing or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (has signoff run?)")
    values = {}
    try:
        with path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                    values.setdefault(record["row"], {})[record["where"]] = value
                except (KeyError, TypeError, ValueError):
                    raise MeasureError(f"{path}: unreadable record {record}") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {record['row']} at {record['where']} is not finite")
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: not a values file ({error})") from None
    if not values:
        raise MeasureError(f"{path}: holds no values")
    return values


def read_sources(config):
    """{bench: source} for the benches of a configuration.  A bench whose deck
    includes the SPICE level that holds a drawn cell (one with a layout key)
    simulates that cell's extraction; every other bench its schematics."""
    config = Path(config)
    root = config.parent.parent
    data = tomllib.loads(config.read_text())
    drawn = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    sources = {}
    for bench in data.get("bench", []):
        if "command" in bench:
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            held = sorted(set(drawn) & set(cells))
            sources[bench["name"]] = ("model, against extracted " + ", ".join(held)) if held else "model"
            continue
        deck = root / bench["deck"]
        if not deck.is_file():
            raise MeasureError(f"{deck}: no such file (bench {bench['name']})")
        text = deck.read_text()
        levels = [line.split()[1] for line in text.splitlines()
                  if line.lower().startswith(".include") and len(line.split()) > 1]
        holds = [name for name in drawn for level in levels
                 if (root / level).is_file()
                 and f".subckt {name} " in (root / level).read_text().lower()]
        sources[bench["name"]] = "extracted " + ", ".join(sorted(set(holds))) if holds else "schematic"
    return sources


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def markdown(config, values_path):
    rows = read_rows(config)
    values = read_values(values_path)
    sources = read_sources(config)
    lines = ["| Row | Limit | Unit | Worst | Where | Met | Source |",
             "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        measured = values.get(name)
        source = sources.get(row["figure"].split(".")[0], "no bench")
        if not measured:
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | not measured | | no "
                         f"| {source} |")
            continue
        where, value = worst(measured, row.get("min"), row.get("max"))
        met = row.get("min", value) <= value <= row.get("max", value)
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | {value:.4g} "
                     f"| {where} | {'yes' if met else 'no'} | {source} |")
    return "\n".join(lines) + "\n"
