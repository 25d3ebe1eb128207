"""Shared code of the lo24 command benches (band, pn, out, push) and of the macro deck's post script.

Shared code, never shared results: every bench runs its own simulations in its own $SIGNOFF_DIR and reads
nothing another bench wrote. What is here:
- running ngspice on a deck made from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project's levels;
- reading ngspice's binary raw files;
- periods from interpolated rising crossings, the lock test, the fundamental of a waveform;
- the HBT safe-operating-area figures (vce_on_max_v, vbc_max_v) over every npn13G2 in the netlist;
- the trim search: fast runs on an ideal 1.5 V rail, code chosen by VCO coverage and ILFT detuning
  together, VTUNE for a frequency by interpolation (design review R2.3, R3.5).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOCK_PPM = 10.0  # locked: |3 T_out / T_VCO - 1| at most 10 ppm over the window (the specification's words)
WINDOW_NS = 20.0  # the lock window: the last 20 ns of a run
BAND_GHZ = (24.0, 24.25)
MID_GHZ = 24.125


class BenchError(RuntimeError):
    """A simulation or a measurement that failed: the bench prints it and exits non-zero."""


# ----------------------------------------------------------------------------------------------- corner
def corner():
    """The corner that signoff set for this run, from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdig": float(os.environ["SIGNOFF_VDIG"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


# ----------------------------------------------------------------------------------------------- ngspice
# Lines that void a run. "Warning: singular matrix" during gmin stepping is not among them: the operating
# point goes on to converge or the run fails with one of these.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such command", re.I | re.M)


