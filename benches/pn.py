"""pn: the phase-noise estimate at 1 MHz offset, 24.125 GHz (Leeson at the VCO, plus 20 log 3).

1. Trim search (benches/lo24lib.py) and VTUNE for 24.125 GHz by interpolation.
2. The open loop at that code and VTUNE, on an ideal 1.5 V rail with the bias block: copy A of vco_core
   with the loop broken at its pair's bases (the coupling capacitors xcc_p and xcc_n driven from an ideal
   differential source around VREG instead of the tank); its tank on the coil and loaded as in the macro,
   by the ILFT core (the injection pair's bases) and by copy B, a second vco_core whose bases hang on copy
   A's tank: the replica of the bases' load. .ac gives A(f) = v(CPA,CNA)/v(INP,INN), its zero-phase
   frequency f0, Q = (f0/2)|dphi/df| and, with a unit current across the tank instead, Rp = |Z(f0)|.
   Both copies' tails (the tail and its steering switches, found by nets, times tscale) are scaled together
   until |A(f0)| = 1; .noise there gives the noise density
   across the tank at f0, F = Sv / (4kT Rp). The F at the full tail is printed as the upper bound, and the
   thesis's equation 2.43 factor beside it, from the measured coupling n and tail current.
3. One macro run of 30 ns: locked, vbc_max_v, and Vd, the fundamental of v(CP,CN) over whole VCO periods in
   the last 20 ns; Psig = Vd^2/(2 Rp), Rp at the unity-gain tail.
4. The FM term (benches/fm_noise.py): the tuning network's resistor noise (design review R4.1) and the
   rail's, VREG's noise from the LDO's own .noise deck times the VCO's pushing at 1 MHz (R5.2): fm_1m_dbc
   and its parts, at the same code and VTUNE.
pn_1m_dbc (the specification's estimate: Leeson at the VCO plus 20 log 3) and pn_total_1m_dbc (that plus
the FM term, the project's rows) are printed only when locked and with vbc_max_v at most 0.4 V. The noise
run at unity gain also gives each source's share of the noise across the tank at f0 (share_*_pct, R3.3).
"""
import math
import re
import sys

import numpy as np

import fm_noise
import lo24lib as lib
import phase_noise as pn


def vco_cell(netlist):
    """(header words, body lines) of .subckt vco_core in the netlist text, continuation lines joined, lower case."""
    found = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", re.sub(r"\n\+", " ", netlist))
    if not found:
        raise lib.BenchError("no .subckt vco_core in the netlist")
    head, *body = found.group(1).lower().split("\n")
    return head.split(), body


def pair(body):
    """{collector net: (instance, base net, emitter units)} of the cross-coupled pair's two HBTs (on CP, CN)."""
    found = {}
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and words[5] == "npn13g2" and words[1] in ("cp", "cn"):
            units = re.search(r"\bnx=(\d+)", line)
            found[words[1]] = (words[0], words[2], int(units.group(1)) if units else 1)
    if set(found) != {"cp", "cn"}:
        raise lib.BenchError("vco_core has no npn13G2 with its collector on CP and one on CN")
    return found


