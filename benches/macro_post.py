"""Figures of the macro deck (benches/macro.sp), from the raw file that its run wrote in $SIGNOFF_DIR.

Every npn13G2 of the run's netlist must have its vectors in the raw file (benches/macro_saves.inc): a
device without them fails the run rather than leaving it out of the SOA figures."""
import os

import lo24lib as lib


def body():
    here = lib.corner()
    raw = lib.read_raw(here["dir"] / "macro.raw")
    devices = lib.macro_hbts(here["netlist"].read_text())
    for name, value in lib.macro_figures(raw, devices, here["vdd"]).items():
        lib.figure(name, value, 6 if name in ("fout_ghz", "lock_ppm") else 4)


if __name__ == "__main__":
    lib.main(body)
