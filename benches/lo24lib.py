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
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open|no such command|singular matrix", re.I | re.M)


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
    blob = Path(path).read_bytes()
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
    count = int(fields["No. Points"])
    complex_data = "complex" in fields.get("Flags", "")
    width = 2 if complex_data else 1
    data = np.frombuffer(blob, dtype="<f8", offset=head_end + len(b"Binary:\n"),
                         count=count * len(names) * width)
    if data.size != count * len(names) * width:
        raise BenchError(f"{path} ends early: {data.size} of {count * len(names) * width} numbers")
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


def mean_period(t, x, start, stop):
    """Mean period of x from its rising crossings inside [start, stop]: (last - first) / (count - 1)."""
    c = rising_crossings(t, x)
    c = c[(c >= start) & (c <= stop)]
    if len(c) < 3:
        raise BenchError(f"only {len(c)} rising crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (c[-1] - c[0]) / (len(c) - 1), len(c) - 1


def lock(t, out, vco, stop=None, window=WINDOW_NS * 1e-9):
    """The lock test over the last WINDOW of a run: (locked, ppm, T_out, T_vco), ppm = 3 T_out/T_vco - 1."""
    stop = t[-1] if stop is None else stop
    t_out, _ = mean_period(t, out, stop - window, stop)
    t_vco, _ = mean_period(t, vco, stop - window, stop)
    ppm = (3 * t_out / t_vco - 1) * 1e6
    return abs(ppm) <= LOCK_PPM, ppm, t_out, t_vco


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
    the largest forward base-collector voltage. A device whose vectors are missing raises BenchError."""
    t = raw["time"]
    keep = t >= start
    vce_on, vbc = -math.inf, -math.inf
    for device, c, b, e in devices:
        try:
            vc, vb, ve = raw[f"v({c})"][keep], raw[f"v({b})"][keep], raw[f"v({e})"][keep]
            ic = raw[f"i(@q.{device}.qnpn13g2[ic])"][keep]
        except KeyError as missing:
            raise BenchError(f"the run saved no {missing} for {device}") from None
        on = ic > 0.1 * ic.max()
        vce_on = max(vce_on, float((vc - ve)[on].max()))
        vbc = max(vbc, float((vb - vc).max()))
    return vce_on, vbc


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
