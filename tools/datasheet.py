"""datasheet.py: docs/datasheet.md and its plots (docs/plots/) from one sign-off run (`make datasheet`).

    python3 tools/datasheet.py --run build/signoff/lo24 --run-name "CI run of commit abc1234, 2026-12-22"
        [--from BENCH=FOLDER --from-name BENCH=WORDS ...]

RUN is a folder that `signoff run` (build/signoff/lo24) or `signoff sim --out` leaves: spec/values.csv,
spec/table.md, report.json and each bench's run folders spec/BENCH/CORNER/. --from takes one bench's run
folders from another such folder (FOLDER may hold {corner}: one `signoff sim` run a corner), named by
--from-name; the datasheet and that bench's plots name it. The prose lives in docs/datasheet.in.md; each
@@SECTION@@ line there is filled from the runs, and {{worst:ROW}} / {{value:ROW}} / {{limit:ROW}} in its
text give a row's worst figure with its corner, the same without the corner, and its limit. Any missing file, section, figure or row fails the whole build (exit 1) with a
message; nothing is skipped.
"""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import runread as rr  # noqa: E402
from runread import CORNERS, DatasheetError  # noqa: E402

CONFIG = "signoff/lo24.toml"
TEMPLATE = "docs/datasheet.in.md"
OUT = "docs/datasheet.md"
PLOTS = "docs/plots"
EXTREMES = ("tt", "ss_hot", "ff_cold")  # the tuning plots' corners: typical, lowest and highest frequency
LATE_BENCHES = ("logic", "flow", "model")  # the sequencing section's benches, filled once in the configuration
CORES = ("vco_core", "ilft_core")


# ----------------------------------------------------------------------------------------------- sources
class Sources:
    """Where each bench's run folders are: the sign-off run, or a --from folder for that bench."""

    def __init__(self, run, run_name, extra=None):
        self.run, self.run_name = Path(run), run_name
        self.extra = dict(extra or {})  # bench: (folder pattern, words)

    def name(self, bench):
        return self.extra[bench][1] if bench in self.extra else self.run_name

    def scratch(self, bench):
        return bench in self.extra

    def folder(self, bench, corner):
        base = Path(self.extra[bench][0].format(corner=corner)) if bench in self.extra else self.run
        return rr.need(base / "spec" / bench / corner, f"run folder of bench {bench} at {corner}")

    def has(self, bench, corner):
        base = Path(self.extra[bench][0].format(corner=corner)) if bench in self.extra else self.run
        return (base / "spec" / bench / corner).is_dir()


# ----------------------------------------------------------------------------------------------- numbers
def fmt(x, digits=4):
    """A figure as the tables print it: 4 significant digits, no exponent between 1e-3 and 1e6."""
    if x == 0:
        return "0"
    if 1e-3 <= abs(x) < 1e6:
        return f"{x:.{digits}g}" if abs(x) < 10 ** digits else f"{x:.0f}"
    return f"{x:.{digits - 1}e}"


def limit_text(row):
    kind, limit = rr.row_limit(row)
    unit = f" {row['unit']}" if row.get("unit") else ""
    if kind == "between":
        return f"{fmt(limit[0])} to {fmt(limit[1])}{unit}"
    return f"{kind} {fmt(limit)}{unit}"


# ----------------------------------------------------------------------------------------------- the table
def deck_cores(bench):
    """The drawn cores a bench runs: a command bench's cell list, or the cores its deck instantiates."""
    if "command" in bench:
        cells = bench.get("cell", [])
        return [c for c in CORES if c in ([cells] if isinstance(cells, str) else cells)]
    deck = rr.need(ROOT / bench["deck"], f"deck of bench {bench['name']}").read_text()
    lines = [l for l in deck.splitlines() if not l.lstrip().startswith("*")]
    return [c for c in CORES if any(re.search(rf"\b{c}\b", l) for l in lines)]


def netlist_note(row, benches, drawn):
    bench_name = row["figure"].split(".")[0]
    if bench_name not in benches:
        return "no bench yet"
    cores = [c for c in deck_cores(benches[bench_name]) if c in drawn]
    if not cores:
        return "schematic (no drawn block)"
    return "extracted " + " and ".join(cores) + "; the rest schematic"


