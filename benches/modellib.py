"""The real-number model's block runs, its parameter file and its runs under Icarus Verilog (benches/model.py).

What is here, split from lo24lib.py by job:
- the block runs that give the model's parameters and are not shared with other benches: the LDO's line
  regulation (two DC runs), its start-up from EN_LDO (ldo_start.sp's EN-step case alone), and the lock
  run (the VCO on its coil with the ILFT core, the buffer and the bias block on an ideal 1.5 V rail, EN_VCO
  stepping at 0.1 ns, a band-code step later in the same run);
- the parameter file model/params/lo24_<corner>.svh, written from those figures;
- compiling and running model/lo24_model.sv under Icarus Verilog (iverilog -g2012, vvp) with a testbench.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import lo24lib as lib

ROOT = lib.ROOT
MODEL = ROOT / "model"


# ----------------------------------------------------------------------------------------------- LDO
LINE_VDD = (3.0, 3.6)  # the input's range: the two DC runs of the line regulation


def ldo_line(here):
    """VREG at DC at each input of LINE_VDD (V): the LDO with the bias block and the macro's 21 mA load, EN_LDO
    and EN_VCO high, VREF 1.2 V, as benches/ldo_dc.sp. Returns {vdd: vreg}."""
    name = "ldo_line"
    ops = "\n".join(f"alter vdd dc = {v}\nop\necho \"vreg {v} $&v(vreg)\"" for v in LINE_VDD)
    deck = f"""LDO line regulation: VREG at VDD {LINE_VDD[0]} and {LINE_VDD[1]} V with the rail's load
.include {here['header']}
.include {here['netlist']}
.include spice/ldo.sp
VDD vdd 0 {LINE_VDD[0]}
VREF vref 0 1.2
VEN en 0 {{vdig}}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref en nb vb vbi vvar env envb bias
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
.control
{ops}
.endc
.end
"""
    log = lib.run_ngspice(here["dir"], name, deck)
    found = {float(v): float(x) for v, x in re.findall(r"(?m)^vreg (\S+) (\S+)\s*$", log)}
    if sorted(found) != sorted(LINE_VDD):
        raise lib.BenchError(f"{name}: VREG printed at {sorted(found)} V of the input, not at {LINE_VDD}")
    return found


def ldo_start(here):
    """t_rail in us: from EN_LDO rising to VREG's last entry into +-1 % of its final value, benches/ldo_start.sp's
    EN-step case alone (case 1: VDD up, EN_LDO stepping at 5 us, VREF present, the bias block and the 21 mA
    load on VREG), run from the deck itself with its other cases left out."""
    name = "ldo_start_en"
    deck = (ROOT / "benches" / "ldo_start.sp").read_text()
    deck, count = re.subn(r"(?m)^foreach case 1 2 3 4$", "foreach case 1", deck)
    if count != 1:
        raise lib.BenchError("benches/ldo_start.sp no longer has the line 'foreach case 1 2 3 4'")
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n.include {here['header']}\n.include {here['netlist']}\n{rest}"
    log = lib.run_ngspice(here["dir"], name, deck)
    found = re.findall(r"(?m)^t_start_us\s*=\s*(\S+)", log)
    vreg = re.findall(r"(?m)^vreg_v\s*=\s*(\S+)", log)
    if len(found) != 1 or len(vreg) != 1:
        raise lib.BenchError(f"{name}: {len(found)} t_start_us and {len(vreg)} vreg_v lines in the log, not one each")
    return float(found[0]), float(vreg[0])


# ----------------------------------------------------------------------------------------------- lock run
EN_NS = 0.1  # EN_VCO rises at 0.1 ns, as in benches/macro.sp


def lock_deck(here, name, code, vtune, new_code, step_ns, stop_ns):
    """The lock run: the VCO on its coil with the ILFT core on its coil, the buffer into 50 ohm a side and the
    bias block, all on an ideal 1.5 V rail; EN_VCO low at the operating point and rising at EN_NS, as the macro
    (benches/macro.sp); oscillation from the seeded tank noise of the macro deck, no kick; the band code steps
    from CODE to NEW_CODE at STEP_NS (20 ps edge, as benches/relock.py), VTUNE held."""
    lv, li = lib.coil_params("xlv"), lib.coil_params("xli")
    bits = []
    for bit, before, after in (("b1", *[lib.code_bits(c)[0] for c in (code, new_code)]),
                               ("b0", *[lib.code_bits(c)[1] for c in (code, new_code)])):
        bits.append(f"v{bit} {bit} 0 pwl(0 {{{before}*vdig}} {step_ns}n {{{before}*vdig}} "
                    f"{step_ns + 0.02}n {{{after}*vdig}})")
    bits = "\n".join(bits)
    return f"""lock run {name}: code {code} to {new_code} at {step_ns} ns, VTUNE {vtune:.4f} V, ideal 1.5 V rail
