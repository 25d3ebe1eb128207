"""The bench helpers of benches/lo24lib.py: raw files, crossings, the lock test, Fourier amplitudes, the HBT
list behind the SOA figures, and the generated save list of the macro deck."""
import math

import numpy as np
import pytest

import lo24lib as lib
from spice_run import ngspice


def test_raw_reader_matches_wrdata(tmp_path):
    """A sine written by ngspice both as a binary raw file and as text reads back the same."""
    deck = """raw reader
v1 a 0 sin(0 1 1e9)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 3n 0 1p
write t.raw v(a) v(b) i(v1)
wrdata out.txt v(b)
.endc
.end
"""
    text = ngspice(tmp_path, deck)
    raw = lib.read_raw(tmp_path / "t.raw")
    assert set(raw) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert np.allclose(raw["time"], text[:, 0]) and np.allclose(raw["v(b)"], text[:, 1])


def test_period_and_lock():
    t = np.linspace(0, 40e-9, 400001)
    vco = np.sin(2 * math.pi * 8.04e9 * t)
    locked_out = np.sin(2 * math.pi * 3 * 8.04e9 * t + 0.3)
    period, cycles = lib.mean_period(t, vco, 20e-9, 40e-9)
    assert period == pytest.approx(1 / 8.04e9, rel=1e-6) and cycles > 150
    ok, ppm, _, _ = lib.lock(t, locked_out, vco)
    assert ok and abs(ppm) < 1
    # 100 ppm off: not locked
    off = np.sin(2 * math.pi * 3 * 8.04e9 * 1.0001 * t)
    ok, ppm, _, _ = lib.lock(t, off, vco)
    assert not ok and ppm == pytest.approx(-100, abs=2)


def test_harmonic_amplitude_on_uneven_steps():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 10e-9], rng.uniform(0, 10e-9, 50000)]))
    x = 0.4 * np.cos(2 * math.pi * 8e9 * t) + 0.05 * np.cos(2 * math.pi * 16e9 * t + 1)
    assert abs(lib.harmonic(t, x, 8e9, 0, 10e-9)) == pytest.approx(0.4, rel=1e-3)
    assert abs(lib.harmonic(t, x, 16e9, 0, 10e-9)) == pytest.approx(0.05, rel=2e-3)


def test_hbt_list_follows_the_hierarchy():
    text = """.subckt pair a b e
xq1 a b e 0 npn13G2 Nx=4
.ends
.subckt top p n
x1 p n tail pair
xq9 p n 0 0 npn13G2 Nx=2
.ends
"""
    found = lib.hbts(text, "top", "xdut")
    assert ("xdut.x1.xq1", "xdut.p", "xdut.n", "xdut.tail") in found
    assert ("xdut.xq9", "xdut.p", "xdut.n", "0") in found


def test_macro_saves_are_up_to_date():
    """benches/macro_saves.inc is generated from spice/*.sp; regenerate it after changing a block."""
    assert lib.SAVES.read_text() == lib.saves_text()


def test_vtune_interpolation():
    """The monotone cubic: through its points, rising between them, linear on a straight line, and held to
    0..1.2 V beyond them."""
    points = [(0.0, 7.9, 0), (0.6, 8.1, 0), (1.2, 8.15, 0)]
    for vtune, f_vco, _ in points:
        assert lib.vtune_for(points, 3 * f_vco) == pytest.approx(vtune, abs=1e-6)
    found = [lib.vtune_for(points, 3 * f) for f in np.linspace(7.91, 8.14, 24)]
    assert all(0.0 < a < b < 1.2 for a, b in zip(found, found[1:]))
    line = [(0.0, 7.9, 0), (0.6, 8.0, 0), (1.2, 8.1, 0)]
    assert lib.vtune_for(line, 3 * 7.95) == pytest.approx(0.3, abs=1e-6)
    assert lib.vtune_for(points, 3 * 9.0) == 1.2
    assert lib.vtune_for(points, 3 * 7.0) == 0.0


def s_curve(code, vtune, centre=0.7, shift=0.0):
    """An S-shaped tuning curve as wide as tt's code 2 (23.01, 23.18, 24.01, 24.31 and 24.34 GHz at 0, 0.3 ...
    1.2 V at the output with its centre at 0.7 V), codes 0.27 GHz apart at the VCO (k up, frequency down)."""
    return 7.89 + shift - 0.27 * (code - 2) + 0.223 * math.tanh((vtune - centre) / 0.2)


