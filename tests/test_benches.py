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


def test_trim_secant_lands_on_an_s_curve(monkeypatch):
    """The trim search with its fast runs replaced by an S-shaped tuning curve (a tanh as wide as tt's code 2,
    with the band's middle on its shoulder): the steps end within SECANT_MHZ of 24.125 GHz at the output,
    where the three points alone put the interpolated VTUNE well off."""
    def curve(code, vtune):  # tt's code 2: 23.01, 23.18, 24.01, 24.31 and 24.34 GHz at 0, 0.3 ... 1.2 V
        return 7.89 - 0.27 * (code - 2) + 0.223 * math.tanh((vtune - 0.7) / 0.2)

    runs = []

    def fast(here, code, vtune, free_ilft=True, vreg=1.5):
        runs.append((code, vtune))
        f = curve(code, vtune)
        return f, (3 * f if free_ilft else None)

    monkeypatch.setattr(lib, "run_fast", fast)
    code, points = lib.trim({}, log=lambda line: None)
    three = [p for p in points if p[0] in (0.0, 0.6, 1.2)]
    off_three = abs(3 * curve(code, lib.vtune_for(three, lib.MID_GHZ)) - lib.MID_GHZ) * 1e3
    vt = lib.vtune_for(points, lib.MID_GHZ)
    assert abs(3 * curve(code, vt) - lib.MID_GHZ) * 1e3 < lib.SECANT_MHZ < off_three
    assert len(runs) <= 4 + lib.SECANT_STEPS
