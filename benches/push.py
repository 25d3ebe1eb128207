"""push: output frequency shift for the input supply from 3.0 to 3.6 V, and the macro's in-band rail and SOA.

Trim search, VTUNE for 24.125 GHz by interpolation; the macro at VDD 3.0 V and at 3.6 V, each long enough
for 1,002 output cycles after a START_NS start, at the fixed maximum step of lo24lib.MACRO_TMAX_PS. Each
output frequency is from the mean period over the last 1,002 rising crossings of OUTP - OUTN: at least
1,000 cycles and a whole number of VCO periods (334), so both ends sit at the same point of the 8 GHz
spur's pattern (lo24lib.mean_period). A shift is printed only when both runs are valid (design review R1.4,
R2.4, R4.5): locked over the last 20 ns and over the first 20 ns of the window; VREG within 0.5 mV of its
operating point over the whole window; the window's two halves (501 cycles each) agree within 0.1 MHz.
Cross-check (R4.5): DC line regulation (VREG at the operating point, 3.6 against 3.0 V) times pushing
(the VCO on an ideal rail at the trimmed point, VREG 1.50 and 1.52 V, times 3), beside the shift.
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
PUSH_DV = 0.02  # VREG step of the pushing cross-check, V


def one(here, code, vt, vin):
    stop_ns = START_NS + int(np.ceil(CYCLES / lib.MID_GHZ)) + 2
    name = f"push_{int(round(vin * 10))}"
    got, raw = lib.run_macro(here, name, code, vt, vin=vin, stop_ns=stop_ns)
    t = raw["time"]
    out = raw["v(outp)"] - raw["v(outn)"]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    c = lib.rising_crossings(t, out)[-(CYCLES + 1):]
    if len(c) < CYCLES + 1:
        raise lib.BenchError(f"{name}: only {len(c)} output crossings, {CYCLES + 1} needed")
    early, ppm_early, _, _ = lib.lock(t, out, vco, stop=c[0] + lib.WINDOW_NS * 1e-9)
    vreg = raw["v(xdut.vreg)"]
    dev = 1e3 * float(np.abs(vreg[t >= c[0]] - vreg[0]).max())
    half = CYCLES // 2
    f_ghz = 1e-9 * CYCLES / (c[-1] - c[0])
    f_first, f_second = 1e-9 * half / (c[half] - c[0]), 1e-9 * half / (c[-1] - c[half])
    halves = abs(f_second - f_first) * 1e3
    print(f"push: VDD {vin} V: output {f_ghz:.6f} GHz over {CYCLES} cycles from {c[0] * 1e9:.2f} ns "
          f"(halves {f_first:.6f} and {f_second:.6f} GHz); locked at the start of the window {int(early)} "
          f"({ppm_early:+.2f} ppm), at the end {got['locked']} ({got['lock_ppm']:+.2f} ppm); VREG within "
          f"{dev:.3f} mV; VREG at the operating point {vreg[0]:.6f} V")
    return {"f": f_ghz, "locked": bool(early and got["locked"]), "dev": dev, "halves": halves,
            "vreg_op": float(vreg[0]), "got": got}


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    low, high = one(here, code, vt, 3.0), one(here, code, vt, 3.6)
    f_lo, _ = lib.run_fast(here, code, vt, free_ilft=False)
    f_hi, _ = lib.run_fast(here, code, vt, free_ilft=False, vreg=1.5 + PUSH_DV)
    pushing = 3 * (f_hi - f_lo) * 1e3 / (PUSH_DV * 1e3)  # MHz of output per mV of VREG
    line_mv = (high["vreg_op"] - low["vreg_op"]) * 1e3
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    lib.figure("f30_ghz", low["f"], 7)
    lib.figure("f36_ghz", high["f"], 7)
    lib.figure("halves_mhz", max(low["halves"], high["halves"]))
    lib.figure("vreg_dev_mv", max(low["dev"], high["dev"]))
    lib.figure("line_reg_mv", line_mv)
    lib.figure("pushing_mhz_per_mv", pushing)
    lib.figure("shift_est_mhz", abs(line_mv * pushing))
    for name in ("vce_on_max_v", "vbc_max_v", "iload_step_ua"):
        lib.figure(name, max(low["got"][name], high["got"][name]))
    why = []
    if not (low["locked"] and high["locked"]):
        why.append("a run is not locked over its window")
    if max(low["dev"], high["dev"]) > VREG_DEV_MV:
        why.append(f"VREG moved {max(low['dev'], high['dev']):.3f} mV in a window (over {VREG_DEV_MV} mV)")
    if max(low["halves"], high["halves"]) > HALVES_MHZ:
        why.append(f"a window's halves differ by {max(low['halves'], high['halves']):.3f} MHz (over {HALVES_MHZ})")
    if why:
        print("push: no shift, because " + "; ".join(why), file=sys.stderr)
        return
    lib.figure("shift_mhz", abs(high["f"] - low["f"]) * 1e3)


if __name__ == "__main__":
    lib.main(body)