def run_ngspice(folder, name, deck, minutes=30):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch mode there, and return its log text.

    Any error line in the log, a non-zero exit or a time-out raises BenchError: a run that failed is never
    read as a result."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} timed out after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        line = bad.group(0) if bad else f"exit {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({line}); see {folder / (name + '.log')}")
    return log


def read_raw(path):
    """Read an ngspice binary raw file: {vector name (lower case): numpy array}. Complex plots give complex
    arrays. Only the first plot is read."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read the raw file {path}: {error.strerror}") from None
    head_end = blob.find(b"Binary:\n")
    if head_end < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = blob[:head_end].decode("latin-1").split("\n")
    fields = {}
    names = []
    for i, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            for entry in header[i + 1:]:
                parts = entry.split()
                if len(parts) >= 3:
                    names.append(parts[1].lower())
            break
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} has no readable 'No. Points' line in its header") from None
    if not names:
        raise BenchError(f"{path} lists no variables in its header")
    complex_data = "complex" in fields.get("Flags", "")
    width = 2 if complex_data else 1
    start, need = head_end + len(b"Binary:\n"), count * len(names) * width
    if len(blob) - start < 8 * need:
        raise BenchError(f"{path} ends early: {(len(blob) - start) // 8} of {need} numbers")
    data = np.frombuffer(blob, dtype="<f8", offset=start, count=need)
    data = data.reshape(count, len(names), width)
    if complex_data:
        return {name: data[:, j, 0] + 1j * data[:, j, 1] for j, name in enumerate(names)}
    return {name: data[:, j, 0] for j, name in enumerate(names)}


# ----------------------------------------------------------------------------------------------- waveforms
def rising_crossings(t, x, level=0.0):
    """Times where x rises through level, each interpolated linearly between its two samples."""
    t, x = np.asarray(t, float), np.asarray(x, float) - level
    i = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def mean_period(t, x, start, stop, multiple=1, what="the waveform"):
    """Mean period of x from its rising crossings inside [start, stop]: (last - first) / cycles, with the
    cycles counted down to a multiple of MULTIPLE. The output's crossings move in a pattern that repeats
    every VCO period (its 8 GHz spur): counting whole VCO periods (MULTIPLE = 3) puts both ends at the same
    point of the pattern, which a plain count does not (about 20 ppm of bias at -23 dBc)."""
    c = rising_crossings(t, x)
    c = c[(c >= start) & (c <= stop)]
    cycles = (len(c) - 1) // multiple * multiple
    if cycles < 2:
        raise BenchError(f"only {len(c)} rising crossings of {what} between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns")
    return (c[cycles] - c[0]) / cycles, cycles


def lock(t, out, vco, stop=None, window=WINDOW_NS * 1e-9):
    """The lock test over the last WINDOW of a run: (locked, ppm, T_out, T_vco), ppm = 3 T_out/T_vco - 1."""
    stop = t[-1] if stop is None else stop
    t_out, _ = mean_period(t, out, stop - window, stop, multiple=3, what="the output")
    t_vco, _ = mean_period(t, vco, stop - window, stop, what="the VCO")
    ppm = (3 * t_out / t_vco - 1) * 1e6
    return abs(ppm) <= LOCK_PPM, ppm, t_out, t_vco


LOCK_TIME_TOL = 1e-3  # lock time: the output's frequency within 0.1 % of three times the VCO's ...
LOCK_TIME_SPAN = 3  # ... each averaged over 3 VCO periods (9 output periods: whole periods of the 8 GHz spur)


def lock_time(t, out, vco, start, stop, what="the run"):
    """The time from which, up to STOP, the output's frequency stays within LOCK_TIME_TOL of three times the
    VCO's, each averaged over LOCK_TIME_SPAN VCO periods: for each window of 3 LOCK_TIME_SPAN output periods
    from START (between rising crossings), the output's frequency and the VCO's over the same span (its
    crossing count interpolated linearly in time). Returns the end of the first window after the last one
    outside the tolerance, or of the first window if none is. Before oscillation the crossings are the tank
    noise's, far outside it. Raises BenchError when the last window is outside it (not locked at STOP) or
    when there are too few crossings."""
    n = 3 * LOCK_TIME_SPAN
    co, cv = rising_crossings(t, out), rising_crossings(t, vco)
    co = co[(co >= start) & (co <= stop)]
    cv = cv[(cv >= start) & (cv <= stop)]
    if len(co) < n + 1 or len(cv) < LOCK_TIME_SPAN + 1:
        raise BenchError(f"{what}: {len(co)} output and {len(cv)} VCO crossings between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns, too few for a lock time")
    begins, ends = co[:-n], co[n:]
    keep = (begins >= cv[0]) & (ends <= cv[-1])  # windows inside the VCO's crossings
    begins, ends = begins[keep], ends[keep]
    if not len(ends):
        raise BenchError(f"{what}: no window of {n} output periods lies within the VCO's crossings")
    count = np.arange(len(cv), dtype=float)
    f_vco = (np.interp(ends, cv, count) - np.interp(begins, cv, count)) / (ends - begins)
    error = np.abs(n / (ends - begins) / (3 * f_vco) - 1)
    if error[-1] > LOCK_TIME_TOL:
        raise BenchError(f"{what}: not locked at {ends[-1] * 1e9:.2f} ns (the output {100 * error[-1]:.3f} % "
                         f"from three times the VCO over its last {LOCK_TIME_SPAN} VCO periods)")
    bad = np.nonzero(error > LOCK_TIME_TOL)[0]
    return float(ends[bad[-1] + 1] if len(bad) else ends[0])


def whole_periods(t, x, period, stop):
    """The span [start, stop] holding the most whole periods that fits in the last WINDOW_NS."""
    cycles = math.floor(WINDOW_NS * 1e-9 / period)
    return stop - cycles * period, stop


def harmonic(t, x, freq, start, stop):
    """Complex amplitude (peak) of x at freq over [start, stop], which holds whole periods of freq.

    The waveform is resampled on a uniform grid of 64 points per period of freq before the sum, so the
    simulator's uneven time steps do not weight the result."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    n = max(64, int(round((stop - start) * freq * 64)))
    grid = start + (stop - start) * np.arange(n) / n
    y = np.interp(grid, t, x)
    return 2 * np.mean(y * np.exp(-2j * math.pi * freq * (grid - start)))


# ----------------------------------------------------------------------------------------------- HBTs
HBT = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b", re.I | re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+([^\n]*?)(?=\s+\w+=|\s*$)(.*?)^\s*\.ends", re.I | re.M | re.S)
INSTANCE = re.compile(r"^\s*(x\S+)\s+([^\n]*)$", re.I | re.M)


def subcircuits(text):
    """{name: (ports, body)} of the .subckt definitions in a netlist text (lower case)."""
    text = re.sub(r"\n\+", " ", text.lower())
    return {m.group(1): (m.group(2).split(), m.group(3)) for m in SUBCKT.finditer(text)}


def hbts(text, top, path):
    """Every npn13G2 below instance PATH of subcircuit TOP: [(device path, c node, b node, e node)], with the
    nodes as ngspice names them after flattening (a top-level net keeps its own name)."""
    subs = subcircuits(text)
    found = []

    def walk(cell, prefix, nets):
        ports, body = subs[cell]
        local = dict(zip(ports, nets))

        def name(node):
            return local.get(node, node if node in ("0", "gnd") else f"{prefix}.{node}")

        for m in HBT.finditer(body):
            found.append((f"{prefix}.{m.group(1)}", name(m.group(2)), name(m.group(3)), name(m.group(4))))
        for m in INSTANCE.finditer(body):
            words = [w for w in m.group(2).split() if "=" not in w]
            if words and words[-1] in subs and words[-1] != "npn13g2":
                walk(words[-1], f"{prefix}.{m.group(1)}", [name(w) for w in words[:-1]])

    if top not in subs:
        raise BenchError(f"no subcircuit {top} in the netlist")
    walk(top, path, [f"{path}.{p}" for p in subs[top][0]])
    return found


