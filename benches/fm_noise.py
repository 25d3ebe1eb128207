"""fm_noise: the tuning network's resistor noise that frequency-modulates the VCO (design review R4.1).

The varactors of vco_core move the frequency with the voltages of their gates GP, GN (each at VVAR through
its bias resistor) and of their common node VT (at VTUNE through a resistor). The thermal noise of those
resistors, and of the bias block's VVAR driver (its filtered divider of VREF and its follower), is FM noise
of the carrier:

    L(fm) = S_f(fm) / (2 fm^2),   S_f = the density of the frequency's fluctuation (Hz^2/Hz),

at the VCO, plus 20 log10(3) at the output (the tripler multiplies the frequency deviation by 3).

fm_term(here, code, vtune) -> (fm_1m_dbc, shares):
1. Sensitivities, from four seeded transient runs (SENS_NS, tmax 1 ps, as the trim search's) of the VCO on its
   coil with the ILFT core as its load, bias block on an ideal 1.5 V rail: the VCO's VVAR moved by +-20 mV
   through a source in series with its port (k_vvar, both gates together), and the VCO's VTUNE by +-20 mV
   (k_vt; VT sits at VTUNE at DC). Central differences of the mean VCO frequency over the last 3 ns; the
   seed and the circuit are otherwise the same, so the runs differ only by the moved bias. One gate moves the
   frequency by k_vvar / 2: the two gates enter the tank symmetrically, so a difference between them moves
   the frequency only to second order.
2. One .noise run (no KLU) of the same circuit at its operating point with EN_VCO high, at 0.9, 1.0 and
   1.1 MHz, with three outputs: FM = k_vvar/2 (v(GP) + v(GN)) + k_vt v(VT), a behavioural node in Hz, whose
   density is S_f with every resistor of the network, and their correlations, in it; k_vvar v(VVAR), the
   share of the VVAR driver; and k_vt v(VT), the share of VT's resistor. At 1 MHz VT and the gates are
   coupled only through the varactors (about 0.2 pF, 0.8 MOhm), so these parts are uncorrelated: the gate
   resistors' share is the total less the other two.
3. The rail's noise (design review R5.2): VREG's noise density at 1 MHz from the LDO's own .noise deck with
   the rail's load (benches/ldo_noise.sp, run here at the same corner), times the VCO's pushing at 1 MHz.
   The pushing: lo24lib.pushing, the measure of the row pushing (two trim-search runs with the ideal rail at
   1.5 V +-20 mV, the VCO, the ILFT core and the bias block all on it), gives the DC pushing k_dc; the part of it that passes through the varactor gates
   changes with frequency as the bias block's VVAR does, so an .ac run of the noise deck's circuit with the
   rail's source at 1 V gives Hg(f) = (v(GP) + v(GN))/2 per volt of VREG, and
       k_1m = | k_dc + k_vvar (Hg(1 MHz) - Hg(0)) |,
   the rest of the pushing (the tank's and the pairs' own dependence on VREG) taken as flat to 1 MHz. The
   rail's noise is independent of the tuning network's, so its share adds in power: S_f += k_1m^2 S_vreg.
Returned: fm_1m_dbc at the output (24 GHz, 1 MHz), and shares {"gates", "vvar", "vt", "vreg"} in dBc/Hz at the
output, the sensitivities in MHz/V at the VCO ("k_vvar_mhz_per_v", "k_vt_mhz_per_v", "k_vreg_dc_mhz_per_v",
"k_vreg_1m_mhz_per_v") and VREG's noise ("vreg_noise_1m_nv", nV/rtHz).

The ILFT's own varactor network is left out: the locked ILFT's phase follows three times the VCO's within
its lock range (more than +-2.5 %, i.e. +-600 MHz), so its own frequency noise at 1 MHz offset is suppressed
by about the ratio of the offset to the lock range (over 50 dB).

Run alone (python3 benches/fm_noise.py [code vtune], through signoff as a command bench), it prints the
figures at the given code and VTUNE, by default those of benches/macro.sp (tt's mid-band).
"""
import math
import re
import sys

import numpy as np

import lo24lib as lib

DELTA_V = 0.02  # the bias step of the sensitivity runs
SENS_NS = 6  # their length: grown from the seeded tank noise alone (no kick), frequency over the last 3 ns
OFFSET_HZ = 1e6
MULTIPLY = 3


