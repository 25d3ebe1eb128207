"""swing: the macro at its largest swing, for the SOA rows (design review R4.2).

Code 0 (the least tank capacitance) at VTUNE 1.2 V (the varactors at their least), so the VCO runs at its
highest frequency and Rp; at ff_cold (the most gain) the swing is the largest the macro reaches. One macro
run of lo24lib.MACRO_NS; figures vce_on_max_v and vbc_max_v over every npn13G2 from 1 ns after EN_VCO, with
locked, fout_ghz and Vd (the VCO's differential fundamental over whole periods of the last 20 ns).
The run is not trimmed: its point is fixed by the case, not by a frequency.
"""
import math

import lo24lib as lib

CODE, VTUNE = 0, 1.2


def body():
    here = lib.corner()
    got, raw = lib.run_macro(here, "swing", CODE, VTUNE)
    t = raw["time"]
    stop = t[-1]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    t_vco, _ = lib.mean_period(t, vco, stop - lib.WINDOW_NS * 1e-9, stop)
    start = stop - math.floor(lib.WINDOW_NS * 1e-9 / t_vco) * t_vco
    lib.figure("locked", got["locked"])
    lib.figure("fout_ghz", got["fout_ghz"], 6)
    lib.figure("vd_v", abs(lib.harmonic(t, vco, 1 / t_vco, start, stop)))
    lib.figure("vce_on_max_v", got["vce_on_max_v"])
    lib.figure("vbc_max_v", got["vbc_max_v"])


if __name__ == "__main__":
    lib.main(body)