def open_loop_cell(netlist):
    """vco_core_ol: vco_core with the loop broken by nets and its tail scalable. Every two-terminal element
    between CN and the base of the HBT on CP (the coupling cmim, and in an extracted core its wiring
    couplings) is moved from CN to a new port INN, and each between CP and the base of the HBT on CN to INP.
    The tail: the net that the steering switches (gates ENV and ENVB) share; every MOS on it (the tail and
    both switches) gets the multiplier m = tscale, a parameter of the cell (1: the drawn tail)."""
    head, body = vco_cell(netlist)
    ports = [w for w in head if "=" not in w]
    if ports != "cp cn vreg vss nb vb env envb b0 b1 vtune vvar".split():
        raise lib.BenchError("vco_core's ports are not the architecture's")
    bases = {cn: info[1] for cn, info in pair(body).items()}
    cut = {frozenset(("cn", bases["cp"])): ("cn", "inn"), frozenset(("cp", bases["cn"])): ("cp", "inp")}
    mos = [line.split() for line in body if re.search(r"\bsg13_lv_nmos\b", line)]
    gated = {gate: {w[1], w[3]} for w in mos for gate in (w[2],) if gate in ("env", "envb")}
    if set(gated) != {"env", "envb"} or len(gated["env"] & gated["envb"]) != 1:
        raise lib.BenchError("vco_core has no pair of steering switches (gates ENV, ENVB) on one tail net")
    (tail,) = gated["env"] & gated["envb"]
    moved, scaled, out = {"inn": 0, "inp": 0}, 0, []
    for line in body:
        words = line.split()
        two = len(words) >= 4 and (words[0].startswith("c") or (words[0].startswith("x") and words[3] == "cap_cmim"))
        if two and frozenset(words[1:3]) in cut:
            old, new = cut[frozenset(words[1:3])]
            words[words.index(old, 1, 3)] = new
            moved[new] += 1
            line = " ".join(words)
        elif len(words) >= 6 and words[5] == "sg13_lv_nmos" and tail in (words[1], words[3]):
            line = line + " m={tscale}"
            scaled += 1
        out.append(line)
    if not (moved["inn"] and moved["inp"]) or scaled != 3:
        raise lib.BenchError(f"vco_core's loop could not be broken ({moved}) or its tail scaled ({scaled} MOS on "
                             f"the tail net {tail}, 3 expected)")
    params = [w for w in head if "=" in w]
    return "\n".join([" ".join([".subckt vco_core_ol"] + ports + ["inp", "inn"] + params + ["tscale=1"])]
                     + out + [".ends vco_core_ol"])


def pair_units(netlist):
    """Emitter units a side of the cross-coupled pair (the HBT on CP)."""
    return pair(vco_cell(netlist)[1])["cp"][2]


def ol_deck(here, name, code, vt, tscale, analysis):
    b1, b0 = lib.code_bits(code)
    lv, li = lib.coil_params("xlv"), lib.coil_params("xli")
    return f"""open loop of the VCO, {name}
.include {here['header']}
.include {here['netlist']}
{open_loop_cell(here['netlist'].read_text())}
vreg vreg 0 1.5
vref vref 0 1.2
ven en 0 {{vdig}}
vb1 b1 0 {{{b1}*vdig}}
vb0 b0 0 {{{b0}*vdig}}
vtune vtune 0 {vt:.6f}
xbias vreg 0 vref en nb vb vbi vvar env envb bias
* copy A: the loop broken at its bases, driven differentially around VREG
xa cpa cna vreg 0 nb vb env envb b0 b1 vtune vvar inp inn vco_core_ol tscale={tscale:.6f}
xla cpa cna vreg coil {lv}
vinp inp 0 dc 1.5 ac {{ain/2}}
vinn inn 0 dc 1.5 ac {{-ain/2}}
iz cpa cna dc 0 ac {{az}}
* the injection pair's load on the tank, as in the macro: the ILFT core on its coil, with the buffer
xilft tp tn cpa cna vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil {li}
xbuf tp tn outp outn vreg 0 nb vb env envb outbuf
rlp outp 0 50
rln outn 0 50
* copy B: its bases on copy A's tank, the replica of the bases' load; its own tank on its own coil
xb cpb cnb vreg 0 nb vb env envb b0 b1 vtune vvar cpa cna vco_core_ol tscale={tscale:.6f}
xlb cpb cnb vreg coil {lv}
{analysis}
.end
"""


AC = """.param ain=1 az=0
.control
op
let itail = @q.xa.xqp.qnpn13g2[ic] + @q.xa.xqp.qnpn13g2[ib] + @q.xa.xqn.qnpn13g2[ic] + @q.xa.xqn.qnpn13g2[ib]
echo "itail_a = $&itail"
ac lin 1601 {f1} {f2}
let a = (v(cpa) - v(cna)) / (v(inp) - v(inn))
let n = (v(xb.bn) - v(xb.bp)) / (v(cpa) - v(cna))
wrdata {name}_a.txt a n
alter iz ac = 1
alter vinp ac = 0
alter vinn ac = 0
ac lin 1601 {f1} {f2}
let z = v(cpa) - v(cna)
wrdata {name}_z.txt z
.endc"""

