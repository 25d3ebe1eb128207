"""out: output power and spurs of the locked macro at 24.125 GHz.

Trim search, VTUNE for 24.125 GHz by interpolation, one macro run of 30 ns. Over the whole VCO periods in
the last 20 ns: pout_dbm is the fundamental of OUTP into its 50 ohm load, |V1|^2 / (2 x 50 ohm);
spur8_dbc and spur16_dbc are the differential output OUTP - OUTN at f_VCO and 2 f_VCO against its
component at 3 f_VCO. No figure is printed unless the run is locked.
"""
import math
import sys

import lo24lib as lib


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    got, raw = lib.run_macro(here, "out", code, vt)
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    lib.figure("locked", got["locked"])
    if not got["locked"]:
        print(f"out: not locked ({got['lock_ppm']:+.1f} ppm), so no output figures", file=sys.stderr)
        return
    t = raw["time"]
    stop = t[-1]
    _, _, t_out, t_vco = lib.lock(t, raw["v(outp)"] - raw["v(outn)"], raw["v(xdut.cp)"] - raw["v(xdut.cn)"])
    f_vco = 1 / t_vco
    start = stop - math.floor(lib.WINDOW_NS * 1e-9 * f_vco) * t_vco
    diff = raw["v(outp)"] - raw["v(outn)"]
    carrier = abs(lib.harmonic(t, diff, 3 * f_vco, start, stop))
    p1 = abs(lib.harmonic(t, raw["v(outp)"], 3 * f_vco, start, stop))
    lib.figure("fout_ghz", 3 * f_vco * 1e-9, 6)
    lib.figure("pout_dbm", 10 * math.log10(p1 ** 2 / (2 * 50) / 1e-3))
    lib.figure("spur8_dbc", 20 * math.log10(abs(lib.harmonic(t, diff, f_vco, start, stop)) / carrier))
    lib.figure("spur16_dbc", 20 * math.log10(abs(lib.harmonic(t, diff, 2 * f_vco, start, stop)) / carrier))


if __name__ == "__main__":
    lib.main(body)