.include {here['header']}
.include {here['netlist']}
vreg vreg 0 1.5
vref vref 0 1.2
ven en 0 pulse(0 {{vdig}} {EN_NS}n 20p 20p 1 2)
{bits}
vtune vtune 0 {vtune:.6f}
xbias vreg 0 vref en nb vb vbi vvar env envb bias
xvco cp cn vreg 0 nb vb env envb b0 b1 vtune vvar vco_core
xlv cp cn vreg coil {lv}
xilft tp tn cp cn vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil {li}
xbuf tp tn outp outn vreg 0 nb vb env envb outbuf
rlp outp 0 50
rln outn 0 50
inv cp cn dc 0 trrandom(2 20p 0 0.99u 0)
ini tp tn dc 0 trrandom(2 20p 0 0.99u 0)
.save v(outp) v(outn) v(cp) v(cn)
.options klu
.control
tran {lib.MACRO_TMAX_PS}p {stop_ns}n 0 {lib.MACRO_TMAX_PS}p
write {name}.raw
.endc
.end
"""


def run_lock(here, code, vtune, new_code, step_ns, stop_ns):
    """(t_lock_ns from EN_VCO, t_relock_ns from the code step) of one lock run (lo24lib.lock_time)."""
    name = "lock"
    lib.run_converging(here["dir"], name, lock_deck(here, name, code, vtune, new_code, step_ns, stop_ns))
    raw = lib.read_raw(here["dir"] / f"{name}.raw")
    t, out, vco = raw["time"], raw["v(outp)"] - raw["v(outn)"], raw["v(cp)"] - raw["v(cn)"]
    t_lock = lib.lock_time(t, out, vco, EN_NS * 1e-9, step_ns * 1e-9, what="the lock run before the code step")
    t_relock = lib.lock_time(t, out, vco, step_ns * 1e-9, t[-1], what="the lock run after the code step")
    return (t_lock - EN_NS * 1e-9) * 1e9, (t_relock - step_ns * 1e-9) * 1e9


# ----------------------------------------------------------------------------------------------- parameters
def run_name(here):
    """The run that wrote a parameter file: the command, its run folder and the commit (with '+changes' when
    the work tree differed from it)."""
    try:
        folder = here["dir"].resolve().relative_to(ROOT)
    except ValueError:
        folder = here["dir"]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += "+changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown (no git)"
    return (f"signoff sim signoff/lo24.toml model --corner {here['name']} (run folder {folder}, "
            f"commit {commit})")


def sv_real(x):
    return f"{x:.9e}"


def table_function(name, what, rows):
    """A SystemVerilog function NAME(k, i) returning ROWS[k][i] (or NAME(i) for a flat list)."""
    flat = not isinstance(rows[0], (list, tuple))
    lines = [f"// {what}"]
    if flat:
        lines.append(f"function automatic real {name}(input int i);")
        lines.append("  case (i)")
        lines += [f"    {i}: return {sv_real(y)};" for i, y in enumerate(rows)]
    else:
        width = len(rows[0])
        lines.append(f"function automatic real {name}(input int k, input int i);")
        lines.append(f"  case (k * {width} + i)")
        lines += [f"    {k * width + i}: return {sv_real(y)};  // code {k}, point {i}"
                  for k, row in enumerate(rows) for i, y in enumerate(row)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction"]
    return "\n".join(lines)


def params_text(here, p, run):
    """The parameter file of model/lo24_model.sv for one corner, from the figures P of the model bench; RUN
    names the run (run_name)."""
    grid = p["grid"]
    return "\n".join([
        f"// Generated by benches/model.py (the model bench) at corner {here['name']}: do not edit by hand.",
        f"// Run: {run}.",
        "// Parameters of model/lo24_model.sv from this corner's block runs, each named beside it. SI units.",
        f"localparam string P_CORNER = \"{here['name']}\";",
        f"localparam int P_CODE = {p['code']};  // the trim's band code at this corner (lo24lib.trim)",
        f"localparam real P_VDD_CORNER = {here['vdd']};  // V: the corner's input",
        f"localparam real P_VDD0 = {LINE_VDD[0]};  // V: the first line-regulation run (ldo_line)",
        f"localparam real P_VREG0 = {sv_real(p['vreg0'])};  // V: VREG there (ldo_line)",
        f"localparam real P_K_LINE = {sv_real(p['k_line'])};  // V/V: (VREG(3.6 V) - VREG(3.0 V)) / 0.6 V (ldo_line)",
        f"localparam real P_T_RAIL = {sv_real(p['t_rail'])};  // s: EN_LDO to VREG within 1 % (ldo_start_en)",
        f"localparam real P_T_LOCK = {sv_real(p['t_lock'])};  // s: EN_VCO to locked (lock run, lo24lib.lock_time)",
        f"localparam real P_T_RELOCK = {sv_real(p['t_relock'])};  // s: band-code step to locked (lock run)",
        f"localparam real P_K_PUSH = {sv_real(p['k_push'])};  // Hz/V at the output (lo24lib.pushing, code "
        f"{p['code']}, VTUNE 0.6 V)",
        "localparam real P_LOCK_RANGE = 0.025;  // the project's lock-range budget each side (rows lock_range_lo/hi)",
        f"localparam int P_GRID_N = {len(grid)};  // the .ac run's VTUNEs (p_grid_vtune)",
        f"localparam int P_DELTA_N = {len(p['delta_vtune'])};  // the fast runs' VTUNEs (delta)",
        table_function("p_grid_vtune", "V: the VTUNEs of the .ac run's grid", grid),
        table_function("p_f_vco_ss", "Hz: the VCO tank's small-signal resonance, every code on the grid (.ac run res)",
                       p["f_vco_ss"]),
        table_function("p_f_ilft_ss", "Hz: the ILFT tank's small-signal resonance, every code on the grid "
                       "(.ac run res)", p["f_ilft_ss"]),
        table_function("p_delta_vtune", "V: the VTUNEs of the fast runs of the trim's code", p["delta_vtune"]),
        table_function("p_delta", "1: delta = 1 - f_fast / f_ss at those VTUNEs (fast runs of the trim's code)",
                       p["delta"]),
        ""])


# ----------------------------------------------------------------------------------------------- Icarus
def iverilog_tools():
    """The paths of iverilog and vvp; BenchError where either is missing."""
    tools = [shutil.which(t) for t in ("iverilog", "vvp")]
    if not all(tools):
        raise lib.BenchError("iverilog or vvp (Icarus Verilog) is not on PATH")
    return tools


def run_icarus(folder, name, params, top, sources, plusargs=()):
    """Compile SOURCES (model/ files) with the parameter file PARAMS (a path) and run TOP under vvp in
    FOLDER; returns vvp's output. A compile error, a non-zero exit or a $fatal raises BenchError. The run's
    length is bounded in simulated time by its driver (model/run_lo24_model.sv), not by seconds."""
    iverilog, vvp = iverilog_tools()
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    compile_ = [iverilog, "-g2012", "-I", str(MODEL), f"-DLO24_PARAMS=\"{Path(params).resolve()}\"",
                "-s", top, "-o", str(image)] + [str(MODEL / s) for s in sources]
    done = subprocess.run(compile_, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(" ".join(compile_) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise lib.BenchError(f"iverilog failed on {name} (exit {done.returncode}); see {folder / (name + '.compile.log')}")
    done = subprocess.run([vvp, "-n", str(image)] + list(plusargs), cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", log):
        raise lib.BenchError(f"vvp run {name} failed (exit {done.returncode}); see {folder / (name + '.log')}")
    return log
