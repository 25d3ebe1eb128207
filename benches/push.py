"""push: output frequency shift for the input supply from 3.0 to 3.6 V.

Trim search, VTUNE for 24.125 GHz by interpolation; the macro at VDD 3.0 V and at 3.6 V, each long enough
for 1,002 output cycles after a 22 ns start, at the fixed tmax of the deck (0.5 ps). Each output period is
the mean over the last 1,002 rising crossings of OUTP - OUTN: at least 1,000 cycles, and a whole number of
VCO periods (334), so both ends sit at the same point of the 8 GHz spur's pattern (lo24lib.mean_period). The run must be locked over the last 20 ns
and over the 20 ns at the start of its window, and VREG must stay within 0.5 mV of its operating point over
the whole window (design review R1.4, R2.4); otherwise no shift is printed.
Figures: shift_mhz, f30_ghz, f36_ghz, vreg_dev_mv (the larger of the two runs).
"""
import sys

import numpy as np

import lo24lib as lib

CYCLES = 1002
START_NS = 22
VREG_DEV_MV = 0.5


def one(here, code, vt, vin):
    stop_ns = START_NS + int(np.ceil(CYCLES / lib.MID_GHZ)) + 2
    name = f"push_{int(round(vin * 10))}"
    got, raw = lib.run_macro(here, name, code, vt, vin=vin, stop_ns=stop_ns)
    t = raw["time"]
    out = raw["v(outp)"] - raw["v(outn)"]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    crossings = lib.rising_crossings(t, out)[-(CYCLES + 1):]
    start = crossings[0]
    early, ppm_early, _, _ = lib.lock(t, out, vco, stop=start + lib.WINDOW_NS * 1e-9)
    vreg = raw["v(xdut.vreg)"]
    dev = 1e3 * float(np.abs(vreg[t >= start] - vreg[0]).max())
    f_ghz = 1e-9 * CYCLES / (crossings[-1] - crossings[0])
    print(f"push: VDD {vin} V: output {f_ghz:.6f} GHz over {CYCLES} cycles from {start * 1e9:.2f} ns; locked at "
          f"the start of the window {int(early)} ({ppm_early:+.2f} ppm), at the end {got['locked']} "
          f"({got['lock_ppm']:+.2f} ppm); VREG within {dev:.3f} mV")
    return f_ghz, bool(early and got["locked"]), dev


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    f30, lock30, dev30 = one(here, code, vt, 3.0)
    f36, lock36, dev36 = one(here, code, vt, 3.6)
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    lib.figure("f30_ghz", f30, 7)
    lib.figure("f36_ghz", f36, 7)
    lib.figure("vreg_dev_mv", max(dev30, dev36))
    if not (lock30 and lock36):
        print("push: a run is not locked over its window, so no shift", file=sys.stderr)
        return
    if max(dev30, dev36) > VREG_DEV_MV:
        print(f"push: VREG moved {max(dev30, dev36):.3f} mV in the window (over {VREG_DEV_MV} mV), so no shift",
              file=sys.stderr)
        return
    lib.figure("shift_mhz", abs(f36 - f30) * 1e3)


if __name__ == "__main__":
    lib.main(body)
