"""push: output frequency shift for the input supply from 3.0 to 3.6 V, and the macro's in-band rail and SOA.

Trim search, VTUNE for 24.125 GHz by interpolation; the macro at VDD 3.0 V and at 3.6 V, each long enough
for 1,002 output cycles after a START_NS start, at the fixed maximum step of lo24lib.MACRO_TMAX_PS. Each
output frequency is from the mean period over the last 1,002 rising crossings of OUTP - OUTN: at least
1,000 cycles and a whole number of VCO periods (334), so both ends sit at the same point of the 8 GHz
spur's pattern (lo24lib.mean_period). A shift is printed only when both runs are valid (design review R1.4,
R2.4, R4.5): locked over the last 20 ns and over the first 20 ns of the window; VREG within 0.5 mV of its
operating point over the whole window; the window's two halves (501 cycles each) agree within 0.1 MHz.
Cross-check (R4.5): DC line regulation (VREG at the operating point, 3.6 against 3.0 V) times pushing
(the VCO on an ideal rail at the trimmed point, VREG 1.48 and 1.52 V, times 3: lo24lib.pushing), beside the
shift. The row pushing (the plan's 0.45 MHz/mV, R5.1) reads the same measure from benches/pushing.py, a
bench of the trim and those two runs alone, so that its fault reruns minutes, not push's macro runs.
The runs are in band at each corner's own code and VTUNE, so they also give the macro's rail and SOA rows
(R4.2): vce_on_max_v and vbc_max_v over both runs from 1 ns after EN_VCO, vreg_dev_mv over the windows,
iload_step_ua (the larger of the two runs: mean I(VDD) over the last 20 ns against the operating point).
"""
import sys

import numpy as np

import lo24lib as lib

CYCLES = 1002
START_NS = 22
VREG_DEV_MV = 0.5
HALVES_MHZ = 0.1


def window(t, out, vco, vreg, name, cycles=CYCLES):
    """A run's window, its last CYCLES output cycles (rising crossings of OUT): output frequency over it and
    over each half (GHz), the halves' difference (MHz), the lock over the window's first 20 ns, and VREG's
    largest deviation from its operating point (VREG's first sample) over it (mV)."""
    c = lib.rising_crossings(t, out)[-(cycles + 1):]
    if len(c) < cycles + 1:
        raise lib.BenchError(f"{name}: only {len(c)} output crossings, {cycles + 1} needed")
    early, ppm_early, _, _ = lib.lock(t, out, vco, stop=c[0] + lib.WINDOW_NS * 1e-9)
    dev = 1e3 * float(np.abs(vreg[t >= c[0]] - vreg[0]).max())
    half = cycles // 2
    f_ghz = 1e-9 * cycles / (c[-1] - c[0])
    f_first, f_second = 1e-9 * half / (c[half] - c[0]), 1e-9 * half / (c[-1] - c[half])
    return {"f": f_ghz, "first": f_first, "second": f_second, "halves": abs(f_second - f_first) * 1e3,
            "early": early, "ppm_early": ppm_early, "dev": dev, "start": c[0]}


def one(here, code, vt, vin):
    stop_ns = START_NS + int(np.ceil(CYCLES / lib.MID_GHZ)) + 2
    name = f"push_{int(round(vin * 10))}"
    got, raw = lib.run_macro(here, name, code, vt, vin=vin, stop_ns=stop_ns)
    t = raw["time"]
    out = raw["v(outp)"] - raw["v(outn)"]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    vreg = raw["v(xdut.vreg)"]
    w = window(t, out, vco, vreg, name)
    print(f"push: VDD {vin} V: output {w['f']:.6f} GHz over {CYCLES} cycles from {w['start'] * 1e9:.2f} ns "
          f"(halves {w['first']:.6f} and {w['second']:.6f} GHz); locked at the start of the window "
          f"{int(w['early'])} ({w['ppm_early']:+.2f} ppm), at the end {got['locked']} ({got['lock_ppm']:+.2f} "
          f"ppm); VREG within {w['dev']:.3f} mV; VREG at the operating point {vreg[0]:.6f} V")
    return {"f": w["f"], "locked": bool(w["early"] and got["locked"]), "dev": w["dev"], "halves": w["halves"],
            "vreg_op": float(vreg[0]), "got": got}


def worst(low, high):
    """The worse of the two runs' figures: the larger halves difference (MHz), VREG deviation (mV), Vce
    while on, forward Vbc and load step, whichever run it is in; and whether both runs are locked."""
    found = {"halves": max(low["halves"], high["halves"]), "dev": max(low["dev"], high["dev"]),
             "locked": bool(low["locked"] and high["locked"])}
    for name in ("vce_on_max_v", "vbc_max_v", "iload_step_ua"):
        found[name] = max(low["got"][name], high["got"][name])
    return found


def no_shift(w):
    """The reasons that the two runs, whose worst is W, give no valid shift (design review R4.5)."""
    why = []
    if not w["locked"]:
        why.append("a run is not locked over its window")
    if w["dev"] > VREG_DEV_MV:
        why.append(f"VREG moved {w['dev']:.3f} mV in a window (over {VREG_DEV_MV} mV)")
    if w["halves"] > HALVES_MHZ:
        why.append(f"a window's halves differ by {w['halves']:.3f} MHz (over {HALVES_MHZ})")
    return why


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    low, high = one(here, code, vt, 3.0), one(here, code, vt, 3.6)
    pushing = lib.pushing(here, code, vt)  # MHz of output per mV of VREG
    line_mv = (high["vreg_op"] - low["vreg_op"]) * 1e3
    w = worst(low, high)
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    lib.figure("f30_ghz", low["f"], 7)
    lib.figure("f36_ghz", high["f"], 7)
    lib.figure("halves_mhz", w["halves"])
    lib.figure("vreg_dev_mv", w["dev"])
    lib.figure("line_reg_mv", line_mv)
    lib.figure("pushing_mhz_per_mv", pushing)
    lib.figure("shift_est_mhz", abs(line_mv * pushing))
    for name in ("vce_on_max_v", "vbc_max_v", "iload_step_ua"):
        lib.figure(name, w[name])
    why = no_shift(w)
    if why:
        print("push: no shift, because " + "; ".join(why), file=sys.stderr)
        return
    lib.figure("shift_mhz", abs(high["f"] - low["f"]) * 1e3)


if __name__ == "__main__":
    lib.main(body)
