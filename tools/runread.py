"""runread.py: read one sign-off run folder for the datasheet (tools/datasheet.py, tools/plots.py).

What signoff leaves in build/signoff/NAME/ (`signoff run`) or in the --out folder of `signoff sim`:
spec/values.csv (row, where, value, unit, netlist), spec/table.md, report.json, and each bench's run
folders spec/BENCH/CORNER/. The rows' limits come from the configuration (signoff/lo24.toml and the locked
signoff/lo24.limits.toml that it includes). Every reader here fails with DatasheetError on a missing file,
column, row or figure: nothing is skipped or read as zero.
"""

import csv
import math
import re
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


class DatasheetError(RuntimeError):
    """A missing or unreadable input of the datasheet: make datasheet prints it and fails."""


def need(path, what):
    """PATH itself, or DatasheetError naming WHAT is missing."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing {what}: {path}")
    return path


# ----------------------------------------------------------------------------------------------- config
def read_config(path):
    """The configuration with its included files merged: {'spec': [rows], 'bench': [benches], 'corner': [...],
    'cell': [...]}. Each row keeps its own keys (name, figure, min, max, unit, about, corners, samples,
    stretch)."""
    path = need(path, "sign-off configuration")
    root = path.parent.parent  # signoff/NAME.toml: paths inside are relative to the project's root
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"spec": [], "bench": [], "corner": [], "cell": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(root / name)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    for row in merged["spec"]:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a [[spec]] row without name, figure and a limit: {row}")
    return merged


def row_limit(row):
    """('at least', min) or ('at most', max); a row with both gives the pair of both."""
    if "min" in row and "max" in row:
        return ("between", (row["min"], row["max"]))
    return ("at least", row["min"]) if "min" in row else ("at most", row["max"])


def margin(row, value):
    """How far VALUE is inside the row's limit, in the row's unit (negative: outside)."""
    kind, limit = row_limit(row)
    if kind == "at least":
        return value - limit
    if kind == "at most":
        return limit - value
    return min(value - limit[0], limit[1] - value)


def worse(row, a, b):
    """The worse of two values of ROW (the one with the smaller margin)."""
    return a if margin(row, a) <= margin(row, b) else b


# ----------------------------------------------------------------------------------------------- values
def read_values(path):
    """spec/values.csv: [{'row', 'where', 'value' (float), 'unit', 'netlist'}]."""
    path = need(path, "values file of the run (spec/values.csv)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        want = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not want <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks {sorted(want)}")
        out = []
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: value {line['value']!r} is not finite")
            out.append({"row": line["row"], "where": line["where"], "value": value, "unit": line["unit"],
                        "netlist": line["netlist"]})
    if not out:
        raise DatasheetError(f"{path} holds no values")
    return out


SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def per_corner(rows, values):
    """{row name: {column: worst value}} with columns the corners and 'samples' (the mismatch samples, worst
    of all), from the values of each row; a row's values at one corner (several cases) give their worst."""
    by_name = {row["name"]: row for row in rows}
    table = {}
    for v in values:
        row = by_name.get(v["row"])
        if row is None:
            raise DatasheetError(f"values.csv names row {v['row']!r}, which the configuration lacks")
        column = "samples" if SAMPLE.match(v["where"]) else v["where"]
        cell = table.setdefault(v["row"], {})
        cell[column] = v["value"] if column not in cell else worse(row, cell[column], v["value"])
    return table


def worst(row, cells):
    """(value, column) of the worst value of a row over its columns."""
    best = None
    for column, value in cells.items():
        if best is None or margin(row, value) < margin(row, best[0]):
            best = (value, column)
    if best is None:
        raise DatasheetError(f"row {row['name']} has no value")
    return best


# ----------------------------------------------------------------------------------------------- table.md
def read_status(path):
    """spec/table.md: {row's about text: status}, from its header row | Row | ... | Status |."""
    path = need(path, "table of the run (spec/table.md)")
    lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if "Row" not in head or "Status" not in head:
        raise DatasheetError(f"{path}: header {head} lacks Row and Status")
    i_row, i_status = head.index("Row"), head.index("Status")
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}: a line with {len(cells)} cells, not {len(head)}: {line}")
        out[cells[i_row]] = cells[i_status]
    return out


