"""pushing: the VCO's supply pushing at the output, on an ideal rail at the corner's trimmed point.

Trim search and VTUNE for 24.125 GHz (as push), then lo24lib.pushing: two trim-search runs of the VCO with
the ILFT core as its load and the bias block, all on an ideal rail at 1.48 and 1.52 V; the output's shift per
mV of VREG (three times the VCO's). pn's FM term takes the same measure for the rail's share. The plan's budget is 0.45 MHz/mV at every corner (design review R5.1),
judged on the magnitude, pushing_abs_mhz_per_mv (a lone max would pass any negative figure). push prints
the same measure beside its supply shift, as the cross-check of line regulation times pushing.
"""
import lo24lib as lib


def body():
    here = lib.corner()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    value = lib.pushing(here, code, vt)
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    lib.figure("pushing_mhz_per_mv", value)
    lib.figure("pushing_abs_mhz_per_mv", abs(value))


if __name__ == "__main__":
    lib.main(body)
