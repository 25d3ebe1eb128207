"""band: does one band code's locked output cover 24.00 to 24.25 GHz, and by how much?

Trim search (benches/lo24lib.py) for the code; then the locked macro at that code's VTUNE 0 and 1.2 V, 30 ns
each. An end that is not locked gets one run at the VTUNE for 10 MHz beyond that band edge, found by the
trim's steps on fast runs (lo24lib.steps_to): the tuning curve is S-shaped, and a VTUNE interpolated between
the points at 0, 0.6 and 1.2 V alone put ss_hot's run 276 MHz under its target (docs/failures.md, 79).
Figures: code, flo_ghz and fhi_ghz (locked output at the low and high end), cover_mhz: the least locked
margin beyond either edge (the row band_cover). Where an end has no locked run, cover_mhz is not printed:
the row then fails as having no figure, which is what it is.
"""
import sys

import lo24lib as lib

SPARE_MHZ = 10.0


def end(here, code, points, vtune, edge_ghz, sign, name):
    """The locked margin in MHz beyond one band edge (sign -1 below 24.00 GHz, +1 above 24.25 GHz)."""
    got, _ = lib.run_macro(here, name, code, vtune)
    print(f"band: {name}: VTUNE {vtune:.4f} V, locked {got['locked']}, {got['lock_ppm']:+.2f} ppm, "
          f"output {got['fout_ghz']:.6f} GHz")
    if got["locked"]:
        return got["fout_ghz"], sign * (got["fout_ghz"] - edge_ghz) * 1e3
    target = edge_ghz + sign * SPARE_MHZ / 1e3
    vt = lib.steps_to(here, code, points, target)
    got, _ = lib.run_macro(here, name + "_spare", code, vt)
    print(f"band: {name}_spare: VTUNE {vt:.4f} V for {target:.3f} GHz, locked {got['locked']}, "
          f"{got['lock_ppm']:+.2f} ppm, output {got['fout_ghz']:.6f} GHz")
    if got["locked"]:
        return got["fout_ghz"], sign * (got["fout_ghz"] - edge_ghz) * 1e3
    return None, None


def body():
    here = lib.corner()
    code, points = lib.trim(here, interpolate=False)
    lib.figure("code", code)
    f_lo, m_lo = end(here, code, points, 0.0, lib.BAND_GHZ[0], -1, "low")
    f_hi, m_hi = end(here, code, points, 1.2, lib.BAND_GHZ[1], +1, "high")
    if f_lo is not None:
        lib.figure("flo_ghz", f_lo, 6)
    if f_hi is not None:
        lib.figure("fhi_ghz", f_hi, 6)
    if m_lo is None or m_hi is None:
        print("band: an end of the code has no locked run, so there is no cover figure", file=sys.stderr)
        return
    lib.figure("cover_mhz", min(m_lo, m_hi))


if __name__ == "__main__":
    lib.main(body)
