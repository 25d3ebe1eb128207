"""The datasheet generator's readers (tools/runread.py, tools/datasheet.py) on small inputs in signoff's and
the benches' formats, whose answers are known by construction. Each missing or garbled input must fail
with a DatasheetError that names it, never pass or read as zero. No plot is drawn here (matplotlib is not
needed by the tests)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import datasheet  # noqa: E402
import runread as rr  # noqa: E402
from runread import DatasheetError  # noqa: E402

ROWS = [
    {"name": "pout", "figure": "out.pout_dbm", "min": -12, "unit": "dBm", "about": "Output power"},
    {"name": "vreg_peak", "figure": "ldo_start.vreg_peak_v", "max": 1.6, "unit": "V", "about": "VREG peak"},
    {"name": "spur16_mismatch", "figure": "out.spur16_dbc", "max": -25, "unit": "dBc", "samples": 5,
     "about": "16 GHz spur, mismatch"},
    {"name": "model_freq", "figure": "model.err_mhz", "max": 30, "unit": "MHz", "about": "Model error"},
]

VALUES = """row,where,value,unit,netlist
pout,tt,-5.667,dBm,schematic
pout,ss_hot,-8.512,dBm,schematic
vreg_peak,tt,1.5008,V,schematic
vreg_peak,tt,1.5012,V,schematic
vreg_peak,tt,1.5001,V,schematic
vreg_peak,ff_hot,1.5028,V,schematic
spur16_mismatch,tt sample 1,-49.4,dBc,schematic
spur16_mismatch,tt sample 2,-41.81,dBc,schematic
spur16_mismatch,tt sample 3,-55.5,dBc,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power | at least -12 | -8.512 | dBm | ss_hot | -8.512 | -5.667 | met on the schematic |
| VREG peak | at most 1.6 | 1.5028 | V | ff_hot | 1.5001 | 1.5028 | met on the schematic |
| 16 GHz spur, mismatch | at most -25 | -41.81 | dBc | tt sample 2 | -55.5 | -41.81 | met on the schematic |
| Model error | at most 30 |  | MHz |  |  |  | not measured |
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------------------------- values
def test_values_worst_per_corner_and_samples(tmp_path):
    values = rr.read_values(write(tmp_path, "values.csv", VALUES))
    cells = rr.per_corner(ROWS, values)
    assert cells["pout"] == {"tt": -5.667, "ss_hot": -8.512}
    assert cells["vreg_peak"]["tt"] == 1.5012  # the worst of three cases at one corner, not the first or last
    assert cells["spur16_mismatch"] == {"samples": -41.81}
    assert rr.worst(ROWS[0], cells["pout"]) == (-8.512, "ss_hot")
    assert rr.worst(ROWS[1], cells["vreg_peak"]) == (1.5028, "ff_hot")
    assert math.isclose(rr.margin(ROWS[0], -8.512), 3.488)
    assert math.isclose(rr.margin(ROWS[1], 1.5028), 0.0972)