def soa_saves(devices):
    """The .save vectors that soa() needs for each HBT: c, b, e node voltages and the collector current."""
    vectors = []
    for device, c, b, e in devices:
        vectors += [f"v({c})", f"v({b})", f"v({e})", f"@q.{device}.qnpn13g2[ic]"]
    return sorted(set(vectors), key=vectors.index)


def soa(raw, devices, start=0.0):
    """(vce_on_max_v, vbc_max_v) over the HBTs from time START: Vce while Ic exceeds 10 % of its peak, and
    the largest forward base-collector voltage. A device whose vectors are missing raises BenchError, as do
    no time vector, no sample from START and a device whose collector current never rises above zero; a
    drawn dummy whose collector, base and emitter are one net (no junction voltage) is passed over."""
    if "time" not in raw:
        raise BenchError("the run saved no time vector")
    t = raw["time"]
    keep = t >= start
    if not keep.any():
        raise BenchError(f"the run has no sample from {start * 1e9:.3f} ns (it ends at {t[-1] * 1e9:.3f} ns)"
                         if len(t) else "the run has no samples")
    vce_on, vbc = -math.inf, -math.inf
    for device, c, b, e in devices:
        try:
            vc, vb, ve = raw[f"v({c})"][keep], raw[f"v({b})"][keep], raw[f"v({e})"][keep]
            ic = raw[f"i(@q.{device}.qnpn13g2[ic])"][keep]
        except KeyError as missing:
            raise BenchError(f"the run saved no {missing} for {device}") from None
        if c == b == e:  # a drawn dummy with its terminals on one net: no junction voltage, nothing to judge
            continue
        if not ic.max() > 0:
            raise BenchError(f"the collector current of {device} never rises above zero, so it has no Vce while on")
        on = ic > 0.1 * ic.max()
        vce_on = max(vce_on, float((vc - ve)[on].max()))
        vbc = max(vbc, float((vb - vc).max()))
    return vce_on, vbc


# ----------------------------------------------------------------------------------------------- the macro
LEVELS = ("spice/ldo.sp", "spice/lo24.sp")  # the levels above the leaf cells, .included by the decks
LEAVES = ("ldo_ota", "bias", "vco_core", "ilft_core", "outbuf", "coil")
MACRO_DECK = ROOT / "benches" / "macro.sp"
SAVES = ROOT / "benches" / "macro_saves.inc"


def macro_text(netlist_text=None):
    """The text of the macro's whole netlist: the leaf cells (the run's netlist, or spice/ here) and the
    levels."""
    if netlist_text is None:
        netlist_text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in LEAVES)
    return netlist_text + "\n" + "\n".join((ROOT / level).read_text() for level in LEVELS)


def macro_hbts(netlist_text=None):
    """Every npn13G2 of the macro as the deck names it: lo24 instantiated as xdut."""
    return hbts(macro_text(netlist_text), "lo24", "xdut")


def saves_text(netlist_text=None):
    """The vectors that the SOA figures need, one .save line each HBT of the macro: of the run's own netlist
    (the extracted cores' drawn dummies included), or, with none, of spice/*.sp, as benches/macro_saves.inc
    holds them for benches/macro.sp run alone."""
    lines = ["* Generated by `python3 benches/lo24lib.py saves > benches/macro_saves.inc` from spice/*.sp:",
             "* the c, b, e voltages and collector current of every npn13G2 in the macro (xdut), for",
             "* vce_on_max_v and vbc_max_v. tests/test_benches.py checks that it is up to date."]
    if netlist_text is not None:
        lines = ["* the SOA saves of every npn13G2 in the run's own netlist (lo24lib.saves_text)"]
    for device, c, b, e in macro_hbts(netlist_text):
        lines.append(f".save v({c}) v({b}) v({e}) @q.{device}.qnpn13g2[ic]")
    return "\n".join(lines) + "\n"


def time_mean(t, x, start, stop):
    """Time-weighted mean of x over [start, stop] (the simulator's steps are uneven)."""
    keep = (t >= start) & (t <= stop)
    tt, xx = t[keep], x[keep]
    return float(np.trapezoid(xx, tt) / (tt[-1] - tt[0]))


def macro_figures(raw, devices, vin, t_enable=0.1e-9):
    """The macro's figures from one run's raw file, as {name: value}. VIN is the input supply in volts."""
    t = raw["time"]
    stop = t[-1]
    start = stop - WINDOW_NS * 1e-9
    out = raw["v(outp)"] - raw["v(outn)"]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    locked, ppm, t_out, _ = lock(t, out, vco)
    idd = -raw["i(vdd)"]
    vreg = raw["v(xdut.vreg)"]
    vce_on, vbc = soa(raw, devices, start=t_enable + 1e-9)
    found = {
        "locked": int(locked), "lock_ppm": ppm, "fout_ghz": 1e-9 / t_out,
        "pin_mw": 1e3 * vin * time_mean(t, idd, start, stop),
        "vce_on_max_v": vce_on, "vbc_max_v": vbc,
        "vreg_dev_mv": 1e3 * float(np.abs(vreg[t >= start] - vreg[0]).max()),
        "iload_step_ua": 1e6 * abs(time_mean(t, idd, start, stop) - idd[0]),
    }
    for at_ns in range(0, int(stop * 1e9 + 1e-6) + 1, 20):
        found[f"vreg_{at_ns}ns_v"] = float(np.interp(at_ns * 1e-9, t, vreg))
    return found