def spec_table(config, values, status):
    """The table of every row at every corner: value and margin, the mismatch samples' worst, the run's
    status; and the rows' worst figures {name: (value, where)} for the text."""
    rows = config["spec"]
    cells = rr.per_corner(rows, values)
    benches = {b["name"]: b for b in config["bench"]}
    drawn = {c["name"] for c in config["cell"] if "extracted" in c}
    head = ("| Row | Limit | " + " | ".join(CORNERS) + " | Mismatch samples (worst) | Least margin | Netlists | "
            "Status in the run |")
    out = [head, "|" + "---|" * (head.count("|") - 1)]
    worst = {}
    for row in rows:
        about = row.get("about", row["name"])
        if about not in status:
            raise DatasheetError(f"row {row['name']} is missing from the run's table.md")
        got = cells.get(row["name"], {})
        if not got and not status[about].startswith("not measured"):
            raise DatasheetError(f"row {row['name']}: no values in values.csv, but table.md reads "
                                 f"{status[about]!r}")
        unit = row.get("unit", "")
        line = [f"**{row['name']}**: {about}" + (" (stretch)" if row.get("stretch") else ""), limit_text(row)]
        for column in CORNERS + ("samples",):
            if column in got:
                line.append(f"{fmt(got[column])} ({fmt(rr.margin(row, got[column]), 3)})")
            elif column == "samples" or (row.get("corners") and column not in row["corners"]) or \
                    (row.get("samples") and got and "samples" in got):
                line.append("")  # not a corner of the row; a mismatch row judges its samples
            else:
                line.append("not measured")
        if got:
            value, where = rr.worst(row, got)
            worst[row["name"]] = (value, "tt, mismatch samples" if where == "samples" else where, unit)
            line.append(f"{fmt(rr.margin(row, value), 3)} {unit} ({worst[row['name']][1]})".replace("  ", " "))
        else:
            line.append("")
        line.append(netlist_note(row, benches, drawn))
        line.append(status[about])
        out.append("| " + " | ".join(line) + " |")
    return "\n".join(out), worst


def pending_table(path):
    out = ["| Key | Reason |", "|---|---|"]
    for key, reason in rr.read_pending(path):
        out.append(f"| `{key}` | {reason.replace('|', '/')} |")
    return "\n".join(out)


# ----------------------------------------------------------------------------------------------- sequencing
CASE = re.compile(r"^case (\S+):\s*$")
PEAK = re.compile(r"^vreg_peak_v\s*=\s*(\S+)")


def startup_cases(log):
    """ldo_start's log: {case: {'t_start_us', 'vreg_v', 'vreg_peak_v'}}."""
    text = rr.need(log, "ldo_start log").read_text(errors="replace")
    out, case = {}, None
    for line in text.splitlines():
        got = CASE.match(line)
        if got:
            case = out.setdefault(got.group(1), {})
            continue
        if case is None:
            continue
        got = PEAK.match(line) or rr.FIGURE.match(line)
        if got:
            name, value = ("vreg_peak_v", got.group(1)) if got.re is PEAK else got.groups()
            case[name] = float(value)
    for name, case in out.items():
        if not {"t_start_us", "vreg_v", "vreg_peak_v"} <= set(case):
            raise DatasheetError(f"{log}: case {name} lacks t_start_us, vreg_v or vreg_peak_v")
    if set(out) != {"en_step", "ramp_1us", "ramp_10us", "vref_late"}:
        raise DatasheetError(f"{log}: cases {sorted(out)}, not the four of benches/ldo_start.sp")
    return out


