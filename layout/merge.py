"""merge.py: Magic's extracted core with its MOS fingers merged back into multi-finger devices.

Magic extracts one MOS a finger (766 in vco_core, 1838 in ilft_core), and a transient of the extracted core
then costs about as many times the schematic's as it has fingers more. The fingers of one device are
parallel: the same drain/source pair, gate, body and length. Merged, each device is one instance with
    w = the sum of the fingers' w, ng = their count (so w/ng is the drawn finger's width, as the kit's PSP
    card needs: its threshold moves with the finger's width), ad, as, pd, ps = the sums of the fingers'
and the drain and source kept on their nets (a finger drawn the other way round has its ad/as and pd/ps
swapped). Devices whose drain and source are one net (the varactors) stay finger by finger: Magic gives
their shared diffusion to one finger and as=0 to the others, and the kit's wrapper then recomputes the
areas finger by finger (its schematic branch); summed, the VCO's small-signal resonance read 1.1 % higher
than Magic's netlist, unsummed within 0.14 % (ILFT 0.08 %). Capacitors, resistors, HBTs and the subcircuit
lines are copied as they are.
    $PYTHON_EXE layout/merge.py build/extracted/vco_core.spice build/merged/vco_core.spice
"""
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    number, unit = re.fullmatch(r"([-+\d.eE]+?)([munpf]?)", text.lower()).groups()
    return float(number) * SCALE[unit]


def merge(lines):
    """(merged lines, fingers, devices)."""
    groups = {}
    out = []
    first = None
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] == "sg13_lv_nmos" and words[1] != words[3]:
            drain, gate, source, body = words[1:5]
            params = dict(word.split("=", 1) for word in words[6:])
            if drain > source:  # one orientation a device
                drain, source = source, drain
                for a, b in (("ad", "as"), ("pd", "ps")):
                    params[a], params[b] = params.get(b, "0"), params.get(a, "0")
            sums = groups.setdefault((drain, gate, source, body, params["l"]),
                                     {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            sums["w"] += value(params["w"])
            sums["ng"] += 1
            for key in ("ad", "as", "pd", "ps"):
                sums[key] += value(params.get(key, "0"))
            if first is None:
                first = len(out)
            continue
        out.append(line)
    devices = [f"XM{i} {d} {g} {s} {b} sg13_lv_nmos w={v['w'] * 1e6:.4f}u l={length} ng={v['ng']} "
               f"ad={v['ad'] * 1e12:.4f}p as={v['as'] * 1e12:.4f}p pd={v['pd'] * 1e6:.4f}u "
               f"ps={v['ps'] * 1e6:.4f}u pre_layout=0"
               for i, ((d, g, s, b, length), v) in enumerate(groups.items())]
    if first is not None:
        out[first:first] = devices
    return out, sum(v["ng"] for v in groups.values()), len(groups)


def main(src, dst):
    lines, fingers, devices = merge(Path(src).read_text().splitlines())
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    print(f"merge: {src}: {fingers} MOS fingers merged into {devices} devices (varactor fingers kept), {dst}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