def fake_trim_runs(monkeypatch, ilft_detuning, centre=0.7, shift=0.0):
    """The trim's simulations replaced: fast runs read s_curve; the small-signal VCO sits above it by the
    trim's own DELTA_GUESS (so the first prediction is right), the ILFT at 3 f_VCO (1 + ilft_detuning[code])."""
    runs = []

    def fast(here, code, vtune, vreg=1.5):
        runs.append((code, vtune))
        return s_curve(code, vtune, centre, shift)

    def ac(here, codes, vtunes, name="res"):
        return {(c, round(v, 6)): (s_curve(c, v, centre, shift) / (1 - lib.DELTA_GUESS[v]),
                                   3 * s_curve(c, 0.6, centre, shift) * (1 + ilft_detuning[c]))
                for c, v in zip(codes, vtunes)}

    monkeypatch.setattr(lib, "run_fast", fast)
    monkeypatch.setattr(lib, "ac_resonances", ac)
    return runs


def true_score(code, centre):
    lo, hi = lib.BAND_GHZ[0] / 3, lib.BAND_GHZ[1] / 3
    return min((lo - s_curve(code, 0.0, centre)) / lo, (s_curve(code, 1.2, centre) - hi) / hi)


def test_trim_secant_lands_on_an_s_curve(monkeypatch):
    """The trim search on the S-curve, with every code but 2 far off in ILFT detuning (so code 2, with the
    band's middle on its shoulder, is chosen): the steps end within SECANT_MHZ of 24.125 GHz at the output,
    where the three points alone put the interpolated VTUNE well off."""
    runs = fake_trim_runs(monkeypatch, {0: 0.03, 1: 0.03, 2: 0.0, 3: 0.03})
    code, points = lib.trim({}, log=lambda line: None)
    assert code == 2
    three = [p for p in points if p[0] in (0.0, 0.6, 1.2)]
    off_three = abs(3 * s_curve(code, lib.vtune_for(three, lib.MID_GHZ)) - lib.MID_GHZ) * 1e3
    vt = lib.vtune_for(points, lib.MID_GHZ)
    assert abs(3 * s_curve(code, vt) - lib.MID_GHZ) * 1e3 < lib.SECANT_MHZ < off_three
    assert len(runs) <= 3 + lib.SECANT_STEPS


def test_trim_chooses_the_best_code_not_the_nearest(monkeypatch):
    """With the ILFT tracking every code alike, the code of the widest coverage is chosen: with the curve's
    centre at 0.45 V, code 2 lies nearest mid-band at 0.6 V (24.10 GHz) but clears 24.25 GHz by only 0.37 %,
    code 1 clears both edges by 0.73 % or more. One .ac run, then the chosen code's three fast runs and steps,
    without running the others."""
    runs = fake_trim_runs(monkeypatch, {c: 0.0 for c in range(4)}, centre=0.45)
    code, points = lib.trim({}, log=lambda line: None)
    assert code == max(range(4), key=lambda c: true_score(c, 0.45)) == 1
    nearest = min(range(4), key=lambda c: abs(3 * s_curve(c, 0.6, 0.45) - lib.MID_GHZ))
    assert nearest == 2
    assert {c for c, _ in runs} == {1}
    vt = lib.vtune_for(points, lib.MID_GHZ)
    assert abs(3 * s_curve(code, vt, 0.45) - lib.MID_GHZ) * 1e3 < lib.SECANT_MHZ


def test_trim_prefers_a_code_that_reaches_both_band_edges(monkeypatch):
    """As at ff_cold on the extracted cores: code 2 misses 24.00 GHz by 0.1 % with its ILFT well tracked
    (score -0.1 %), code 3 reaches both edges with 1.2 % to spare but its ILFT 2.5 % off (score -1.0 %). The
    band needs both edges: code 3 is chosen, where the score alone would choose code 2."""
    shift = 0.341
    runs = fake_trim_runs(monkeypatch, {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.025}, shift=shift)
    code, _ = lib.trim({}, log=lambda line: None, interpolate=False)
    lo = lib.BAND_GHZ[0] / 3
    assert s_curve(2, 0.0, shift=shift) > lo > s_curve(3, 0.0, shift=shift)
    assert code == 3
    assert {c for c, _ in runs} <= {2, 3}