def sens_deck(here, name, code, vtune, dvvar, dvt):
    b1, b0 = lib.code_bits(code)
    lv, li = lib.coil_params("xlv"), lib.coil_params("xli")
    return f"""FM sensitivity run {name}: code {code}, VTUNE {vtune:.4f} V, VVAR {dvvar:+.3f} V, VT {dvt:+.3f}
.include {here['header']}
.include {here['netlist']}
vreg vreg 0 1.5
vref vref 0 1.2
ven en 0 {{vdig}}
vb1 b1 0 {{{b1}*vdig}}
vb0 b0 0 {{{b0}*vdig}}
vtune vtune 0 {vtune:.6f}
vtv vtv 0 {vtune + dvt:.6f}
xbias vreg 0 vref en nb vb vbi vvar env envb bias
vvs vvarv vvar {dvvar:.6f}
xvco cp cn vreg 0 nb vb env envb b0 b1 vtv vvarv vco_core
xlv cp cn vreg coil {lv}
xilft tp tn cp cn vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil {li}
inv cp cn dc 0 trrandom(2 20p 0 0.99u 0)
ini tp tn dc 0 trrandom(2 20p 0 0.99u 0)
.save v(cp) v(cn)
.options klu gmin=1e-10
.control
tran {lib.FAST_TMAX_PS}p {SENS_NS}n 0 {lib.FAST_TMAX_PS}p
write {name}.raw
.endc
.end
"""


def vco_ghz(here, name, code, vtune, dvvar, dvt):
    lib.run_converging(here["dir"], name, sens_deck(here, name, code, vtune, dvvar, dvt))
    raw = lib.read_raw(here["dir"] / f"{name}.raw")
    t = raw["time"]
    period, _ = lib.mean_period(t, raw["v(cp)"] - raw["v(cn)"], t[-1] - 3e-9, t[-1])
    return 1e-9 / period


def noise_deck(here, name, code, vtune, k_vvar, k_vt):
    b1, b0 = lib.code_bits(code)
    lv, li = lib.coil_params("xlv"), lib.coil_params("xli")
    outputs = (("fm", f"{k_vvar / 2:.6e}*(v(xvco.gp)+v(xvco.gn)) + {k_vt:.6e}*v(xvco.vt)"),
               ("fmvvar", f"{k_vvar:.6e}*v(vvar)"),
               ("fmvt", f"{k_vt:.6e}*v(xvco.vt)"))
    sums = "\n".join(f"b{n} {n} 0 v = {expr}" for n, expr in outputs)
    # each noise analysis makes two plots, the spectra (noise1, noise3, ...) and the integrals
    runs = "\n".join(f"noise v({n}) vtune lin 3 {0.9 * OFFSET_HZ:g} {1.1 * OFFSET_HZ:g}\n"
                     f"setplot noise{2 * k + 1}\nwrdata {name}_{n}.txt onoise_spectrum"
                     for k, (n, _) in enumerate(outputs))
    # the gates' response to the rail, at DC (1 Hz) and at the offset: Hg = (v(GP) + v(GN))/2 per volt of VREG
    runs += f"""
alter vtune ac = 0
alter vreg ac = 1
ac dec 1 1 {OFFSET_HZ:g}
let hg = (v(xvco.gp) + v(xvco.gn))/2
let hgr = real(hg)
let hgi = imag(hg)
let hgr0 = hgr[0]
let hgr1 = hgr[length(hgr) - 1]
let hgi1 = hgi[length(hgi) - 1]
echo "hg $&hgr0 $&hgr1 $&hgi1\""""
    return f"""FM noise run {name}: code {code}, VTUNE {vtune:.4f} V, tuning network noise in Hz of the VCO
.include {here['header']}
.include {here['netlist']}
vreg vreg 0 dc 1.5 ac 0
vref vref 0 1.2
ven en 0 {{vdig}}
vb1 b1 0 {{{b1}*vdig}}
vb0 b0 0 {{{b0}*vdig}}
vtune vtune 0 dc {vtune:.6f} ac 1
xbias vreg 0 vref en nb vb vbi vvar env envb bias
xvco cp cn vreg 0 nb vb env envb b0 b1 vtune vvar vco_core
xlv cp cn vreg coil {lv}
xilft tp tn cp cn vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil {li}
{sums}
.control
{runs}
.endc
.end
"""


def density_at(path):
    """The noise density (units/sqrt(Hz)) at OFFSET_HZ from a wrdata file of onoise_spectrum."""
    data = np.loadtxt(path, ndmin=2)
    return float(np.interp(OFFSET_HZ, data[:, 0], data[:, 1]))


def dbc(s_f):
    """L at the output in dBc/Hz from S_f (Hz^2/Hz) at the VCO."""
    return 10 * math.log10(MULTIPLY ** 2 * s_f / (2 * OFFSET_HZ ** 2)) if s_f > 0 else -math.inf


HG = re.compile(r"(?m)^hg (\S+) (\S+) (\S+)\s*$")
LDO_NOISE_DECK = lib.ROOT / "benches" / "ldo_noise.sp"
LDO_NOISE = re.compile(r"(?m)^vreg_noise_1m_nv\s*=\s*(\S+)\s*$")