# ----------------------------------------------------------------------------------------------- logs
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(path, name=None):
    """The 'name = number' lines of a bench's log: {name: [values in order]}; with NAME, its values only
    (DatasheetError when there are none)."""
    path = need(path, "bench log")
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        got = FIGURE.match(line)
        if got:
            out.setdefault(got.group(1), []).append(float(got.group(2)))
    if name is None:
        return out
    if name not in out:
        raise DatasheetError(f"{path} prints no figure {name}")
    return out[name]


TRIM_AC = re.compile(r"^trim: code (\d) VTUNE (\S+) V small-signal: VCO (\S+) GHz, ILFT (\S+) GHz\s*$", re.M)
TRIM_RUN = re.compile(r"^trim: code (\d) VTUNE (\S+) V: VCO (\S+) GHz, 3 x VCO (\S+) GHz", re.M)


def trim_log(path):
    """A trim search's log (band, out, macro ...): ({(code, vtune): (f_vco, f_ilft) small-signal GHz},
    {(code, vtune): f_vco GHz of the fast transistor runs})."""
    text = need(path, "trim log").read_text(errors="replace")
    ac = {(int(c), float(v)): (float(f), float(g)) for c, v, f, g in TRIM_AC.findall(text)}
    runs = {(int(c), float(v)): float(f) for c, v, f, _ in TRIM_RUN.findall(text)}
    if not ac:
        raise DatasheetError(f"{path} holds no small-signal trim lines ('trim: code K VTUNE V small-signal')")
    return ac, runs


TUNING_HEAD = ["code", "vtune_v", "f_out_model_ghz", "f_out_run_ghz", "f_ilft_free_ghz"]


def read_tuning(path):
    """The model bench's tuning.csv: [{'code', 'vtune_v', 'f_out_model_ghz' (None where the model is not
    locked), 'f_out_run_ghz' (None where no transistor run), 'f_ilft_free_ghz'}]. Lines starting with '#'
    are comments. Every code must have some locked model point, and some line a transistor run."""
    path = need(path, "tuning table of the model bench (tuning.csv)")
    lines = [l for l in path.read_text().splitlines() if l.strip() and not l.lstrip().startswith("#")]
    if not lines or [c.strip() for c in lines[0].split(",")] != TUNING_HEAD:
        raise DatasheetError(f"{path}: header is not {','.join(TUNING_HEAD)}")
    out = []
    for number, line in enumerate(lines[1:], start=2):
        cells = [c.strip() for c in line.split(",")]
        if len(cells) != len(TUNING_HEAD):
            raise DatasheetError(f"{path}, data line {number}: {len(cells)} cells, not {len(TUNING_HEAD)}")
        try:
            row = {"code": int(cells[0]), "vtune_v": float(cells[1]),
                   "f_out_model_ghz": float(cells[2]) if cells[2] else None,
                   "f_out_run_ghz": float(cells[3]) if cells[3] else None,
                   "f_ilft_free_ghz": float(cells[4])}
        except ValueError:
            raise DatasheetError(f"{path}, data line {number}: not a number in {line!r}") from None
        out.append(row)
    codes = {r["code"] for r in out}
    if codes != {0, 1, 2, 3}:
        raise DatasheetError(f"{path}: codes {sorted(codes)}, not 0 to 3")
    for code in sorted(codes):
        if all(r["f_out_model_ghz"] is None for r in out if r["code"] == code):
            raise DatasheetError(f"{path}: code {code} has no locked model point (f_out_model_ghz)")
    if all(r["f_out_run_ghz"] is None for r in out):
        raise DatasheetError(f"{path}: no line holds a transistor run (f_out_run_ghz)")
    return out


def read_columns(path, columns, what):
    """A whitespace-separated numeric text file (ngspice's wrdata): an array of shape (lines, COLUMNS)."""
    import numpy as np
    path = need(path, what)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise DatasheetError(f"{path}: {data.shape[1]} columns and {data.shape[0]} lines, not {columns} columns")
    return data


# ----------------------------------------------------------------------------------------------- pending
def read_pending(path):
    """signoff/pending: [(key, reason)], comments and blank lines left out."""
    path = need(path, "pending list")
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: the entry {key!r} has no reason")
        out.append((key, reason.strip()))
    return out