# ----------------------------------------------------------------------------------------------- decks
def coil_params(instance):
    """The coil parameters of instance xlv (VCO) or xli (ILFT) in spice/lo24.sp, as written there."""
    text = (ROOT / "spice" / "lo24.sp").read_text().lower()
    found = re.search(rf"^\s*{instance}\s+\S+\s+\S+\s+\S+\s+coil\s+(.*)$", text, re.M)
    if not found:
        raise BenchError(f"no coil instance {instance} in spice/lo24.sp")
    return found.group(1).strip()


def code_bits(code):
    return code // 2, code % 2  # k = 2 B1 + B0


# The macro runs' fixed maximum step. At 1 ps the trapezoidal rule's frequency warping, (w h)^2 / 12 at the
# VCO, puts the output 0.017 % (4.2 MHz) under the 0.5 ps run of the same circuit, which itself sits 0.005 %
# under the continuous circuit; lock ppm, pout and the spurs agree within 0.1 ppm, 0.1 dB and 1 dB (the out
# bench's run at tt at both steps, docs/failures.md). The 1 ps run takes 0.6 of the time.
MACRO_TMAX_PS = 1
MACRO_NS = 30  # a command bench's macro run: lock window 10 to 30 ns (docs/failures.md: 30 against 40 ns)


def macro_deck(here, name, code, vtune, vin, stop_ns):
    """The macro deck benches/macro.sp for a command bench: the run's header and netlist included, its
    own code, VTUNE, input supply and stop time, its raw file named NAME.raw, and the SOA saves of the run's
    own netlist in place of benches/macro_saves.inc (the extracted cores have devices the schematics lack)."""
    deck = MACRO_DECK.read_text()
    b1, b0 = code_bits(code)
    deck, count = re.subn(r"(?m)^\.param b1v=.*$", f".param b1v={b1} b0v={b0} vtv={vtune:.6f} vin={vin}", deck)
    step = f"{MACRO_TMAX_PS}p"
    deck, count2 = re.subn(r"(?m)^tran (\S+) \S+ 0 \1$", f"tran {step} {stop_ns}n 0 {step}", deck)
    deck, count3 = re.subn(r"(?m)^write macro\.raw$", f"write {name}.raw", deck)
    saves = saves_text(here["netlist"].read_text())
    deck, count4 = re.subn(r"(?m)^\.include benches/macro_saves\.inc$", lambda m: saves, deck)
    if (count, count2, count3, count4) != (1, 1, 1, 1):
        raise BenchError("benches/macro.sp no longer has the .param, tran, write and saves lines that the command "
                         "benches set")
    title, rest = deck.split("\n", 1)
    return f"{title}\n.include {here['header']}\n.include {here['netlist']}\n{rest}"


# ngspice's operating point of the whole macro: with the LDO's one-solution reference and no nodesets it
# converged at every corner, input and code with plain "klu" (40 of 40; docs/failures.md, 33), where the
# first cut needed other options at some (failure 30). The gmin stepping still has to carry the OTA's enable
# comparator from "off" to "regulating", and it failed with "klu", "klu reltol=1e-4" and "klu gmin=1e-10" in
# a mismatch sample of out and at the crossing ff, bcs, 105 C, 3.0 V (failure 52), where rshunt 1e12 ohm (1.5
# pA at 1.5 V from every node) converged. A run whose operating point fails is run once more with each set
# below, in turn; the circuit and the transient are the same, and the log says which set was used.
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint", re.I)
OP_RETRIES = ("klu rshunt=1e12", "klu reltol=1e-4", "klu gmin=1e-10", "gmin=1e-10")
TRANSIENT_OP = re.compile(r"Transient op finished", re.I)  # the fallback of benches/macro.sp's optran line


