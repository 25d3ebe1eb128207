"""The measures of the benches on inputs whose answers are known by construction.

Each measure that takes a worst (the SOA over the HBTs, push's two runs and two half-windows, the lock over
its window, VREG's deviation) is given unequal values in both orders, so that one that took the first or the
last in place of the worst would fail. Missing or garbled inputs must fail with a BenchError that names
what is wrong, never with a raw numpy, key or index error, and never pass.
"""
import itertools
import math
import re

import numpy as np
import pytest

import fm_noise
import lo24lib as lib
import push
from spice_run import ngspice

F_VCO = 8.04e9


# ----------------------------------------------------------------------------------------------- SOA
T_SOA = np.linspace(0, 10e-9, 1001)  # 10 ps a sample
ON = (T_SOA >= 2e-9) & (T_SOA <= 8e-9)  # Ic at 1 mA; outside it 50 uA, 5 % of the peak: off
VE = 0.25  # a common emitter level, so that Vce is not Vc


def device(raw, name, vce_on, vbc, vce_off=3.0, vbc_early=0.9):
    """Add the four vectors of one HBT to RAW; return its (device, c, b, e). Its Vce is 1 V but VCE_ON at
    5 ns (on) and VCE_OFF at 9 ns (off); its Vbc is -0.5 V but VBC at 3 ns and VBC_EARLY at 0.5 ns (before
    the SOA's start of 1 ns in these tests)."""
    c, b, e = f"xdut.{name}.c", f"xdut.{name}.b", f"xdut.{name}.e"
    vce = np.full_like(T_SOA, 1.0)
    vce[500], vce[900] = vce_on, vce_off
    vc = VE + vce
    vb = vc - 0.5
    vb[300], vb[50] = vc[300] + vbc, vc[50] + vbc_early
    raw.update({f"v({c})": vc, f"v({b})": vb, f"v({e})": np.full_like(T_SOA, VE),
                f"i(@q.{name}.qnpn13g2[ic])": np.where(ON, 1e-3, 50e-6)})
    return name, c, b, e


def soa_raw(cases):
    raw = {"time": T_SOA}
    return raw, [device(raw, f"xq{k}", vce_on, vbc) for k, (vce_on, vbc) in enumerate(cases)]


@pytest.mark.parametrize("cases, worst", [
    # the largest Vce while on and the largest Vbc in different devices, neither the first nor the last
    ([(1.2, 0.10), (2.0, 0.20), (1.5, 0.40), (1.0, 0.30)], (2.0, 0.40)),
    # every Vbc reverse: the worst is the least negative, not the largest in size
    ([(1.3, -0.30), (1.1, -0.10), (1.7, -0.50)], (1.7, -0.10)),
])
def test_soa_takes_the_worst_device_in_any_order(cases, worst):
    """Every order of the devices gives the same worst; Vce while off (9 ns, 5 % of the peak Ic) and a Vbc
    before the start (0.5 ns) are left out."""
    raw, devices = soa_raw(cases)
    for order in itertools.permutations(devices):
        assert lib.soa(raw, list(order), start=1e-9) == pytest.approx(worst, abs=1e-12)
    # from time 0 the early Vbc (0.9 V) of every device counts
    assert lib.soa(raw, devices)[1] == pytest.approx(0.9, abs=1e-12)


@pytest.mark.parametrize("vector", ["v(xdut.xq1.c)", "v(xdut.xq1.b)", "v(xdut.xq1.e)", "i(@q.xq1.qnpn13g2[ic])"])
def test_soa_missing_save_fails(vector):
    raw, devices = soa_raw([(1.2, 0.1), (2.0, 0.2), (1.5, 0.4)])
    del raw[vector]
    with pytest.raises(lib.BenchError, match=re.escape(vector) + ".* for xq1"):
        lib.soa(raw, devices)


def test_soa_garbled_runs_fail():
    raw, devices = soa_raw([(1.2, 0.1), (2.0, 0.2)])
    with pytest.raises(lib.BenchError, match="no sample from 20.000 ns"):
        lib.soa(raw, devices, start=20e-9)
    no_time = {k: v for k, v in raw.items() if k != "time"}
    with pytest.raises(lib.BenchError, match="no time vector"):
        lib.soa(no_time, devices)
    raw["i(@q.xq1.qnpn13g2[ic])"] = np.zeros_like(T_SOA)
    with pytest.raises(lib.BenchError, match="collector current of xq1 never rises above zero"):
        lib.soa(raw, devices)