def vreg_noise(here):
    """VREG's noise density at 1 MHz (V/rtHz) from benches/ldo_noise.sp, run at this corner with the run's
    header and netlist (the deck the ldo_noise bench runs)."""
    title, rest = LDO_NOISE_DECK.read_text().split("\n", 1)
    deck = f"{title}\n.include {here['header']}\n.include {here['netlist']}\n{rest}"
    log = lib.run_ngspice(here["dir"], "ldo_noise", deck)
    found = LDO_NOISE.findall(log)
    if len(found) != 1:
        raise lib.BenchError("benches/ldo_noise.sp printed no single vreg_noise_1m_nv")
    return float(found[0]) * 1e-9


def pushing_at_offset(k_dc, k_vvar, hg0, hg1):
    """The VCO's pushing at the offset (Hz/V): the DC pushing K_DC with the part through the varactor gates
    moved from their DC response HG0 to their response HG1 at the offset (complex, per volt of VREG);
    K_VVAR is the VCO's sensitivity to both gates together."""
    return abs(k_dc + k_vvar * (hg1 - hg0))


def fm_term(here, code, vtune):
    """(fm_1m_dbc, shares) at the output for the VCO at CODE and VTUNE; see the module's text."""
    tag = f"k{code}_v{int(round(vtune * 1000)):04d}"
    f = {}
    steps = (("vvar_p", DELTA_V, 0), ("vvar_m", -DELTA_V, 0), ("vt_p", 0, DELTA_V), ("vt_m", 0, -DELTA_V))
    for node, dvvar, dvt in steps:
        f[node] = vco_ghz(here, f"fm_{tag}_{node}", code, vtune, dvvar, dvt) * 1e9
    k_vvar = (f["vvar_p"] - f["vvar_m"]) / (2 * DELTA_V)  # Hz/V at the VCO
    k_vt = (f["vt_p"] - f["vt_m"]) / (2 * DELTA_V)
    k_dc = lib.pushing(here, code, vtune) * 1e9 / MULTIPLY  # MHz/mV at the output to Hz/V at the VCO
    name = f"fm_{tag}_noise"
    log = lib.run_ngspice(here["dir"], name, noise_deck(here, name, code, vtune, k_vvar, k_vt))
    s_all, s_vvar, s_vt = (density_at(here["dir"] / f"{name}_{n}.txt") ** 2 for n in ("fm", "fmvvar", "fmvt"))
    s_gates = max(s_all - s_vvar - s_vt, 0.0)
    hg = HG.findall(log)
    if len(hg) != 1:
        raise lib.BenchError(f"{name}: no single line of the gates' response to the rail (hg)")
    k_1m = pushing_at_offset(k_dc, k_vvar, float(hg[0][0]), complex(float(hg[0][1]), float(hg[0][2])))
    vn = vreg_noise(here)
    s_vreg = (k_1m * vn) ** 2
    shares = {"gates": dbc(s_gates), "vvar": dbc(s_vvar), "vt": dbc(s_vt), "vreg": dbc(s_vreg),
              "k_vvar_mhz_per_v": k_vvar / 1e6, "k_vt_mhz_per_v": k_vt / 1e6,
              "k_vreg_dc_mhz_per_v": k_dc / 1e6, "k_vreg_1m_mhz_per_v": k_1m / 1e6,
              "vreg_noise_1m_nv": vn * 1e9}
    return dbc(s_all + s_vreg), shares


def macro_setting():
    """The code and VTUNE that benches/macro.sp runs (tt's mid-band)."""
    text = (lib.ROOT / "benches" / "macro.sp").read_text()
    found = re.search(r"(?m)^\.param b1v=(\d) b0v=(\d) vtv=([\d.]+)", text)
    if not found:
        raise lib.BenchError("benches/macro.sp has no .param b1v b0v vtv line")
    return 2 * int(found.group(1)) + int(found.group(2)), float(found.group(3))


def body():
    here = lib.corner()
    if len(sys.argv) == 3:
        code, vtune = int(sys.argv[1]), float(sys.argv[2])
    else:
        code, vtune = macro_setting()
    total, shares = fm_term(here, code, vtune)
    lib.figure("code", code)
    lib.figure("vtune_v", vtune)
    lib.figure("k_vvar_mhz_per_v", shares["k_vvar_mhz_per_v"])
    for name in ("k_vt_mhz_per_v", "k_vreg_dc_mhz_per_v", "k_vreg_1m_mhz_per_v", "vreg_noise_1m_nv"):
        lib.figure(name, shares[name])
    for part in ("gates", "vvar", "vt", "vreg"):
        lib.figure(f"fm_{part}_dbc", shares[part])
    lib.figure("fm_1m_dbc", total)


if __name__ == "__main__":
    lib.main(body)