def run_converging(folder, name, deck, minutes=30):
    """run_ngspice, with the deck's .options line replaced by the OP_RETRIES in turn while its operating
    point fails; any other failure is final."""
    options = re.search(r"(?m)^\.options (.*)$", deck)
    sets = [options.group(1)] + list(OP_RETRIES) if options else [None]
    for attempt, chosen in enumerate(sets):
        text = deck if chosen is None else re.sub(r"(?m)^\.options .*$", f".options {chosen}", deck, count=1)
        try:
            log = run_ngspice(folder, name, text, minutes)
            if TRANSIENT_OP.search(log):
                print(f"{name}: the operating point came from ngspice's transient op (the deck's optran time)")
            return log
        except BenchError:
            log = (Path(folder) / f"{name}.log").read_text()
            if attempt == len(sets) - 1 or not OP_FAILED.search(log):
                raise
            (Path(folder) / f"{name}.op_failed_{attempt}.log").write_text(log)
            print(f"{name}: the operating point failed with options '{chosen}'; "
                  f"running again with options '{sets[attempt + 1]}'")


def run_macro(here, name, code, vtune, vin=None, stop_ns=MACRO_NS):
    """One macro run; returns (figures, raw)."""
    vin = here["vdd"] if vin is None else vin
    run_converging(here["dir"], name, macro_deck(here, name, code, vtune, vin, stop_ns))
    raw = read_raw(here["dir"] / f"{name}.raw")
    return macro_figures(raw, macro_hbts(here["netlist"].read_text()), vin), raw


FAST_NS = 4  # length of a trim-search run, kicked (below)
FAST_WINDOW_NS = 1.5  # its frequency: mean period over the last 1.5 ns (12 VCO periods)
FAST_TMAX_PS = 1.0  # its maximum step: the VCO's frequency at 1 ps is within 0.02 % of 0.5 ps (vco bench)


def fast_deck(here, name, code, vtune, vreg=1.5):
    """A trim-search run on an ideal rail (1.5 V) with the bias block, FAST_NS long: the VCO on its coil with
    the injection pair's load, i.e. the ILFT core on its coil, as in the macro. The buffer is left off: its
    38 fF input reaches the VCO only through the ILFT. The tails are in the pairs from the operating point on.
    A trim run only measures a frequency, so the VCO's tank is kicked at the start (a 2 mA current pulse of
    20 ps, about 60 mV), on top of the seeded tank noise (held 20 ps, as in benches/macro.sp): oscillation is
    then full within about 3 ns, where it grew from noise alone in 5 to 6 ns. 6 kicked ns against 10 from
    noise: the VCO within 0.007 % at tt, codes 1 and 2 (docs/failures.md, 31); 4 kicked ns (a 1.5 ns window)
    against 6 (2.5 ns): within 0.008 % at tt on the extracted cores, the largest at code 1 on the tuning
    curve's steep part (docs/failures.md, 78); well inside the trim's use (code choice, VTUNE for 24.125 GHz
    within 10 MHz at the output). The ILFT's free-running frequency is its small-signal resonance
    (ac_resonances)."""
    b1, b0 = code_bits(code)
    lv, li = coil_params("xlv"), coil_params("xli")
    return f"""trim-search run {name}: code {code}, VTUNE {vtune:.4f} V, ideal {vreg} V rail
.include {here['header']}
.include {here['netlist']}
vreg vreg 0 {vreg}
vref vref 0 1.2
ven en 0 {{vdig}}
vb1 b1 0 {{{b1}*vdig}}
vb0 b0 0 {{{b0}*vdig}}
vtune vtune 0 {vtune:.6f}
xbias vreg 0 vref en nb vb vbi vvar env envb bias
* the VCO with the ILFT core as its load
xvco cp cn vreg 0 nb vb env envb b0 b1 vtune vvar vco_core
xlv cp cn vreg coil {lv}
xilft tp tn cp cn vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil {li}
inv cp cn dc 0 trrandom(2 20p 0 0.99u 0)
ikv cp cn pulse(0 2m 0 1p 1p 20p 1)
ini tp tn dc 0 trrandom(2 20p 0 0.99u 0)
.save v(cp) v(cn)
.options klu gmin=1e-10
.control
tran {FAST_TMAX_PS}p {FAST_NS}n 0 {FAST_TMAX_PS}p
write {name}.raw
.endc
.end
"""


def run_fast(here, code, vtune, vreg=1.5):
    """The VCO's frequency in GHz from one trim-search run: the mean period over the last FAST_WINDOW_NS."""
    name = f"fast_k{code}_v{int(round(vtune * 1000)):04d}" + ("" if vreg == 1.5 else f"_r{int(round(vreg * 1000))}")
    run_converging(here["dir"], name, fast_deck(here, name, code, vtune, vreg))
    raw = read_raw(here["dir"] / f"{name}.raw")
    t = raw["time"]
    stop = t[-1]
    t_vco, _ = mean_period(t, raw["v(cp)"] - raw["v(cn)"], stop - FAST_WINDOW_NS * 1e-9, stop)
    return 1e-9 / t_vco


PUSH_DV = 0.02  # the VREG step of the pushing measure, each side of 1.5 V