def startup_table(src):
    out = ["| Case | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    data = {c: startup_cases(src.folder("ldo_start", c) / "run.log") for c in CORNERS}
    words = {"en_step": "EN_LDO step, VDD up", "ramp_1us": "VDD ramp 1 us, EN_LDO high",
             "ramp_10us": "VDD ramp 10 us, EN_LDO high", "vref_late": "VREF arriving 5 us after VDD"}
    for case, label in words.items():
        out.append(f"| {label}: t_start (us) / VREG peak (V) | " + " | ".join(
            f"{data[c][case]['t_start_us']:.2f} / {data[c][case]['vreg_peak_v']:.4f}" for c in CORNERS) + " |")
    slowest = max((data[c][k]["t_start_us"], c, k) for c in CORNERS for k in words)
    note = (f"\n\nThe slowest start is {slowest[0]:.2f} us ({words[slowest[2]]}, {slowest[1]}). From "
            f"{src.name('ldo_start')}: benches/ldo_start.sp's run.log at each corner.")
    return "\n".join(out) + note


def late_bench(config, src, bench):
    """One of the sequencing benches (logic, flow, model): a table of the figures it printed in each of its
    run folders (its corners, or the one folder of a bench without corners), or a marked placeholder while
    it is in neither the configuration nor a --from."""
    names = {b["name"] for b in config["bench"]}
    if bench not in names and bench not in src.extra:
        return (f"- **{bench}**: PLACEHOLDER: the bench {bench} is not in {CONFIG} yet; its figures come at "
                f"merge (make datasheet fails once it is there and its run folders are missing).\n")
    base = src.extra[bench][0] if bench in src.extra else str(src.run)
    if "{corner}" in base:
        folders = [src.folder(bench, c) for c in CORNERS]
    else:
        rank = {c: i for i, c in enumerate(CORNERS)}  # the specification's corner order, then the rest
        folders = sorted((p for p in Path(base).glob(f"spec/{bench}/*") if p.is_dir()),
                         key=lambda p: (rank.get(p.name, len(rank)), p.name))
    if not folders:
        raise DatasheetError(f"bench {bench} is in {CONFIG} but the run has no folder spec/{bench}/*")
    columns = {}
    for folder in folders:
        logs = [p for p in (folder / "command.log", folder / "run.log") if p.exists()]
        if not logs:
            raise DatasheetError(f"{folder} holds no command.log or run.log")
        figs = rr.figures(logs[0])
        if not figs:
            raise DatasheetError(f"{logs[0]} prints no figure")
        columns[folder.name] = {k: v[-1] for k, v in figs.items()}
    order = list(dict.fromkeys(k for figs in columns.values() for k in figs))
    out = [f"**{bench}** (from {src.name(bench)}):", "", "| Figure | " + " | ".join(columns) + " |",
           "|---|" + "---|" * len(columns)]
    for name in order:
        out.append(f"| {name} | " + " | ".join(fmt(c[name]) if name in c else "" for c in columns.values()) + " |")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------------------------- tuning data
def model_in(config, src):
    return "model" in {b["name"] for b in config["bench"]} or "model" in src.extra


def tuning_data(config, src, corner):
    """Per code: the tuning curve (lines), the transistor points (markers), the ILFT's free-running
    frequency; from the model bench's tuning.csv, or, while the model bench is in neither the configuration
    nor a --from, from band's trim log (small-signal .ac resonances x 3 and its fast transistor runs)."""
    if model_in(config, src):
        rows = rr.read_tuning(src.folder("model", corner) / "tuning.csv")
        lines, marks, free = {}, {}, {}
        for code in range(4):
            mine = sorted((r for r in rows if r["code"] == code), key=lambda r: r["vtune_v"])
            vt = np.array([r["vtune_v"] for r in mine])
            lines[code] = (vt, np.array([np.nan if r["f_out_model_ghz"] is None else r["f_out_model_ghz"]
                                         for r in mine]))  # a gap where the model reads the ILFT unlocked
            free[code] = (vt, np.array([r["f_ilft_free_ghz"] for r in mine]))
            runs = [(r["vtune_v"], r["f_out_run_ghz"]) for r in mine if r["f_out_run_ghz"] is not None]
            if runs:
                marks[code] = (np.array([v for v, _ in runs]), np.array([f for _, f in runs]))
        return lines, marks, free, "real-number model (locked)", "transistor fast runs, 3 f_VCO", "model"
    ac, runs = rr.trim_log(src.folder("band", corner) / "command.log")
    lines, marks, free = {}, {}, {}
    for code in range(4):
        pts = sorted((v, f) for (c, v), f in ac.items() if c == code)
        if len(pts) < 2:
            raise DatasheetError(f"band's trim log at {corner} has under two small-signal points of code {code}")
        vt = np.array([v for v, _ in pts])
        lines[code] = (vt, 3 * np.array([f[0] for _, f in pts]))
        free[code] = (vt, np.array([f[1] for _, f in pts]))
        got = sorted((v, f) for (c, v), f in runs.items() if c == code)
        if got:
            marks[code] = (np.array([v for v, _ in got]), 3 * np.array([f for _, f in got]))
    return lines, marks, free, "3 x small-signal VCO (.ac)", "transistor fast runs, 3 f_VCO", "band"


# ----------------------------------------------------------------------------------------------- spectrum
def output_spectrum(raw, window_ns=20.0, points_per_period=64):
    """The differential output's spectrum over the lock window: (f GHz, dBm, f_vco Hz). The window is the
    whole VCO periods in the last WINDOW_NS; the waveform is resampled uniformly, so each harmonic of f_VCO
    falls on a bin, and weighted by a Hann window (amplitude corrected by its sum) so that what drifts
    inside the window leaks less. Power: (|V_diff| / 2)^2 / (2 x 50 ohm), half the differential amplitude into one 50 ohm
    load (for a balanced output, each pin's own share)."""
    import lo24lib as lib
    t = raw["time"]
    diff = raw["v(outp)"] - raw["v(outn)"]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    stop = t[-1]
    t_vco, _ = lib.mean_period(t, vco, stop - window_ns * 1e-9, stop, what="the VCO")
    cycles = math.floor(window_ns * 1e-9 / t_vco)
    start = stop - cycles * t_vco
    n = cycles * points_per_period
    grid = start + (stop - start) * np.arange(n) / n
    y = np.interp(grid, t, diff)
    hann = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(n) / n)
    amp = 2 * np.abs(np.fft.rfft(y * hann)) / np.sum(hann)  # peak amplitude of a component on a bin
    amp[0] /= 2
    freq = np.arange(len(amp)) / (stop - start)
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(np.maximum((amp / 2) ** 2 / (2 * 50) / 1e-3, 1e-30))
    return freq * 1e-9, dbm, 1 / t_vco


