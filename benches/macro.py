"""macro: the whole macro, locked at 24.125 GHz, 60 ns from EN_VCO with the rail at its operating point.

Trim search (benches/lo24lib.py) for the corner's own code, VTUNE for 24.125 GHz by interpolation, then one
run of benches/macro.sp for 60 ns at a fixed 1 ps step (lo24lib.MACRO_TMAX_PS). Figures (lo24lib.macro_figures,
over the last 20 ns): locked, lock_ppm, fout_ghz, pin_mw, vce_on_max_v and vbc_max_v over every npn13G2
from 1 ns after EN_VCO, vreg_dev_mv, iload_step_ua, and VREG at 0, 20, 40 and 60 ns; with code and vtune_v.
The sign-off judges it at tt (typ_lock, input_power); `make corners` runs it at every corner.
"""
import lo24lib as lib

STOP_NS = 60


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    got, _ = lib.run_macro(here, "macro", code, vt, stop_ns=STOP_NS)
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    for name, value in got.items():
        lib.figure(name, value, 6 if name in ("fout_ghz", "lock_ppm") else 4)


if __name__ == "__main__":
    lib.main(body)