# ----------------------------------------------------------------------------------------------- raw files
def raw_bytes(columns, names):
    """An ngspice binary raw file of real vectors, as ngspice writes it."""
    head = ["Title: test", "Date: Thu Jan  1 00:00:00  2026", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    head += [f"\t{j}\t{name}\t{'time' if j == 0 else 'voltage'}" for j, name in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.column_stack(columns).astype("<f8").tobytes()


def test_raw_round_trip_and_truncations(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    blob = raw_bytes([t, np.sin(t * 1e9), np.cos(t * 1e9)], ["time", "v(a)", "V(B)"])
    path = tmp_path / "t.raw"
    path.write_bytes(blob)
    raw = lib.read_raw(path)
    assert set(raw) == {"time", "v(a)", "v(b)"} and np.array_equal(raw["v(b)"], np.cos(t * 1e9))
    for cut in (1, 7, 8, 9, 8 * 17, 8 * 33 - 1):  # 33 numbers in all
        path.write_bytes(blob[:-cut])
        with pytest.raises(lib.BenchError, match=r"ends early: \d+ of 33 numbers"):
            lib.read_raw(path)
    path.write_bytes(blob[:blob.find(b"Binary:")])  # cut inside the header
    with pytest.raises(lib.BenchError, match="not a binary raw file"):
        lib.read_raw(path)
    path.write_bytes(blob.replace(b"No. Points: 11", b"No. Points: eleven"))
    with pytest.raises(lib.BenchError, match="No. Points"):
        lib.read_raw(path)
    path.write_bytes(blob.replace(b"No. Points: 11\n", b""))
    with pytest.raises(lib.BenchError, match="No. Points"):
        lib.read_raw(path)
    with pytest.raises(lib.BenchError, match="cannot read the raw file"):
        lib.read_raw(tmp_path / "missing.raw")


def test_truncated_ngspice_raw_fails(tmp_path):
    """ngspice's own raw file of a short run, cut by a byte and by a whole point, fails; whole, it reads."""
    deck = """truncated raw
v1 a 0 sin(0 1 1e9)
r1 a 0 1k
.control
tran 10p 1n 0 10p
write t.raw v(a)
wrdata out.txt v(a)
.endc
.end
"""
    text = ngspice(tmp_path, deck)
    blob = (tmp_path / "t.raw").read_bytes()
    assert np.allclose(lib.read_raw(tmp_path / "t.raw")["v(a)"], text[:, 1])
    for cut in (1, 16):
        (tmp_path / "cut.raw").write_bytes(blob[:-cut])
        with pytest.raises(lib.BenchError, match="ends early"):
            lib.read_raw(tmp_path / "cut.raw")


# ----------------------------------------------------------------------------------------------- crossings
def test_too_few_crossings_fail():
    t = np.linspace(0, 1e-9, 10001)
    with pytest.raises(lib.BenchError, match="only 0 rising crossings of the waveform"):
        lib.mean_period(t, np.zeros_like(t), 0, 1e-9)
    x = np.sin(2 * math.pi * 2.5e9 * t - 0.1)  # rising crossings near 0.0064, 0.4064 and 0.8064 ns
    with pytest.raises(lib.BenchError, match="only 2 rising crossings"):
        lib.mean_period(t, x, 0, 0.8e-9)
    period, cycles = lib.mean_period(t, x, 0, 1e-9)  # three crossings: two cycles, the least it takes
    assert cycles == 2 and period == pytest.approx(0.4e-9, rel=1e-6)
    # counted in whole multiples: three crossings make no whole group of three cycles
    with pytest.raises(lib.BenchError, match="only 3 rising crossings"):
        lib.mean_period(t, x, 0, 1e-9, multiple=3)


def test_lock_names_the_waveform_without_crossings():
    t = np.linspace(0, 30e-9, 300001)
    vco = np.sin(2 * math.pi * F_VCO * t)
    out = np.sin(2 * math.pi * 3 * F_VCO * t)
    with pytest.raises(lib.BenchError, match="of the VCO"):
        lib.lock(t, out, np.zeros_like(t))
    with pytest.raises(lib.BenchError, match="of the output"):
        lib.lock(t, np.zeros_like(t), vco)
    stopped = np.where(t < 5e-9, out, 0.0)  # the output dies before the last 20 ns
    with pytest.raises(lib.BenchError, match="only 0 rising crossings of the output"):
        lib.lock(t, stopped, vco)


# ----------------------------------------------------------------------------------------------- lock
def off_by(t, ppm_first, ppm_last, t_switch):
    """The output's phase: 3 times the VCO's, its frequency off by PPM_FIRST before T_SWITCH and by PPM_LAST
    after it (phase continuous)."""
    w = 2 * math.pi * 3 * F_VCO
    return np.sin(w * (t + 1e-6 * (ppm_first * np.minimum(t, t_switch) + ppm_last * np.maximum(t - t_switch, 0))))


@pytest.mark.parametrize("ppm_off", [-20.0, -12.0, -6.0, 6.0, 12.0, 20.0])
def test_lock_ppm_both_signs(ppm_off):
    """ppm = 3 T_out / T_vco - 1: an output fast by x ppm reads -x / (1 + x) ppm; locked within 10 ppm of
    either sign."""
    t = np.linspace(0, 40e-9, 400001)
    vco = np.sin(2 * math.pi * F_VCO * t)
    locked, ppm, _, _ = lib.lock(t, off_by(t, ppm_off, ppm_off, 0.0), vco)
    assert ppm == pytest.approx(-ppm_off / (1 + 1e-6 * ppm_off), abs=0.05)
    assert locked == (abs(ppm_off) <= lib.LOCK_PPM)


@pytest.mark.parametrize("first, last", [(100.0, 0.0), (0.0, 100.0), (-100.0, 0.0), (0.0, -100.0)])
def test_lock_judges_the_window_before_stop(first, last):
    """A run off by 100 ppm over one half and locked over the other, in both orders: the lock over the last
    20 ns is the last half's, and over the 20 ns before 25 ns the first half's."""
    t = np.linspace(0, 50e-9, 500001)
    vco = np.sin(2 * math.pi * F_VCO * t)
    out = off_by(t, first, last, 25e-9)
    for stop, off in ((None, last), (25e-9, first)):
        locked, ppm, _, _ = lib.lock(t, out, vco, stop=stop)
        assert ppm == pytest.approx(-off, abs=0.1) and locked == (off == 0)


# ----------------------------------------------------------------------------------------------- push
def push_run(f_first, f_second, vreg_in, vreg_before=0.8e-3, cycles=push.CYCLES):
    """A run whose last CYCLES + 1 rising output crossings are HALF = CYCLES / 2 at F_FIRST, ending on a
    crossing at T_S, then HALF at F_SECOND (GHz), with the VCO at a third of the output's phase, and VREG at
    1.5 V but VREG_BEFORE (V, off) before the window and VREG_IN at two points inside it (the window's
    frequencies and halves are known exactly, and its largest deviation is max |VREG_IN|)."""
    half = cycles // 2
    f1, f2 = f_first * 1e9, f_second * 1e9
    k = half + 60  # crossings before T_S: the window's first half, and 60 more before it (2.5 ns)
    t_s = k / f1
    t = np.arange(0, t_s + (half + 0.3) / f2, 0.5e-12)
    phase = 2 * math.pi * np.where(t < t_s, f1 * t, k + f2 * (t - t_s))
    vreg = np.full_like(t, 1.5)
    vreg[np.searchsorted(t, (k - half - 30) / f1)] += vreg_before
    for at, value in zip((t_s - 5e-9, t_s + 5e-9), vreg_in):
        vreg[np.searchsorted(t, at)] += value
    return t, np.sin(phase), np.sin(phase / 3), vreg


@pytest.mark.parametrize("f_first, f_second, vreg_in", [
    (24.1250, 24.1253, (0.2e-3, -0.3e-3)),
    (24.1253, 24.1250, (-0.2e-3, 0.3e-3)),
    (24.1250, 24.1249, (0.3e-3, -0.2e-3)),
])
def test_push_window_halves_and_vreg(f_first, f_second, vreg_in):
    """The halves' difference is |second - first| in either order, and VREG's deviation the largest of
    either sign inside the window (0.3 mV), not the 0.8 mV before it."""
    t, out, vco, vreg = push_run(f_first, f_second, vreg_in)
    w = push.window(t, out, vco, vreg, "test")
    half = push.CYCLES // 2
    # within 1 kHz: each crossing is interpolated linearly between samples 0.5 ps apart (about 5e-17 s off)
    assert w["first"] == pytest.approx(f_first, abs=1e-6) and w["second"] == pytest.approx(f_second, abs=1e-6)
    assert w["halves"] == pytest.approx(abs(f_second - f_first) * 1e3, abs=2e-3)
    assert w["f"] == pytest.approx(push.CYCLES / (half / f_first + half / f_second), abs=1e-6)
    assert w["dev"] == pytest.approx(0.3, abs=1e-9)
    assert w["early"] and abs(w["ppm_early"]) < 0.1


def test_push_window_too_short_fails():
    t, out, vco, vreg = push_run(24.125, 24.125, (), cycles=100)
    with pytest.raises(lib.BenchError, match=f"only \\d+ output crossings, {push.CYCLES + 1} needed"):
        push.window(t, out, vco, vreg, "push_30")


def run(halves, dev, locked, vce_on, vbc, iload):
    return {"halves": halves, "dev": dev, "locked": locked,
            "got": {"vce_on_max_v": vce_on, "vbc_max_v": vbc, "iload_step_ua": iload}}


def test_push_worst_of_the_two_runs_in_both_orders():
    a = run(0.30, 0.10, True, 1.9, 0.20, 12.0)
    b = run(0.05, 0.60, True, 1.7, 0.35, 48.0)
    for low, high in ((a, b), (b, a)):
        w = push.worst(low, high)
        assert (w["halves"], w["dev"], w["vce_on_max_v"], w["vbc_max_v"], w["iload_step_ua"]) == \
            (0.30, 0.60, 1.9, 0.35, 48.0)
        assert w["locked"]
        assert len(push.no_shift(w)) == 2  # VREG and halves; both locked


def test_push_no_shift_when_either_run_fails():
    good = run(0.05, 0.2, True, 1.8, 0.2, 10.0)
    for bad, reason in ((run(0.05, 0.2, False, 1.8, 0.2, 10.0), "not locked"),
                        (run(0.05, 0.7, True, 1.8, 0.2, 10.0), "VREG moved 0.700 mV"),
                        (run(0.15, 0.2, True, 1.8, 0.2, 10.0), "halves differ by 0.150 MHz")):
        for low, high in ((good, bad), (bad, good)):
            why = push.no_shift(push.worst(low, high))
            assert len(why) == 1 and reason in why[0]
    assert push.no_shift(push.worst(good, good)) == []


@pytest.mark.parametrize("early_ok, late_ok", [(True, True), (True, False), (False, True), (False, False)])
def test_push_run_locked_needs_both_windows(monkeypatch, early_ok, late_ok):
    """push.one with the macro run replaced: locked only when the window's first 20 ns (measured here, an
    output 100 ppm fast over them when not EARLY_OK) and its last 20 ns (the run's own figure) both are."""
    t, out, vco, vreg = push_run(24.125, 24.125, (0, 0))
    if not early_ok:  # the window runs from about 2.5 ns: its first 20 ns off, its last 14 ns locked
        out = np.sin(2 * math.pi * 24.125e9 * (t + 1e-4 * np.minimum(t, 30e-9)))
        vco = np.sin(2 * math.pi * 24.125e9 / 3 * t)
    raw = {"time": t, "v(outp)": out, "v(outn)": np.zeros_like(t), "v(xdut.cp)": vco,
           "v(xdut.cn)": np.zeros_like(t), "v(xdut.vreg)": vreg}
    got = {"locked": int(late_ok), "lock_ppm": 0.0 if late_ok else 50.0}
    monkeypatch.setattr(lib, "run_macro", lambda *args, **kw: (got, raw))
    found = push.one({}, 2, 0.6, 3.0)
    assert found["locked"] == (early_ok and late_ok)


# ----------------------------------------------------------------------------------------------- VREG in the macro's figures
@pytest.mark.parametrize("bump", [-0.4e-3, 0.4e-3])
def test_macro_vreg_deviation_either_sign(bump):
    """macro_figures' vreg_dev_mv: the largest |VREG - VREG(op)| over the last 20 ns, of either sign, and not
    a larger step (1 mV) before the window."""
    t = np.linspace(0, 40e-9, 400001)
    vco = np.sin(2 * math.pi * F_VCO * t)
    vreg = np.full_like(t, 1.5)
    vreg[np.searchsorted(t, 10e-9)] += 1e-3
    vreg[np.searchsorted(t, 25e-9)] += bump
    vreg[np.searchsorted(t, 30e-9)] -= bump / 2
    raw = {"time": t, "v(outp)": np.sin(2 * math.pi * 3 * F_VCO * t), "v(outn)": np.zeros_like(t),
           "v(xdut.cp)": vco, "v(xdut.cn)": np.zeros_like(t), "v(xdut.vreg)": vreg, "i(vdd)": np.full_like(t, -0.02)}
    got = lib.macro_figures(raw, [], 3.3)
    assert got["vreg_dev_mv"] == pytest.approx(0.4, abs=1e-9)
    assert got["locked"] == 1 and got["pin_mw"] == pytest.approx(66.0, rel=1e-9)


# ----------------------------------------------------------------------------------------------- FM noise
def test_dbc_white_fm_by_hand():
    """White frequency noise S_f = 200 Hz^2/Hz at the VCO, 1 MHz offset. By hand: the phase's density is
    S_f / fm^2 = 200 / 1e12 = 2e-10 rad^2/Hz, and L is half of it (one sideband), 1e-10, -100.000 dBc/Hz at
    the VCO. The tripler multiplies the phase (and the frequency deviation) by 3, the density by 9: +9.542 dB,
    so L = -90.458 dBc/Hz at the output. A lost factor of 2 is 3.01 dB off, a 3 in place of 9 4.77 dB."""
    assert fm_noise.OFFSET_HZ == 1e6 and fm_noise.MULTIPLY == 3
    assert fm_noise.dbc(200.0) == pytest.approx(-90.458, abs=1e-3)
    assert fm_noise.dbc(2e4) == pytest.approx(-70.458, abs=1e-3)  # 100 times the density: +20 dB
    assert fm_noise.dbc(0.0) == -math.inf


def test_dbc_multiply_term(monkeypatch):
    """The output's L is 20 log10(3) = 9.542 dB above the VCO's for any density."""
    at_output = [fm_noise.dbc(s) for s in (1.0, 200.0, 3e5)]
    monkeypatch.setattr(fm_noise, "MULTIPLY", 1)
    at_vco = [fm_noise.dbc(s) for s in (1.0, 200.0, 3e5)]
    assert at_vco[1] == pytest.approx(-100.0, abs=1e-9)
    for out, vco in zip(at_output, at_vco):
        assert out - vco == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_dbc_against_a_tone_of_fm():
    """An independent check: a carrier frequency-modulated by a tone of peak deviation df at fm = 1 MHz has
    the phase beta sin(2 pi fm t), beta = df / fm; tripled, its first sideband to carrier is
    (J1(3 beta) / J0(3 beta))^2, read here from a DFT of one modulation period. The tone's S_f is df^2 / 2
    (its power) within one hertz, so dbc(df^2 / 2) is that sideband's level in dBc."""
    df = 1e3
    beta = df / fm_noise.OFFSET_HZ
    n = 256
    spectrum = np.fft.fft(np.exp(1j * 3 * beta * np.sin(2 * math.pi * np.arange(n) / n)))
    sideband_dbc = 10 * math.log10(abs(spectrum[1]) ** 2 / abs(spectrum[0]) ** 2)
    assert fm_noise.dbc(df ** 2 / 2) == pytest.approx(sideband_dbc, abs=1e-3)


def test_pushing_at_offset_by_hand():
    """The rail's FM term (R5.2): DC pushing -525.6 MHz/V at the VCO, of which the gates carry k_vvar x Hg(0)
    = -938.8 x 0.5996 = -562.9 (a divider of VREG); at 1 MHz the gates see Hg = 0.0460 + 0.0069j, so the
    pushing there is |-525.6 + -938.8 x (0.0460 + 0.0069j - 0.5996)| = |-5.9 - 6.5j| = 8.7 MHz/V (read by
    hand). With the gates' response flat (a driven VVAR), the DC pushing is the offset's."""
    got = fm_noise.pushing_at_offset(-525.6e6, -938.8e6, 0.5996, complex(0.0460, 0.0069))
    assert got == pytest.approx(math.hypot(-525.6e6 + 938.8e6 * (0.5996 - 0.0460), 938.8e6 * 0.0069), rel=1e-9)
    assert got / 1e6 == pytest.approx(8.77, abs=0.05)
    assert fm_noise.pushing_at_offset(-30e6, -938.8e6, 0.001, complex(0.001, 0.0)) == pytest.approx(30e6)


def test_pushing_measure_by_hand(monkeypatch):
    """lo24lib.pushing: the VCO at 8.040000 and 8.040020 GHz on rails 1.48 and 1.52 V is 20 kHz per 40 mV at
    the VCO, 60 kHz at the output: 0.0015 MHz/mV. The second run is the one at 1.52 V (a swapped pair flips
    the sign)."""
    runs = {1.48: 8.040000, 1.52: 8.040020}
    monkeypatch.setattr(lib, "run_fast", lambda here, code, vtune, vreg=1.5: runs[round(vreg, 4)])
    assert lib.pushing({}, 1, 0.6) == pytest.approx(0.0015, rel=1e-6)


def test_soa_passes_over_a_shorted_dummy():
    """A drawn dummy HBT with collector, base and emitter on one net (the extracted cores' dummies beside the
    pairs) carries no collector current and no junction voltage: it is passed over, not a failure, and the
    other devices' worst stands."""
    t = np.linspace(0, 1e-9, 11)
    raw = {"time": t, "v(e)": 0.4 + 0 * t, "v(c)": 1.5 + 0.2 * np.sin(1e10 * t), "v(b)": 1.2 + 0 * t,
           "i(@q.xdut.xd.qnpn13g2[ic])": 0 * t, "i(@q.xdut.xq.qnpn13g2[ic])": 1e-3 + 0 * t}
    vce_on, vbc = lib.soa(raw, [("xdut.xd", "e", "e", "e"), ("xdut.xq", "c", "b", "e")])
    assert vce_on == pytest.approx(float((raw["v(c)"] - 0.4).max()))
    assert vbc == pytest.approx(float((1.2 - raw["v(c)"]).max()))


# ----------------------------------------------------------------------------------------------- lock time
T_LOCK_GRID = np.arange(0, 20e-9, 1e-12)  # 1 ps a sample, as the macro runs


def lock_waves(t_lock, f_off=1.02, t_osc=2e-9, t_unlock=None):
    """A VCO at 8.04 GHz from T_OSC (seeded noise before it), and an output at F_OFF times 3 f_VCO before
    T_LOCK and at exactly 3 f_VCO after it (again F_OFF times from T_UNLOCK, when given)."""
    rng = np.random.default_rng(1)
    t = T_LOCK_GRID
    noise = 1e-3 * rng.standard_normal(len(t))
    vco = np.where(t >= t_osc, np.sin(2 * math.pi * F_VCO * t), noise)
    ratio = np.where(t < t_lock, f_off, 1.0)
    if t_unlock is not None:
        ratio = np.where(t >= t_unlock, f_off, ratio)
    phase = 2 * math.pi * 3 * F_VCO * np.concatenate(([0.0], np.cumsum(ratio[1:] * np.diff(t))))
    out = np.where(t >= t_osc, np.sin(phase), noise[::-1])
    return t, out, vco


@pytest.mark.parametrize("t_lock, f_off", [(6e-9, 1.02), (9e-9, 0.98), (6e-9, 1.003)])
def test_lock_time_finds_the_lock_either_side(t_lock, f_off):
    """The lock time is the end of the first 9-period window wholly after the lock: within one window of it,
    for an output above or below 3 f_VCO before, and for one only 0.3 % off (over the 0.1 % tolerance)."""
    t, out, vco = lock_waves(t_lock, f_off)
    found = lib.lock_time(t, out, vco, 0.1e-9, t[-1])
    window = 9 / (3 * F_VCO)
    assert t_lock <= found <= t_lock + 1.1 * window


def test_lock_time_inside_the_tolerance_from_the_start():
    """An output 0.05 % off 3 f_VCO (inside the 0.1 %) is locked as soon as both oscillate."""
    t, out, vco = lock_waves(1e-9, 1.0005)
    assert lib.lock_time(t, out, vco, 0.1e-9, t[-1]) < 2e-9 + 2 * 9 / (3 * F_VCO)


def test_lock_time_not_locked_at_the_end_fails():
    t, out, vco = lock_waves(6e-9, 1.02, t_unlock=15e-9)
    with pytest.raises(lib.BenchError, match="not locked"):
        lib.lock_time(t, out, vco, 0.1e-9, t[-1])
    # up to 14 ns it is locked, and found as such
    assert 6e-9 <= lib.lock_time(t, out, vco, 0.1e-9, 14e-9) <= 6.5e-9


def test_lock_time_too_few_crossings_fails():
    t, out, vco = lock_waves(6e-9)
    with pytest.raises(lib.BenchError, match="too few"):
        lib.lock_time(t, np.zeros_like(t), vco, 0.1e-9, t[-1], what="a flat output")