def test_values_worst_in_both_orders(tmp_path):
    head = "row,where,value,unit,netlist\n"
    for a, b in ((1.50, 1.55), (1.55, 1.50)):
        text = head + f"vreg_peak,tt,{a},V,schematic\nvreg_peak,tt,{b},V,schematic\n"
        cells = rr.per_corner(ROWS, rr.read_values(write(tmp_path, "v.csv", text)))
        assert cells["vreg_peak"]["tt"] == 1.55


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\npout,tt,1,dBm\n", "lacks"),
    ("row,where,value,unit,netlist\npout,tt,,dBm,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\npout,tt,nan,dBm,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_values_garbled(tmp_path, text, words):
    with pytest.raises(DatasheetError, match=words):
        rr.read_values(write(tmp_path, "values.csv", text))


def test_values_unknown_row(tmp_path):
    values = rr.read_values(write(tmp_path, "v.csv", "row,where,value,unit,netlist\nnope,tt,1,,schematic\n"))
    with pytest.raises(DatasheetError, match="nope"):
        rr.per_corner(ROWS, values)


def test_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        rr.read_values(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------------------------- table
def test_status_and_table(tmp_path):
    status = rr.read_status(write(tmp_path, "table.md", TABLE))
    assert status["Model error"] == "not measured"
    values = rr.read_values(write(tmp_path, "values.csv", VALUES))
    config = {"spec": ROWS, "bench": [], "cell": []}
    table, worst = datasheet.spec_table(config, values, status)
    assert worst["pout"] == (-8.512, "ss_hot", "dBm")
    assert worst["spur16_mismatch"][1] == "tt, mismatch samples"
    assert "model_freq" not in worst
    line = next(l for l in table.splitlines() if l.startswith("| **pout**"))
    assert "-8.512 (3.49)" in line and "not measured" in line  # ss_cold had no value: said, not blank
    line = next(l for l in table.splitlines() if l.startswith("| **spur16_mismatch**"))
    assert "not measured" not in line and "-41.81 (16.8)" in line


def test_status_row_missing(tmp_path):
    status = rr.read_status(write(tmp_path, "table.md", TABLE.replace("| VREG peak |", "| VREG top |")))
    values = rr.read_values(write(tmp_path, "values.csv", VALUES))
    with pytest.raises(DatasheetError, match="vreg_peak"):
        datasheet.spec_table({"spec": ROWS, "bench": [], "cell": []}, values, status)


def test_status_garbled(tmp_path):
    with pytest.raises(DatasheetError, match="cells"):
        rr.read_status(write(tmp_path, "table.md", TABLE + "| only | three | cells |\n"))


# ----------------------------------------------------------------------------------------------- logs
TRIM = """trim: code 0 VTUNE 0.0 V small-signal: VCO 8.1431 GHz, ILFT 24.6001 GHz
trim: code 0 VTUNE 1.2 V small-signal: VCO 8.6078 GHz, ILFT 25.3630 GHz
trim: code 1 VTUNE 0.6000 V: VCO 8.2192 GHz, 3 x VCO 24.6575 GHz, free-running ILFT 24.7630 GHz (small-signal), detuning +0.43 %
code = 1
cover_mhz = 312
"""


def test_trim_log_and_figures(tmp_path):
    path = write(tmp_path, "command.log", TRIM)
    ac, runs = rr.trim_log(path)
    assert ac[(0, 1.2)] == (8.6078, 25.3630)
    assert runs == {(1, 0.6): 8.2192}
    assert rr.figures(path, "cover_mhz") == [312.0]
    with pytest.raises(DatasheetError, match="no figure"):
        rr.figures(path, "flo_ghz")
    with pytest.raises(DatasheetError, match="small-signal"):
        rr.trim_log(write(tmp_path, "empty.log", "code = 1\n"))


TUNING = """# f_ilft_free_ghz interpolated from the .ac run
code,vtune_v,f_out_model_ghz,f_out_run_ghz,f_ilft_free_ghz
0,0.0,24.40,24.38,24.60
0,0.6,25.70,,25.25
1,0.0,23.80,,24.14
1,0.6,,,24.76
2,0.0,23.20,,23.70
3,0.0,22.70,,23.32
"""


def test_tuning(tmp_path):
    rows = rr.read_tuning(write(tmp_path, "tuning.csv", TUNING))
    assert rows[0] == {"code": 0, "vtune_v": 0.0, "f_out_model_ghz": 24.40, "f_out_run_ghz": 24.38,
                       "f_ilft_free_ghz": 24.60}
    assert rows[1]["f_out_run_ghz"] is None  # no transistor run there: None, never 0
    assert rows[3]["f_out_model_ghz"] is None  # the model unlocked there: None, never 0
    with pytest.raises(DatasheetError, match="no locked model point"):
        rr.read_tuning(write(tmp_path, "t.csv", TUNING.replace("2,0.0,23.20", "2,0.0,")))
    with pytest.raises(DatasheetError, match="transistor run"):
        rr.read_tuning(write(tmp_path, "t.csv", TUNING.replace("24.38", "")))
    with pytest.raises(DatasheetError, match="header"):
        rr.read_tuning(write(tmp_path, "t.csv", TUNING.replace("f_ilft_free_ghz", "f_free")))
    with pytest.raises(DatasheetError, match="codes"):
        rr.read_tuning(write(tmp_path, "t.csv", "\n".join(TUNING.splitlines()[:-1]) + "\n"))
    with pytest.raises(DatasheetError, match="not a number"):
        rr.read_tuning(write(tmp_path, "t.csv", TUNING.replace("24.38", "x")))


LDO_LOG = "".join(f"""case {name}:
vreg_peak_v         =  1.500801e+00 at=  2.847205e-05
vreg_40us_v         =  1.500790e+00
t_start_us = {t}
vreg_v = 1.5007900000e+00
""" for name, t in (("en_step", 8.13), ("ramp_1us", 8.63), ("ramp_10us", 13.06), ("vref_late", 8.16)))


def test_startup_cases(tmp_path):
    cases = datasheet.startup_cases(write(tmp_path, "run.log", "Circuit: x\n" + LDO_LOG))
    assert cases["ramp_10us"]["t_start_us"] == 13.06
    assert cases["en_step"]["vreg_peak_v"] == 1.500801
    cut = LDO_LOG[:LDO_LOG.index("case vref_late")]
    with pytest.raises(DatasheetError, match="cases"):
        datasheet.startup_cases(write(tmp_path, "run.log", cut))
    with pytest.raises(DatasheetError, match="lacks"):
        datasheet.startup_cases(write(tmp_path, "run.log", LDO_LOG.replace("t_start_us = 8.63", "")))


def test_columns(tmp_path):
    data = rr.read_columns(write(tmp_path, "psr.txt", " 1e1  56.6 \n 1e2 56.5 \n"), 2, "psr curve")
    assert data.shape == (2, 2)
    with pytest.raises(DatasheetError, match="columns"):
        rr.read_columns(write(tmp_path, "psr.txt", " 1e1  56.6 3\n 1e2 56.5 3\n"), 2, "psr curve")


def test_pending(tmp_path):
    text = "# comment\n\nlo24:spec:model_freq      not built yet.\nlogic   rtl/lo_ctrl.sv\n"
    assert rr.read_pending(write(tmp_path, "pending", text)) == [("lo24:spec:model_freq", "not built yet."),
                                                                  ("logic", "rtl/lo_ctrl.sv")]
    with pytest.raises(DatasheetError, match="no reason"):
        rr.read_pending(write(tmp_path, "pending", "lonely\n"))


# ----------------------------------------------------------------------------------------------- template
def test_fill():
    rows = {r["name"]: r for r in ROWS}
    worst = {"pout": (-8.512, "ss_hot", "dBm")}
    text = datasheet.fill("# t\n@@A@@\npout {{worst:pout}}, {{limit:pout}}\n", {"A": "alpha"}, worst, rows)
    assert text == "# t\nalpha\npout -8.512 dBm (ss_hot), at least -12 dBm\n"
    assert datasheet.fill("@@A@@\n{{value:pout}}\n", {"A": "a"}, worst, rows) == "a\n-8.512 dBm\n"
    with pytest.raises(DatasheetError, match="lacks the sections"):
        datasheet.fill("# t\n", {"A": "alpha"}, worst, rows)
    with pytest.raises(DatasheetError, match="does not make"):
        datasheet.fill("@@A@@\n@@B@@\n", {"A": "alpha"}, worst, rows)
    with pytest.raises(DatasheetError, match="no value"):
        datasheet.fill("@@A@@\n{{worst:model_freq}}\n", {"A": "alpha"}, worst, rows)
    with pytest.raises(DatasheetError, match="unfilled"):
        datasheet.fill("@@A@@\n{{typo:pout}}\n", {"A": "alpha"}, worst, rows)


# ----------------------------------------------------------------------------------------------- spectrum
def test_output_spectrum():
    """A locked output: 0.4 V peak differential at 3 f_VCO and a 1 % component at f_VCO, on an uneven time
    grid; the carrier reads (0.2 V)^2 / (2 x 50 ohm) = 0.4 mW = -3.98 dBm, the spur 40 dB under it."""
    f_vco = 8.04e9
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([np.linspace(0, 30e-9, 30001), rng.uniform(0, 30e-9, 5000)]))
    diff = 0.4 * np.sin(2 * np.pi * 3 * f_vco * t + 0.3) + 0.004 * np.sin(2 * np.pi * f_vco * t)
    raw = {"time": t, "v(outp)": diff / 2, "v(outn)": -diff / 2,
           "v(xdut.cp)": 0.3 * np.sin(2 * np.pi * f_vco * t), "v(xdut.cn)": -0.3 * np.sin(2 * np.pi * f_vco * t)}
    f_ghz, dbm, got_vco = datasheet.output_spectrum(raw)
    assert abs(got_vco / f_vco - 1) < 1e-6
    carrier = dbm[np.argmin(abs(f_ghz - 3 * f_vco * 1e-9))]
    spur = dbm[np.argmin(abs(f_ghz - f_vco * 1e-9))]
    assert abs(carrier - 10 * math.log10(0.2 ** 2 / 100 / 1e-3)) < 0.02
    assert abs(carrier - spur - 40) < 0.05
