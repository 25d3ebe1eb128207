"""merge.py: Magic's extracted core with its MOS fingers merged back into multi-finger devices, and its
smallest couplings lumped to ground.

Magic extracts one MOS a finger (766 in vco_core, 1838 in ilft_core), and a transient of the extracted core
then costs about as many times the schematic's as it has fingers more. The fingers of one device are
parallel: the same drain/source pair, gate, body and length. Merged, each device is one instance with
    w = the sum of the fingers' w, ng = their count (so w/ng is the drawn finger's width, as the kit's PSP
    card needs: its threshold moves with the finger's width), ad, as, pd, ps = the sums of the fingers'
and the drain and source kept on their nets (a finger drawn the other way round has its ad/as and pd/ps
swapped). The varactors (drain and source one net) merge the same way. The merged device is the drawn one:
the kit's card scales its outer fringe capacitance as cfrw = 2e-16 / ng, so Magic's one device a finger
(ng = 1 each) gives every finger the fringe that the card means for a whole device: 31 fF more gate
capacitance on the VCO's 40-finger varactor at VTUNE 0.6 V, the 1.1 % of docs/failures.md 60 (the merged
device gives the schematic's ng; the junction areas, on the varactors' common node, do not move it).
Each merged MOS, capacitor and resistor that matches one schematic instance alone (the same nets, gate and
length for a MOS; the same nets and size for a cap_cmim or an rppd) takes that instance's name, as signoff
keeps a drawn HBT's: probes such as @n.xdut.xmt.nsg13_lv_nmos[vsat] and the loop break of the phase-noise
bench then read the extracted core as they read the schematic. The rest keep Magic's names.
Couplings under LUMP_F between two nets are replaced by the same capacitance from each net to VSS, added
into one capacitor a net (each net keeps its total; design review R5.5). Resistors, HBTs, the other
capacitors and the subcircuit lines are copied as they are.
    $PYTHON_EXE layout/merge.py build/extracted/vco_core.spice build/merged/vco_core.spice spice/vco_core.sp
"""
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
LUMP_F = 0.1e-15  # couplings below this go to ground
GROUND = "VSS"


def value(text):
    number, unit = re.fullmatch(r"([-+\d.eE]+?)([munpfa]?)", text.lower()).groups()
    return float(number) * SCALE[unit]


def merge(lines):
    """(merged lines, fingers, devices, couplings lumped)."""
    groups = {}
    lumped = {}
    out = []
    first = None
    count = 0
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] == "sg13_lv_nmos":
            drain, gate, source, body = words[1:5]
            params = dict(word.split("=", 1) for word in words[6:])
            if drain > source:  # one orientation a device
                drain, source = source, drain
                for a, b in (("ad", "as"), ("pd", "ps")):
                    params[a], params[b] = params.get(b, "0"), params.get(a, "0")
            sums = groups.setdefault((drain, gate, source, body, params["l"]),
                                     {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            sums["w"] += value(params["w"])
            sums["ng"] += int(params.get("ng", "1"))  # a finger, or a device already merged
            for key in ("ad", "as", "pd", "ps"):
                sums[key] += value(params.get(key, "0"))
            if first is None:
                first = len(out)
            continue
        if len(words) == 4 and words[0][0] in "Cc" and GROUND not in words[1:3] and "0" not in words[1:3] \
                and value(words[3]) < LUMP_F:
            for net in words[1:3]:
                lumped[net] = lumped.get(net, 0.0) + value(words[3])
            count += 1
            continue
        out.append(line)
    for (d, g, s, b, length), v in groups.items():
        if d == s:  # a varactor: one diffusion net, which Magic gives to one finger; half as drain, half as source
            v["ad"] = v["as"] = (v["ad"] + v["as"]) / 2
            v["pd"] = v["ps"] = (v["pd"] + v["ps"]) / 2
    devices = [f"XM{i} {d} {g} {s} {b} sg13_lv_nmos w={v['w'] * 1e6:.4f}u l={length} ng={v['ng']} "
               f"ad={v['ad'] * 1e12:.4f}p as={v['as'] * 1e12:.4f}p pd={v['pd'] * 1e6:.4f}u "
               f"ps={v['ps'] * 1e6:.4f}u pre_layout=0"
               for i, ((d, g, s, b, length), v) in enumerate(groups.items())]
    if first is not None:
        out[first:first] = devices
    ends = max(i for i, line in enumerate(out) if line.strip().lower().startswith(".ends"))
    out[ends:ends] = [f"Clump{i} {net} {GROUND} {c:.6e}" for i, (net, c) in enumerate(sorted(lumped.items()))]
    return out, sum(v["ng"] for v in groups.values()), len(groups), count


def schematic_names(text):
    """{match key: instance name} of the schematic's MOS, cap_cmim and rppd instances whose key is unique."""
    keys = {}
    for line in text.lower().splitlines():
        key, name = device_key(line.split())
        if key:
            keys.setdefault(key, []).append(name)
    return {key: names[0] for key, names in keys.items() if len(names) == 1}


def device_key(words):
    """(key, instance name) of a MOS, cap_cmim or rppd line, or (None, None): the key holds the device, its
    nets (lower case; the two ends of a symmetric device sorted) and its gate and length, or its size."""
    words = [w.lower() for w in words]
    if len(words) < 4 or not words[0].startswith("x"):
        return None, None
    params = dict(w.split("=", 1) for w in words if "=" in w)
    nodes = [w for w in words[1:] if "=" not in w]
    try:
        if len(nodes) == 5 and nodes[4] == "sg13_lv_nmos":
            return ("mos", tuple(sorted((nodes[0], nodes[2]))), nodes[1], round(value(params["l"]), 9)), words[0]
        if len(nodes) == 3 and nodes[2] == "cap_cmim":
            return ("cmim", tuple(sorted(nodes[:2])), round(value(params["w"]), 9), round(value(params["l"]), 9)), words[0]
        if len(nodes) == 4 and nodes[3] == "rppd":
            return ("rppd", tuple(sorted(nodes[:2])), round(value(params["w"]), 9), round(value(params["l"]), 9)), words[0]
    except (KeyError, AttributeError):  # a size written as an expression ({ntail*60u}): no key
        return None, None
    return None, None


def rename(lines, names):
    """Lines with each device that matches one schematic instance alone renamed to it; (lines, count)."""
    out, used, count = [], set(), 0
    keyed = [device_key(line.split())[0] for line in lines]
    unique = {k for k in keyed if k is not None and keyed.count(k) == 1}
    for line, key in zip(lines, keyed):
        if key in unique and key in names and names[key] not in used:
            words = line.split()
            out.append(" ".join([names[key]] + words[1:]))
            used.add(names[key])
            count += 1
        else:
            out.append(line)
    return out, count


def main(src, dst, schematic):
    lines, fingers, devices, lumped = merge(Path(src).read_text().splitlines())
    lines, named = rename(lines, schematic_names(Path(schematic).read_text()))
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    print(f"merge: {src}: {fingers} MOS fingers merged into {devices} devices, {lumped} couplings under "
          f"{LUMP_F * 1e15:g} fF lumped to {GROUND}, {named} devices named as in {schematic}: {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge.py EXTRACTED MERGED SCHEMATIC")
    main(*sys.argv[1:4])