def pushing(here, code, vtune):
    """The VCO's supply pushing at the output in MHz per mV of VREG: two trim-search runs on the ideal rail
    (the VCO, the ILFT core as its load and the bias block all on it) at 1.48 and 1.52 V, times 3 (a
    central difference about the rail's 1.50 V)."""
    f_lo = run_fast(here, code, vtune, vreg=1.5 - PUSH_DV)
    f_hi = run_fast(here, code, vtune, vreg=1.5 + PUSH_DV)
    return 3 * (f_hi - f_lo) * 1e3 / (2 * PUSH_DV * 1e3)


def ac_deck(here, name, codes, vtunes):
    """Small-signal resonances on the ideal 1.5 V rail with the bias block, EN_VCO high (tails in the pairs):
    (a) the VCO on its coil loaded by the ILFT core on its coil with the buffer, as in the macro (fast_deck
    leaves the buffer off; its 38 fF reach the VCO only through the ILFT, inside the trim's delta), and (b) a
    second ILFT core on its coil, its injection couplings held at VREG, with the buffer into 50 ohm. A unit
    AC current across each tank in turn; each resonance is the zero of Im(Y) across that tank, Y = -1/v.
    One .ac run for every (code, VTUNE) pair, printed as "res CODE VTUNE f_vco f_ilft" (Hz)."""
    lv, li = coil_params("xlv"), coil_params("xli")
    runs = []
    for code, vtune in zip(codes, vtunes):
        b1, b0 = code_bits(code)
        runs.append(f"""alter vb1 dc = {b1 * here['vdig']:.4f}
alter vb0 dc = {b0 * here['vdig']:.4f}
alter vtune dc = {vtune:.6f}
alter iv ac = 1
alter ii ac = 0
ac lin 801 6e9 10e9
let yi = imag(-1/(v(cp)-v(cn)))
meas ac fv when yi=0 cross=1
echo "res {code} {vtune:.6f} vco $&fv"
alter iv ac = 0
alter ii ac = 1
ac lin 801 18e9 30e9
let yi = imag(-1/(v(tp2)-v(tn2)))
meas ac fi when yi=0 cross=1
echo "res {code} {vtune:.6f} ilft $&fi\"""")
    body = "\n".join(runs)
    return f"""small-signal resonances {name}
.include {here['header']}
.include {here['netlist']}
vreg vreg 0 1.5
vref vref 0 1.2
ven en 0 {{vdig}}
vb1 b1 0 0
vb0 b0 0 0
vtune vtune 0 0.6
xbias vreg 0 vref en nb vb vbi vvar env envb bias
* (a) the VCO with the ILFT core as its load
xvco cp cn vreg 0 nb vb env envb b0 b1 vtune vvar vco_core
xlv cp cn vreg coil {lv}
xilft tp tn cp cn vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil {li}
xbuf tp tn outp outn vreg 0 nb vb env envb outbuf
rlp outp 0 50
rln outn 0 50
iv cp cn dc 0 ac 1
* (b) the free-running ILFT
xilft2 tp2 tn2 vreg vreg vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli2 tp2 tn2 vreg coil {li}
xbuf2 tp2 tn2 outp2 outn2 vreg 0 nb vb env envb outbuf
rlp2 outp2 0 50
rln2 outn2 0 50
ii tp2 tn2 dc 0 ac 0
.control
{body}
.endc
.end
"""


RESONANCE = re.compile(r"(?m)^res (\d) (\S+) (vco|ilft) (\S+)\s*$")


def ac_resonances(here, codes, vtunes, name="res"):
    """{(code, vtune): (f_vco_ghz, f_ilft_ghz)}: the small-signal resonances of ac_deck."""
    log = run_ngspice(here["dir"], name, ac_deck(here, name, codes, vtunes))
    printed = {}
    for c, v, tank, f in RESONANCE.findall(log):
        printed.setdefault((int(c), round(float(v), 6)), {})[tank] = float(f) * 1e-9
    found = {key: (tanks["vco"], tanks["ilft"]) for key, tanks in printed.items() if len(tanks) == 2}
    if len(found) != len(set(zip(codes, [round(v, 6) for v in vtunes]))):
        raise BenchError(f"{name}: the .ac runs printed {len(found)} of {len(codes)} pairs of resonances")
    return found


SWING_NS = 10  # a swing run: the amplitude needs longer than the frequency to settle after the kick


def vco_swing(here, code, vtune):
    """The VCO's swing a side (V, peak of the fundamental of CP - CN over 2) and its frequency (GHz), from one
    kicked run of SWING_NS on the ideal rail with the bias block and the ILFT core as its load (fast_deck),
    over its last 3 ns."""
    name = f"swing_k{code}_v{int(round(vtune * 1000)):04d}"
    deck = fast_deck(here, name, code, vtune).replace(
        f"tran {FAST_TMAX_PS}p {FAST_NS}n 0 {FAST_TMAX_PS}p", f"tran {FAST_TMAX_PS}p {SWING_NS}n 0 {FAST_TMAX_PS}p")
    run_converging(here["dir"], name, deck)
    raw = read_raw(here["dir"] / f"{name}.raw")
    t, vd = raw["time"], raw["v(cp)"] - raw["v(cn)"]
    stop = t[-1]
    period, _ = mean_period(t, vd, stop - 3e-9, stop)
    start = stop - math.floor(3e-9 / period) * period
    return abs(harmonic(t, vd, 1 / period, start, stop)) / 2, 1e-9 / period