# ----------------------------------------------------------------------------------------------- equations
CMIM_AREA, CMIM_EDGE = 1.5, 0.04  # fF/um^2 and fF/um, as spice/vco_core.sp states the kit's cap_cmim


def cmim_ff(w, l):
    return CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l)


def netlist_values():
    """The tank's sizes from spice/lo24.sp and spice/vco_core.sp."""
    lo24 = rr.need(ROOT / "spice/lo24.sp", "spice/lo24.sp").read_text()
    vco = rr.need(ROOT / "spice/vco_core.sp", "spice/vco_core.sp").read_text()
    coil = re.search(r"^xlv\s+CP\s+CN\s+\S+\s+coil\s+l=([\d.]+)n\b.*lead=([\d.]+)p", lo24, re.M)
    fixed = re.search(r"^xcf\s+CP\s+CN\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", vco, re.M)
    couple = re.search(r"^xcvp\s+CP\s+GP\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", vco, re.M)
    var = re.search(r"^xmvp\s+VT\s+GP\s+VT\s+VSS\s+sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", vco, re.M)
    span = re.search(r"(\d+) fF \(Vgs ([-\d.]+) V\) to (\d+) fF \(Vgs ([-\d.]+) V\) a side", vco)
    for got, what in ((coil, "the VCO coil xlv in spice/lo24.sp"), (fixed, "the fixed cmim xcf"),
                      (couple, "the varactor coupling cmim xcvp"), (var, "the varactor xmvp"),
                      (span, "the varactor's capacitance span comment ('N fF (Vgs V) to N fF (Vgs V) a side')")):
        if not got:
            raise DatasheetError(f"cannot read {what} (spice/vco_core.sp, spice/lo24.sp)")
    return {"l_nh": float(coil.group(1)) + float(coil.group(2)) * 1e-3, "coil_nh": float(coil.group(1)),
            "lead_ph": float(coil.group(2)),
            "fixed": (float(fixed.group(1)), float(fixed.group(2))),
            "couple": (float(couple.group(1)), float(couple.group(2))),
            "var": (float(var.group(1)), float(var.group(2)), int(var.group(3))),
            "cv": (float(span.group(1)), float(span.group(3))), "vgs": (span.group(2), span.group(4))}


