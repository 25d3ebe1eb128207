"""The phase-noise estimator against ngspice on circuits whose Q, Rp and F are known by hand.

Tolerances: Q and Rp within 1 % (the .ac sweep has 4,001 points over +-6 % of f0, so interpolation adds
well under 0.1 %); f0 within 0.05 %; F within 2 % (ngspice's .noise at 27 C against 4kT at 300.15 K)."""
import math

import pytest

import phase_noise as pn
from spice_run import ngspice

F0 = 8e9
L = 1e-9
C = 1 / ((2 * math.pi * F0) ** 2 * L)


def tank_deck(r, extra=""):
    """A transconductor (1 mS, noiseless VCCS) drives a parallel RLC: A(f) = gm Z(f), zero phase at f0."""
    return f"""known tank
vin in 0 dc 0 ac 1
g1 0 t in 0 1m
r1 t 0 {r}
l1 t 0 {L}
c1 t 0 {C}
{extra}
.control
ac lin 4001 {0.94 * F0} {1.06 * F0}
let mag = abs(v(t))
let ph = 180/pi*cph(v(t))
wrdata out.txt mag ph
noise v(t) vin lin 4001 {0.94 * F0} {1.06 * F0}
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("r", [200.0, 500.0, 1500.0])
def test_q_and_rp_of_a_known_tank(tmp_path, r):
    data = ngspice(tmp_path, tank_deck(r))
    freq, mag, phase = data[:, 0], data[:, 1], data[:, 3]
    f0, q = pn.loaded_q(freq, phase)
    rp = pn.value_at(freq, mag, f0) / 1e-3
    assert f0 == pytest.approx(F0, rel=5e-4)
    assert q == pytest.approx(r * math.sqrt(C / L), rel=0.01)
    assert rp == pytest.approx(r, rel=0.01)


@pytest.mark.parametrize("f_known", [1.0, 2.5, 4.0])
def test_noise_factor_of_a_known_source(tmp_path, f_known):
    """Tank resistor R1 plus a noise current of known density from resistor R2 through a noiseless VCCS:
    Si = gx^2 4kT R2 = (F - 1) 4kT / R1, so F = 1 + gx^2 R2 R1 while Rp stays R1."""
    r1, r2 = 400.0, 1000.0
    gx = math.sqrt((f_known - 1) / (r2 * r1))
    extra = f"r2 nz 0 {r2}\ng2 0 t nz 0 {gx}" if f_known > 1 else ""
    data = ngspice(tmp_path, tank_deck(r1, extra))
    freq, mag, phase = data[:, 0], data[:, 1], data[:, 3]
    f0, _ = pn.loaded_q(freq, phase)
    rp = pn.value_at(freq, mag, f0) / 1e-3
    noise = ngspice(tmp_path, tank_deck(r1, extra), data="noise.txt")
    sv = pn.value_at(noise[:, 0], noise[:, 1] ** 2, f0)
    assert pn.noise_factor(sv, rp, 27.0) == pytest.approx(f_known, rel=0.02)


def test_leeson_by_hand():
    """F = 2, Psig = 1 mW, f0 = 8.04 GHz, Q = 10, 1 MHz, 300.15 K, times 3:
    10 log10(2*2*1.380649e-23*300.15/1e-3) + 20 log10(8.04e9/2e7) + 20 log10(3) = -167.81 + 52.09 + 9.54 dB."""
    expected = 10 * math.log10(4 * 1.380649e-23 * 300.15 / 1e-3) + 20 * math.log10(8.04e9 / 2e7) + 20 * math.log10(3)
    assert pn.leeson_dbc(2.0, 1e-3, 8.04e9, 10.0) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-106.18, abs=0.01)


def test_no_value_when_unlocked_or_saturating():
    args = dict(f=2.0, psig_w=1e-3, f0=8e9, q=10.0, temp_c=27.0)
    assert pn.estimate(**args, locked=False, vbc_max_v=0.2) is None
    assert pn.estimate(**args, locked=True, vbc_max_v=0.45) is None
    assert pn.estimate(**args, locked=True, vbc_max_v=None) is None
    assert pn.estimate(**args, locked=True, vbc_max_v=0.3) == pytest.approx(pn.leeson_dbc(2.0, 1e-3, 8e9, 10.0))


def test_eq243_by_hand():
    """n = 0.8, I = 4 mA, rb = 15 ohm at 27 C: 1 + 0.625 + 0.06/(2.4 * 0.025865) = 2.592."""
    assert pn.f_eq243(0.8, 4e-3, 15.0, 27.0) == pytest.approx(1 + 0.625 + 0.06 / (2.4 * pn.thermal_voltage(27.0)))
    assert pn.f_eq243(0.8, 4e-3, 15.0, 27.0) == pytest.approx(2.592, abs=0.002)


def test_zero_phase_needs_one_crossing():
    with pytest.raises(ValueError):
        pn.zero_phase([1, 2, 3], [10, 20, 30])
