"""relock: a band-code step in the locked macro, and the SOA through the relock (design review R2.1).

Trim search and VTUNE for 24.125 GHz at the corner's own code k; the macro from EN_VCO at code k, then at
STEP_NS the code steps to its neighbour with less tank capacitance (k - 1; code 0 steps to 1), VTUNE held,
run to STOP_NS at the fixed maximum step of the macro runs. Every tank then slews to a new frequency, the
ILFT unlocks and relocks, and the swings pass through their transient. Figures: vce_on_max_v and vbc_max_v
over every npn13G2 from 1 ns after EN_VCO to the end (through the step), locked and lock_ppm over the last
20 ns (STOP_NS - 20 to STOP_NS, after the step), fout_ghz there, and codes k and the code stepped to.
"""
import re

import lo24lib as lib

STEP_NS = 30
STOP_NS = 60


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    new = code - 1 if code > 0 else 1
    deck = lib.macro_deck(here, "relock", code, vt, here["vdd"], STOP_NS)
    for bit, before, after in (("b1", *[lib.code_bits(c)[0] for c in (code, new)]),
                               ("b0", *[lib.code_bits(c)[1] for c in (code, new)])):
        source = (f"v{bit} {bit} 0 pwl(0 {{{before}*vdig}} {STEP_NS}n {{{before}*vdig}} "
                  f"{STEP_NS + 0.02}n {{{after}*vdig}})")
        deck, count = re.subn(rf"(?m)^v{bit} {bit} 0 .*$", source, deck)
        if count != 1:
            raise lib.BenchError(f"benches/macro.sp has no single v{bit} source to step")
    lib.run_converging(here["dir"], "relock", deck)
    raw = lib.read_raw(here["dir"] / "relock.raw")
    got = lib.macro_figures(raw, lib.macro_hbts(here["netlist"].read_text()), here["vdd"])
    lib.figure("code", code)
    lib.figure("code_after", new)
    lib.figure("vtune_v", vt)
    lib.figure("locked", got["locked"])
    lib.figure("lock_ppm", got["lock_ppm"], 6)
    lib.figure("fout_ghz", got["fout_ghz"], 6)
    lib.figure("vce_on_max_v", got["vce_on_max_v"])
    lib.figure("vbc_max_v", got["vbc_max_v"])


if __name__ == "__main__":
    lib.main(body)
