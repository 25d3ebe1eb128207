"""ilft_lock: the ILFT core and the buffer driven at the corner's own VCO swing (design review R4.4).

1. The VCO's swing a side at code 1, VTUNE 0.6 V (lo24lib.vco_swing: the VCO on its coil, loaded by the
   ILFT core, on the ideal 1.5 V rail with the bias block).
2. benches/ilft_lock.sp with that swing as its nominal drive (anom; -20 % and +20 % are taken from it) and
   the ILFT coil of spice/lo24.sp, through the run's header and netlist. Its figures are printed as the
   deck prints them, with vco_swing_v and vco_ghz of step 1.
"""
import re

import lo24lib as lib

DECK = lib.ROOT / "benches" / "ilft_lock.sp"
FIGURES = ("f_free_ghz", "locked", "lock_ppm", "r_inj", "r_inj_m20", "r_inj_p20", "lock_lo_pct", "lock_hi_pct",
           "lock25_m20", "pout_dbm", "spur8_dbc", "mute_dbm", "vbc_max_v", "vce_on_max_v")


def body():
    here = lib.corner()
    swing, f_vco = lib.vco_swing(here, 1, 0.6)
    deck = DECK.read_text()
    edits = ((r"(?m)^set anom = \S+$", f"set anom = {swing:.5f}"),
             (r"(?m)^xl TP TN VREG coil .*$", f"xl TP TN VREG coil {lib.coil_params('xli')}"))
    for pattern, line in edits:
        deck, count = re.subn(pattern, line, deck)
        if count != 1:
            raise lib.BenchError(f"benches/ilft_lock.sp has no single line for {pattern}")
    title, rest = deck.split("\n", 1)
    log = lib.run_ngspice(here["dir"], "ilft_lock", f"{title}\n.include {here['header']}\n"
                          f".include {here['netlist']}\n{rest}", minutes=60)
    lib.figure("vco_swing_v", swing)
    lib.figure("vco_ghz", f_vco, 6)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise lib.BenchError(f"ilft_lock.sp printed no {', '.join(missing)}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    lib.main(body)