SECANT_STEPS = 3  # at most three runs at an interpolated VTUNE (vtune_for) ...
SECANT_MHZ = 10.0  # ... each after the first only when the last landed further than this from 24.125 GHz


AC_VTUNES = (0.0, 0.6, 1.2)  # the small-signal resonances of every code at these VTUNEs (ac_resonances)
DELTA_GUESS = {0.0: 0.006, 0.6: 0.015, 1.2: 0.006}  # large-signal VCO below small-signal, before a run says
RECHECK = 0.001  # another code is run at its ends when its predicted score beats the measured best by this


def trim(here, log=print, interpolate=True, ac=None):
    """The trim search (design review R2.3, R3.5, R5.5). One .ac run gives the small-signal resonances of
    both tanks at every code and VTUNE 0, 0.6 and 1.2 V (ac_resonances). The ILFT's free-running frequency is
    its small-signal resonance (the kicked transient of the free ILFT read within 0.1 % of it at tt, codes 1
    and 2); the VCO oscillates below its small-signal resonance by a fraction delta that depends on VTUNE
    (the swing averages the varactors' steep C-V: about 1.5 % at 0.6 V, 0.6 % at the ends, tt) and hardly on
    the code, so each code's VCO at VTUNE v is predicted as f_ac(code, v) (1 - delta(v)), with delta(v)
    measured on the codes run so far (DELTA_GUESS before any run). Each code is scored by VCO coverage and
    ILFT detuning together: the least of its VCO range's margins beyond the band's edges and of the ILFT's
    detuning within the 1.5 % tracking budget, each as a fraction; a code whose range reaches both band edges
    ranks above any that does not (at ff_cold no code meets both budgets, and the better score went to a
    code that missed 24.00 GHz by 22 MHz: docs/failures.md, 80). The code ranked first by prediction is run
    on fast transients (run_fast) at VTUNE 0.6, 0 and 1.2 V; then any code whose prediction, with the deltas
    now measured, ranks above it (reaching both edges where it does not, or scoring RECHECK more) is run too,
    and the best measured rank is chosen.
    With INTERPOLATE the chosen code's VCO is then run at the VTUNE interpolated for 24.125 GHz (vtune_for),
    and again with each new point added while the last run landed more than SECANT_MHZ off, at most
    SECANT_STEPS runs: the curve is S-shaped, and linear interpolation between fixed points at 0.3 and 0.9 V
    put tt's macro runs 139 MHz high (docs/failures.md, 54); a bench that only needs the code (band) leaves
    them out. AC, where the caller has run ac_resonances already on a grid holding AC_VTUNES at every code
    (the model bench), stands in for the trim's own .ac run. Returns the chosen code and its points
    [(vtune, f_vco_ghz, f_ilft_ghz or None)], sorted by VTUNE."""
    lo, hi, mid = BAND_GHZ[0] / 3, BAND_GHZ[1] / 3, MID_GHZ / 3
    codes = [code for code in range(4) for _ in AC_VTUNES]
    if ac is None:
        ac = ac_resonances(here, codes, [v for _ in range(4) for v in AC_VTUNES], name="trim_ac")
    elif not all((code, vtune) in ac for code in range(4) for vtune in AC_VTUNES):
        raise BenchError(f"trim: the resonances given lack some code at VTUNE {AC_VTUNES}")
    points = {code: [] for code in range(4)}

    def delta(vtune):
        measured = [1 - f / ac[(c, vtune)][0] for c in range(4) for v, f, _ in points[c] if v == vtune]
        return float(np.mean(measured)) if measured else DELTA_GUESS[vtune]

    def vco(code, vtune):  # measured where run, else predicted
        found = [f for v, f, _ in points[code] if v == vtune]
        return found[0] if found else ac[(code, vtune)][0] * (1 - delta(vtune))

    def cover(code):
        return min((lo - vco(code, 0.0)) / lo, (vco(code, 1.2) - hi) / hi)

    def score(code):
        return min(cover(code), 0.015 - abs(ac[(code, 0.6)][1] / (3 * vco(code, 0.6)) - 1))

    def rank(code):  # a code that reaches both band edges before any that does not, then by score
        return (cover(code) >= 0, score(code))

    def run(code):
        for vtune in (0.6, 0.0, 1.2):
            f_vco = run_fast(here, code, vtune)
            points[code].append((vtune, f_vco, ac[(code, vtune)][1] if vtune == 0.6 else None))
        points[code].sort()

    first = max(range(4), key=rank)
    run(first)
    candidates = [first]
    for code in sorted(range(4), key=rank, reverse=True):
        top = max(candidates, key=rank)
        if not points[code] and (rank(code)[0] > rank(top)[0] or
                                 (rank(code)[0] == rank(top)[0] and score(code) > score(top) + RECHECK)):
            run(code)
            candidates.append(code)
    best = max(candidates, key=rank)
    if interpolate:  # steps on the S-shaped curve, from the three points towards 24.125 GHz
        steps_to(here, best, points[best], MID_GHZ)
    for code in range(4):
        for vtune in AC_VTUNES:
            f_vco, f_ilft = ac[(code, vtune)]
            log(f"trim: code {code} VTUNE {vtune:.1f} V small-signal: VCO {f_vco:.4f} GHz, ILFT {f_ilft:.4f} GHz")
    log("trim: delta (large-signal VCO below small-signal) " +
        ", ".join(f"{100 * delta(v):.2f} % at {v:.1f} V" for v in AC_VTUNES))
    for code in range(4):
        log(f"trim: code {code} cover {100 * cover(code):+.2f} %, score {100 * score(code):+.2f} % "
            f"({'run' if points[code] else 'predicted'})")
        for vtune, f_vco, f_ilft in points[code]:
            ilft = "" if f_ilft is None else (f", free-running ILFT {f_ilft:.4f} GHz (small-signal), "
                                              f"detuning {100 * (f_ilft / (3 * f_vco) - 1):+.2f} %")
            log(f"trim: code {code} VTUNE {vtune:.4f} V: VCO {f_vco:.4f} GHz, 3 x VCO {3 * f_vco:.4f} GHz{ilft}")
    log(f"trim: code {best} chosen of {candidates} (score {100 * score(best):+.2f} %)")
    return best, points[best]