NOISE = """.param ain=1 az=0
.control
noise v(cpa,cna) vinp lin 41 {f1} {f2} 1
setplot noise1
wrdata {name}_noise.txt onoise_spectrum
setplot noise2
print all
.endc"""
# pts_per_summary 1 makes the noise2 plot hold each device's integrated output noise over f1..f2 (about
# f0 +-1 %), onoise_total_<device>, whose shares are the shares of the density at f0 (design review R3.3).
CONTRIBUTION = re.compile(r"(?m)^onoise_total_(\S+) = (\S+)\s*$")


def complex_columns(path):
    """wrdata of complex vectors: frequency, real, imaginary for each vector."""
    data = np.loadtxt(path, ndmin=2)
    freq = data[:, 0]
    return freq, [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range((data.shape[1]) // 3)]


def open_loop(here, code, vt, tscale, f_guess):
    """(f0, Q, |A(f0)|, Rp, n at f0, tail current) of the open loop with the tail scaled by tscale."""
    name = f"ol_{tscale:.4f}".replace(".", "p")
    f1, f2 = 0.8 * f_guess, 1.2 * f_guess
    log = lib.run_ngspice(here["dir"], name, ol_deck(here, name, code, vt, tscale, AC.format(f1=f1, f2=f2, name=name)))
    itail = float(re.search(r"itail_a = (\S+)", log).group(1))
    freq, (a, n) = complex_columns(here["dir"] / f"{name}_a.txt")
    _, (z,) = complex_columns(here["dir"] / f"{name}_z.txt")
    f0, q = pn.loaded_q(freq, np.degrees(np.angle(a)))
    return f0, q, pn.value_at(freq, np.abs(a), f0), pn.value_at(freq, np.abs(z), f0), pn.value_at(freq, np.abs(n), f0), itail


def noise_at(here, code, vt, tscale, f0):
    """(Sv at f0, {source: share of the output noise}) of the open loop with the tail scaled by tscale. A source is one
    instance of copy A (the VCO under test: xa.xqp, xa.xmt, ...), or a whole block around it (xilft, xb,
    xbias, the coils): each device's noise summed into the first instance name under xa, or its top one."""
    name = f"noise_{tscale:.4f}".replace(".", "p")
    deck = ol_deck(here, name, code, vt, tscale, NOISE.format(f1=0.99 * f0, f2=1.01 * f0, name=name))
    log = lib.run_ngspice(here["dir"], name, deck)
    data = np.loadtxt(here["dir"] / f"{name}_noise.txt", ndmin=2)
    found = dict(CONTRIBUTION.findall(log))
    if not found:
        raise lib.BenchError(f"{name}: the noise run printed no contribution of a device")
    devices = [k for k in found if any(m.startswith(k + "_") for m in found)]
    groups = {}
    for device in devices:
        path = [w for w in device.split(".") if w.startswith("x")]
        key = ".".join(path[:2]) if path[:1] == ["xa"] else (path[0] if path else device)
        groups[key] = groups.get(key, 0.0) + float(found[device])
    total = sum(groups.values())
    return pn.value_at(data[:, 0], data[:, 1] ** 2, f0), {k: v / total for k, v in groups.items()}


def body():
    here = lib.corner()
    netlist = here["netlist"].read_text()
    code, points = lib.trim(here)
    vt = lib.vtune_for(points, lib.MID_GHZ)
    lib.figure("code", code)
    lib.figure("vtune_v", vt)
    f_guess = lib.MID_GHZ / 3 * 1e9

    # full tail: the balanced point, for the upper bound and equation 2.43
    nt_full = 1.0
    f0, q_full, a_full, rp_full, n_full, i_full = open_loop(here, code, vt, nt_full, f_guess)
    print(f"pn: full tail ({i_full * 1e3:.3f} mA): f0 {f0 / 1e9:.4f} GHz, |A| {a_full:.3f}, "
          f"Q {q_full:.2f}, Rp {rp_full:.1f} ohm, n {n_full:.3f}")
    f_bound = pn.noise_factor(noise_at(here, code, vt, nt_full, f0)[0], rp_full, here["temp"])

    # scale both copies' tails until |A(f0)| = 1 (secant on log |A| against log tail)
    tails, gains = [nt_full], [a_full]
    nt = nt_full / a_full
    for _ in range(8):
        f0, q, a, rp, n, itail = open_loop(here, code, vt, nt, f_guess)
        print(f"pn: tail x {nt:.4f} ({itail * 1e3:.3f} mA): f0 {f0 / 1e9:.4f} GHz, |A| {a:.4f}, Q {q:.2f}, Rp {rp:.1f} ohm")
        if abs(a - 1) < 0.005:
            break
        tails.append(nt)
        gains.append(a)
        slope = math.log(gains[-1] / gains[-2]) / math.log(tails[-1] / tails[-2])
        nt = nt * math.exp(-math.log(a) / slope)
    else:
        raise lib.BenchError("the open-loop gain did not reach 1 within 8 steps of the tail")
    sv, shares = noise_at(here, code, vt, nt, f0)
    f_unity = pn.noise_factor(sv, rp, here["temp"])
    units = pair_units(netlist)
    rb = 28.9 * (4 / units) ** 0.95
    f243 = pn.f_eq243(n_full, i_full, rb, here["temp"])

    got, raw = lib.run_macro(here, "pn", code, vt)
    t = raw["time"]
    stop = t[-1]
    vco = raw["v(xdut.cp)"] - raw["v(xdut.cn)"]
    t_vco, _ = lib.mean_period(t, vco, stop - lib.WINDOW_NS * 1e-9, stop)
    start = stop - math.floor(lib.WINDOW_NS * 1e-9 / t_vco) * t_vco
    vd = abs(lib.harmonic(t, vco, 1 / t_vco, start, stop))
    p_sig = pn.psig(vd, rp)

    lib.figure("locked", got["locked"])
    lib.figure("fout_ghz", got["fout_ghz"], 6)
    lib.figure("vbc_max_v", got["vbc_max_v"])
    lib.figure("q", q)
    lib.figure("rp_ohm", rp)
    lib.figure("tail_unity_ma", itail * 1e3)
    lib.figure("f_db", pn.db(f_unity))
    lib.figure("f_eq243_db", pn.db(f243))
    lib.figure("f_bound_db", pn.db(f_bound))
    lib.figure("vd_v", vd)
    lib.figure("psig_mw", p_sig * 1e3)
    for source, share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"pn: noise share at f0, unity gain: {source} {100 * share:.1f} %")
        if share >= 0.01:
            lib.figure(f"share_{source.replace('.', '_')}_pct", 100 * share, 3)
    fm_dbc, fm_parts = fm_noise.fm_term(here, code, vt)
    lib.figure("fm_1m_dbc", fm_dbc)
    for part in ("gates", "vvar", "vt", "vreg"):
        lib.figure(f"fm_{part}_1m_dbc", fm_parts[part])
    for name in ("k_vreg_dc_mhz_per_v", "k_vreg_1m_mhz_per_v", "vreg_noise_1m_nv"):
        lib.figure(name, fm_parts[name])
    # the VVAR driver's noise against the gate resistors' (design review R5.1: the driver's must stay under)
    lib.figure("fm_vvar_below_gates_db", fm_parts["gates"] - fm_parts["vvar"])
    value = pn.estimate(f_unity, p_sig, 1 / t_vco, q, here["temp"], got["locked"], got["vbc_max_v"])
    if value is None:
        print("pn: not locked, or forward Vbc over 0.4 V: no estimate", file=sys.stderr)
        return
    lib.figure("pn_1m_dbc", value)
    lib.figure("pn_total_1m_dbc", 10 * math.log10(10 ** (value / 10) + 10 ** (fm_dbc / 10)))


if __name__ == "__main__":
    lib.main(body)