def equations(src):
    """Chapter 2.3's fixed-plus-variable capacitance equations with this design's values: the sizes from
    the netlists, the tuning range of each code from band's small-signal trim at tt."""
    nv = netlist_values()
    ac, _ = rr.trim_log(src.folder("band", "tt") / "command.log")
    cc = cmim_ff(*nv["couple"])
    series = [cc * c / (cc + c) for c in nv["cv"]]  # a side: coupling cmim in series with the varactor
    branch = [s / 2 for s in series]  # differential: the two sides in series across the tank
    beta_dev = nv["cv"][1] / nv["cv"][0]
    beta = branch[1] / branch[0]
    l_h = nv["l_nh"] * 1e-9
    lines = [
        f"Tank inductance L = {nv['coil_nh']:g} nH coil + {nv['lead_ph']:g} pH drawn lead = {nv['l_nh']:.4g} nH "
        f"(spice/lo24.sp). Varactor: sg13_lv_nmos {nv['var'][0]:g} um / {nv['var'][1]:g} um, {nv['var'][2]} "
        f"fingers, c_min {nv['cv'][0]:g} fF to c_max {nv['cv'][1]:g} fF a side (Vgs {nv['vgs'][0]} to "
        f"{nv['vgs'][1]} V, spice/vco_core.sp), so beta = c_max / c_min = {beta_dev:.2f} for the device; "
        f"AC-coupled through a {nv['couple'][0]:g} x {nv['couple'][1]:g} um cmim ({cc:.0f} fF at "
        f"{CMIM_AREA} fF/um^2 and {CMIM_EDGE} fF/um of edge) a side, the branch across the tank is "
        f"{branch[0]:.1f} to {branch[1]:.1f} fF differential: beta = {beta:.2f} for the branch. The fixed "
        f"cmim across the tank is {nv['fixed'][0]:g} x {nv['fixed'][1]:g} um ({cmim_ff(*nv['fixed']):.0f} fF).",
        "",
        "| Code | f_min (GHz), VTUNE 0 V | f_max (GHz), VTUNE 1.2 V | TR (2.13) | C_max (fF) | C_min (fF) | "
        "Delta C (2.14) | c_o (2.21) | C_fn (2.22) | c_jo (2.23) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for code in range(4):
        try:
            f_min, f_max = ac[(code, 0.0)][0], ac[(code, 1.2)][0]
        except KeyError:
            raise DatasheetError(f"band's trim log at tt lacks code {code}'s small-signal VCO at 0 and 1.2 V") \
                from None
        tr = 2 * (f_max - f_min) / (f_max + f_min) * 100
        c_max = 1 / ((2 * math.pi * f_min * 1e9) ** 2 * l_h) * 1e15
        c_min = 1 / ((2 * math.pi * f_max * 1e9) ** 2 * l_h) * 1e15
        dc = c_max - c_min
        c_o = dc / 2 * (beta + 1) / (beta - 1)
        c_fn = (c_max + c_min) / 2 - c_o
        c_jo = dc * beta / (beta - 1)
        lines.append(f"| {code} | {f_min:.4f} | {f_max:.4f} | {tr:.2f} % | {c_max:.0f} | {c_min:.0f} | "
                     f"{dc:.1f} | {c_o:.1f} | {c_fn:.0f} | {c_jo:.1f} |")
    lines += ["", f"The branch's own span gives Delta C = {branch[1] - branch[0]:.1f} fF (c_jo {branch[1]:.1f} fF) "
                  "between the two gate voltages named; the tank's resonances give the Delta C of the table. "
                  f"f_min and f_max: the small-signal (.ac) resonance of the VCO tank in band's trim at tt "
                  f"({src.name('band')}); C = 1 / ((2 pi f)^2 L); beta = {beta:.2f}, the branch's."]
    return "\n".join(lines), {"beta": beta, "branch": branch}


# ----------------------------------------------------------------------------------------------- plots
def plot_all(config, src, values_cells, run_root, out_dir):
    """Every plot: {key: (path, caption)}."""
    import plots
    figs = {}
    rows = {r["name"]: r for r in config["spec"]}

    # (a) tuning
    panels, origin = [], None
    for corner in EXTREMES:
        lines, marks, _, line_label, mark_label, origin = tuning_data(config, src, corner)
        panels.append((corner, lines, marks, line_label, mark_label))
    where = ("the model bench's tuning.csv (f_out of the real-number model as lines, broken where the model "
             "reads the ILFT unlocked; 3 x the VCO of the bench's fast transistor runs of the trimmed code as "
             "markers)" if origin == "model" else
             "band's trim log (the model bench is not in this run: small-signal .ac resonances x 3 as lines, "
             "the trim's fast transistor runs of the chosen code as markers)")
    name = src.name(origin)
    path = plots.tuning(panels, out_dir / "tuning.png", "Output frequency against VTUNE, codes 0 to 3 "
                        f"({', '.join(EXTREMES)})", f"Source: {name}; {where}.")
    figs["tuning"] = (path, f"Output frequency against VTUNE for the four band codes at {', '.join(EXTREMES)}, "
                            f"the 24.00-24.25 GHz band shaded. Data: {where}, {name}.")

    # (b) ILFT lock range against 3 f_VCO
    panels = []
    for corner in EXTREMES:
        lines, marks, free, line_label, _, _ = tuning_data(config, src, corner)
        lo = values_cells.get("lock_range_lo", {}).get(corner)
        hi = values_cells.get("lock_range_hi", {}).get(corner)
        if lo is None or hi is None:
            raise DatasheetError(f"values.csv lacks lock_range_lo or lock_range_hi at {corner} (ilft_lock)")
        curves, points = {}, {}
        for code in range(4):
            vt, f3 = lines[code]
            vf, ff = free[code]
            curves[code] = (vt, f3, np.interp(vt, vf, ff))
            if code in marks:
                vm, fm = marks[code]
                points[code] = (vm, fm, np.interp(vm, vf, ff))
        panels.append((corner, curves, points, lo, hi, line_label))
    path = plots.ilft_lock(panels, out_dir / "ilft_lock.png", "ILFT lock range against 3 f_VCO",
                           f"Source: {name}; {where}. Lock range: ilft_lock's lock_lo_pct and lock_hi_pct in "
                           f"values.csv of {src.run_name} (a lower bound: the search stops at 2.5 %).")
    figs["ilft_lock"] = (path, "Three times the VCO frequency of each code against the ILFT's free-running "
                               "frequency, as the detuning 3 f_VCO / f_free - 1, and the ILFT's lock range (shaded: "
                               "ilft_lock's lock_lo_pct and lock_hi_pct at that corner, a lower bound: its search "
                               f"stops at the 2.5 % budget) at {', '.join(EXTREMES)}. Data: {where}, "
                               f"{name}; lock range from values.csv of {src.run_name}.")

    # (c) output spectrum at tt
    import lo24lib as lib
    raw_path = rr.need(src.folder("out", "tt") / "out.raw", "the out bench's raw file at tt")
    try:
        raw = lib.read_raw(raw_path)
    except lib.BenchError as error:
        raise DatasheetError(str(error)) from None
    for vec in ("time", "v(outp)", "v(outn)", "v(xdut.cp)", "v(xdut.cn)"):
        if vec not in raw:
            raise DatasheetError(f"{raw_path} lacks the vector {vec}")
    f_ghz, dbm, f_vco = output_spectrum(raw)
    keep = f_ghz <= 50
    f_ghz, dbm = f_ghz[keep], dbm[keep]
    carrier = dbm[np.argmin(abs(f_ghz - 3 * f_vco * 1e-9))]
    marks = [(k * f_vco * 1e-9, f"{k * f_vco * 1e-9:.2f} GHz: {dbm[np.argmin(abs(f_ghz - k * f_vco * 1e-9))]:.1f} dBm")
             for k in (1, 2, 3, 4, 5, 6)]
    pout = values_cells.get("pout", {}).get("tt")
    path = plots.spectrum(f_ghz, dbm, marks, out_dir / "spectrum.png",
                          f"Output spectrum at tt, locked, (OUTP - OUTN)/2 into 50 ohm over the lock window",
                          f"Source: {src.name('out')}: out bench at tt (spec/out/tt/out.raw), the last 20 ns "
                          f"in whole VCO periods, f_VCO {f_vco * 1e-9:.4f} GHz.")
    figs["spectrum"] = (path, f"Output spectrum at tt from the out bench's locked macro run: FFT of v(outp) - "
                              f"v(outn) over the whole VCO periods of its last 20 ns, Hann-weighted (bins "
                              f"{1e-9 / (math.floor(20e-9 * f_vco) / f_vco) * 1e3:.0f} MHz apart), half the "
                              f"differential amplitude into one 50 ohm load: the carrier reads {carrier:.2f} dBm "
                              f"(row pout, OUTP alone: {fmt(pout) if pout is not None else 'no value'} dBm). "
                              f"Run: {src.name('out')}.")

    # (d) LDO rejection
    curves = {}
    for corner in CORNERS:
        data = rr.read_columns(src.folder("psr", corner) / "psr.txt", 2, f"psr curve at {corner} (psr.txt)")
        curves[corner] = (data[:, 0], data[:, 1])
    limits = [(9e3, 11e3, rows["psr_10k"]["min"], f"psr_10k >= {rows['psr_10k']['min']:g} dB"),
              (10, 1e8, rows["psr_all"]["min"], f"psr_all >= {rows['psr_all']['min']:g} dB"),
              (0.9e6, 1.1e6, rows["psr_1m"]["min"], f"psr_1m (stretch) >= {rows['psr_1m']['min']:g} dB")]
    scratch = " (scratch signoff sim runs, not the CI run)" if src.scratch("psr") else ""
    path = plots.psr(curves, limits, out_dir / "psr.png", "LDO rejection, VDD to VREG, five corners",
                     f"Source: {src.name('psr')}{scratch}: benches/psr.sp's psr.txt at each corner.")
    figs["psr"] = (path, f"LDO rejection from VDD to VREG against frequency at the five corners, with the rows' "
                         f"limits. Data: psr.txt of benches/psr.sp at each corner, {src.name('psr')}{scratch}.")

    # (e) LDO start-up
    cases = []
    for case, label in (("en_step", "EN_LDO step at 5 us, VDD up"), ("ramp_1us", "VDD ramp 0 to vdd in 1 us"),
                        ("ramp_10us", "VDD ramp 0 to vdd in 10 us")):
        runs = {}
        for corner in CORNERS:
            data = rr.read_columns(src.folder("ldo_start", corner) / f"vreg_{case}.txt", 4,
                                   f"ldo_start waveform {case} at {corner}")
            runs[corner] = (data[:, 0], data[:, 1])
        cases.append((label, runs))
    scratch = " (scratch signoff sim runs, not the CI run)" if src.scratch("ldo_start") else ""
    path = plots.ldo_start(cases, rows["vreg_peak"]["max"], out_dir / "ldo_start.png",
                           "LDO start-up: VREG, five corners", f"Source: {src.name('ldo_start')}{scratch}: "
                           "benches/ldo_start.sp's vreg_CASE.txt at each corner.")
    figs["ldo_start"] = (path, "VREG at start-up: the EN_LDO step and the two VDD ramps at the five corners "
                               f"(bias block and 21 mA load). Data: vreg_CASE.txt of benches/ldo_start.sp, "
                               f"{src.name('ldo_start')}{scratch}.")

    # (f) layouts: the GDS that the run judged (its sha256 in report.json)
    report = json.loads(rr.need(src.run / "report.json", "report.json of the run").read_text())
    inputs = report.get("inputs", {})
    exe = os.environ.get("PYTHON_EXE") or sys.executable  # a python with klayout's module (.ci/run installs it)
    for cell in (c for c in config["cell"] if c.get("layout")):
        rel = cell["layout"]
        gds = rr.need(run_root / rel, f"layout of {cell['name']} that the run judged")
        digest = hashlib.sha256(gds.read_bytes()).hexdigest()
        if inputs.get(rel) != digest:
            raise DatasheetError(f"{gds}: sha256 {digest[:12]} is not the run's input ({str(inputs.get(rel))[:12]})")
        with tempfile.TemporaryDirectory() as tmp:
            image, size = render(exe, gds, Path(tmp))
            path = plots.layout(image, size, out_dir / f"{cell['name']}_layout.png", f"{cell['name']} (drawn in Magic)",
                                f"Source: {gds.relative_to(run_root) if gds.is_relative_to(run_root) else gds}, "
                                f"the GDS that {src.run_name} judged (sha256 {digest[:12]}).")
        figs[f"layout_{cell['name']}"] = (path, f"{cell['name']} as drawn ({size[0]:.1f} x {size[1]:.1f} um), "
                                                f"rendered by KLayout with the kit's layer properties from the "
                                                f"GDS that {src.run_name} judged (sha256 {digest[:12]}); the coil "
                                                f"is a lumped model outside the cell.")
    # the control logic's layout: the final GDS of the run's flow bench (benches/flow.py)
    gds = rr.need(src.folder("flow", "tt") / "results" / "ihp-sg13g2" / "lo_ctrl" / "base" / "6_final.gds",
                  "the control logic's final GDS in the flow bench's run folder")
    with tempfile.TemporaryDirectory() as tmp:
        image, size = render(exe, gds, Path(tmp))
        path = plots.layout(image, size, out_dir / "lo_ctrl_layout.png", "lo_ctrl (ORFS on ihp-sg13g2)",
                            f"Source: the flow bench's 6_final.gds, {src.name('flow')}.")
    figs["lo_ctrl_layout"] = (path, f"rtl/lo_ctrl.sv placed and routed by its OpenROAD flow ({size[0]:.1f} x "
                                    f"{size[1]:.1f} um), rendered by KLayout from the flow bench's final GDS, "
                                    f"{src.name('flow')}.")
    return figs


def render(exe, gds, tmp):
    """A GDS rendered by KLayout in batch (layout/png.py) into TMP: (the PNG's path, (width, height) in um)."""
    image = tmp / "view.png"
    done = subprocess.run([exe, str(ROOT / "layout" / "png.py"), str(gds), str(image), "480"],
                          capture_output=True, text=True)
    got = re.search(r"^size_um = (\S+) (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or not got or not image.exists():
        raise DatasheetError(f"KLayout could not render {gds}: {done.stderr.strip()[-400:]}")
    return image, (float(got.group(1)), float(got.group(2)))


# ----------------------------------------------------------------------------------------------- template
def fill(template, sections, worst, rows):
    """Replace each @@SECTION@@ line and each {{worst:ROW}} / {{limit:ROW}}; fail on any left over."""
    def section(match):
        key = match.group(1)
        if key not in sections:
            raise DatasheetError(f"{TEMPLATE} asks for section @@{key}@@, which the generator does not make")
        return sections[key]

    def inline(match):
        kind, name = match.groups()
        if name not in rows:
            raise DatasheetError(f"{TEMPLATE}: {{{{{kind}:{name}}}}} names no row of {CONFIG}")
        if kind == "limit":
            return limit_text(rows[name])
        if name not in worst:
            raise DatasheetError(f"{TEMPLATE}: {{{{worst:{name}}}}}: the run has no value of row {name}")
        value, where, unit = worst[name]
        if kind == "value":
            return f"{fmt(value)} {unit}".strip()
        return f"{fmt(value)} {unit} ({where})".replace("  ", " ")

    used = set(re.findall(r"^@@([A-Za-z_:]+)@@[ \t]*$", template, re.M))
    missing = set(sections) - used
    if missing:
        raise DatasheetError(f"{TEMPLATE} lacks the sections {sorted(missing)}")
    text = re.sub(r"^@@([A-Za-z_:]+)@@[ \t]*$", section, template, flags=re.M)
    text = re.sub(r"\{\{(worst|value|limit):([a-z0-9_]+)\}\}", inline, text)
    left = re.findall(r"@@[^@\n]*@@|\{\{[^}\n]*\}\}", text)
    if left:
        raise DatasheetError(f"{TEMPLATE}: unfilled {left[:3]}")
    return text


def pins_check(template):
    """The template's pin table must list exactly the pins of .subckt lo24 (spice/lo24.sp)."""
    text = rr.need(ROOT / "spice/lo24.sp", "spice/lo24.sp").read_text()
    got = re.search(r"^\.subckt\s+lo24\s+(.*)$", text, re.M | re.I)
    if not got:
        raise DatasheetError("spice/lo24.sp has no .subckt lo24 line")
    pins = got.group(1).split()
    listed = re.findall(r"^\| `(\w+)` \|", template, re.M)
    if listed != pins:
        raise DatasheetError(f"{TEMPLATE}'s pin table lists {listed}, not spice/lo24.sp's pins {pins}")
    return pins


def build(run, run_name, extra, out_md, out_dir, command):
    src = Sources(run, run_name, extra)
    config = rr.read_config(ROOT / CONFIG)
    rows = {r["name"]: r for r in config["spec"]}
    values = rr.read_values(Path(run) / "spec/values.csv")
    status = rr.read_status(Path(run) / "spec/table.md")
    table, worst = spec_table(config, values, status)
    cells = rr.per_corner(config["spec"], values)
    template = rr.need(ROOT / TEMPLATE, "datasheet template").read_text()
    pins_check(template)
    run_root = Path(run).resolve().parents[2]  # build/signoff/NAME inside the project that ran it
    eq, _ = equations(src)
    staging = Path(tempfile.mkdtemp(prefix="datasheet_"))  # nothing is written unless all of it is made
    try:
        figs = plot_all(config, src, cells, run_root, staging)
        sections = build_sections(config, src, run, run_name, extra, command, eq, table)
        for key, (path, caption) in figs.items():
            rel = os.path.relpath(Path(out_dir) / Path(path).name, Path(out_md).parent)
            sections[f"FIG:{key}"] = f"![{key}]({rel})\n\n*{caption}*"
        text = fill(template, sections, worst, rows)
        Path(out_dir).mkdir(parents=True, exist_ok=True)
        done = {}
        for key, (path, caption) in figs.items():
            final = Path(out_dir) / Path(path).name
            shutil.move(str(path), final)
            done[key] = (final, caption)
        Path(out_md).write_text(text)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return done


def build_sections(config, src, run, run_name, extra, command, eq, table):
    sources = [f"- The sign-off run: {run_name} (`{run}`): spec/values.csv, spec/table.md, report.json and each "
               "bench's run folders."]
    for bench, (pattern, words) in sorted(extra.items()):
        sources.append(f"- Bench {bench}: {words} (`{pattern}`), not the sign-off run.")
    sections = {
        "HEADER": (f"<!-- Generated by tools/datasheet.py (`make datasheet`) from docs/datasheet.in.md and the "
                   f"runs below; do not edit: edit the template or the generator. -->\n"
                   f"*Generated by tools/datasheet.py (`make datasheet`) from {run_name}; command: `{command}`.*"),
        "SOURCES": "\n".join(sources),
        "STARTUP": startup_table(src),
        "SEQUENCING_BENCHES": "\n".join(late_bench(config, src, b) for b in LATE_BENCHES),
        "EQUATIONS": eq,
        "TABLE": table,
        "PENDING": pending_table(ROOT / "signoff/pending"),
    }
    return sections


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/signoff/lo24")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--from", dest="extra", action="append", default=[], metavar="BENCH=FOLDER")
    parser.add_argument("--from-name", action="append", default=[], metavar="BENCH=WORDS")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--plots", default=PLOTS)
    args = parser.parse_args(argv)
    try:
        if not args.run_name.strip():
            raise DatasheetError("RUN_NAME is empty: say in words which run it is")
        folders = dict(item.split("=", 1) for item in args.extra)
        names = dict(item.split("=", 1) for item in args.from_name)
        if set(folders) != set(names):
            raise DatasheetError("each --from BENCH=FOLDER needs its --from-name BENCH=WORDS")
        extra = {b: (folders[b], names[b]) for b in folders}
        rr.need(Path(args.run), "sign-off run folder")
        command = "python3 tools/datasheet.py " + " ".join(
            a if re.fullmatch(r"[\w./{}=:-]+", a) else "'" + a.replace("'", "'\\''") + "'"
            for a in (argv if argv is not None else sys.argv[1:]))
        figs = build(args.run, args.run_name, extra, args.out, Path(args.plots), command)
    except (DatasheetError, ValueError) as error:
        print(f"make datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    for path, _ in figs.values():
        print(f"wrote {path} ({Path(path).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