def steps_to(here, code, points, f_out_ghz):
    """VTUNE for an output frequency on a code's tuning curve: the VTUNE interpolated through POINTS
    (vtune_for) is run (run_fast) and added to them, again while the last run landed more than SECANT_MHZ
    off, at most SECANT_STEPS runs. Returns that VTUNE (vtune_for on the points, the new ones included)."""
    for _ in range(SECANT_STEPS):
        vtune = vtune_for(points, f_out_ghz)
        if any(abs(vtune - p[0]) < 1e-3 for p in points):
            break
        f_vco = run_fast(here, code, vtune)
        points.append((vtune, f_vco, None))
        points.sort()
        if abs(3 * f_vco - f_out_ghz) * 1e3 < SECANT_MHZ:
            break
    return vtune_for(points, f_out_ghz)


def vtune_for(points, f_out_ghz):
    """VTUNE for an output frequency from the trim points: the inverse of the monotone cubic (Fritsch and
    Carlson) through 3 f_VCO against VTUNE, which follows the S-shaped tuning curve without overshoot; outside
    the points the end segment is extended linearly and the result held to 0..1.2 V."""
    v = np.array([p[0] for p in points], float)
    f = np.array([3 * p[1] for p in points], float)
    if not np.all(np.diff(f) > 0):
        raise BenchError(f"3 f_VCO is not rising with VTUNE at the trim points: {f}")
    h, d = np.diff(v), np.diff(f) / np.diff(v)
    m = np.concatenate(([d[0]], np.zeros(len(f) - 2), [d[-1]]))  # slopes at the points
    for k in range(1, len(f) - 1):
        w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
        m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])  # weighted harmonic mean: no overshoot
    i = int(np.clip(np.searchsorted(f, f_out_ghz) - 1, 0, len(f) - 2))
    if not f[i] <= f_out_ghz <= f[i + 1]:
        return float(np.clip(v[i] + (f_out_ghz - f[i]) / d[i], 0.0, 1.2))

    def cubic(t):  # the Hermite cubic on segment i, t from 0 to 1
        return ((2 * t**3 - 3 * t**2 + 1) * f[i] + (t**3 - 2 * t**2 + t) * h[i] * m[i]
                + (3 * t**2 - 2 * t**3) * f[i + 1] + (t**3 - t**2) * h[i] * m[i + 1])

    lo, hi = 0.0, 1.0
    for _ in range(50):  # bisection on the rising cubic
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if cubic(mid) < f_out_ghz else (lo, mid)
    return float(v[i] + (lo + hi) / 2 * h[i])


def figure(name, value, digits=4):
    """Print one figure as signoff reads it: name = number."""
    print(f"{name} = {value:.{digits}g}")


def main(body):
    """Run a bench's body; a BenchError is printed plainly and the bench exits non-zero."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    if sys.argv[1:] == ["saves"]:
        sys.stdout.write(saves_text())
    else:
        sys.exit("usage: python3 benches/lo24lib.py saves")
