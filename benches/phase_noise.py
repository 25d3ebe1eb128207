"""Phase-noise estimate of lo24: Leeson's 1/f^2 form at the VCO, plus 20 log 3 for the tripler.

    L(df) = 10 log10[ (2 F k T / Psig) (f0 / (2 Q df))^2 ] + 20 log10(3)

with the definitions of the architecture's phase-noise section:
- Q: the open-loop phase-slope Q, (w0/2)|dphi/dw| at the zero-phase frequency w0 of the open-loop gain
  A(f), from .ac with the loop broken at the pair's bases and the bases' load replicated.
- Rp: the tank's loaded parallel resistance at f0, |Z(f0)| seen differentially at the tank, same netlist.
- F: total noise density at the tank at f0, from .noise on the same open-loop netlist with the tail scaled
  until |A(f0)| = 1, over 4kT/Rp of the same Rp: F = Sv(f0) / (4 k T Rp) (Sv in V^2/Hz across the tank).
  The thesis's equation 2.43 factor, 1 + 1/(2n) + I rb/(3 n VT) (D. Cabrera, "Low phase noise mm-wave
  frequency generation for backhauling applications on BiCMOS technology", section 2.4.3), is printed
  beside it as a cross-check, and the F at the full-tail balanced point as an upper bound.
- Psig = Vd^2 / (2 Rp), Vd the fundamental of the differential tank voltage over the last 20 ns of a locked
  run.
The estimate is given only while locked and with the HBTs' forward Vbc at most 0.4 V; otherwise None.
"""

import math

import numpy as np

K_B = 1.380649e-23  # J/K
Q_E = 1.602176634e-19  # C
VBC_LIMIT_V = 0.4  # above this forward Vbc the pair saturates each cycle, and the small-signal Q is not the oscillator's


def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return K_B * kelvin(temp_c) / Q_E


def zero_phase(freq, phase_deg):
    """The frequency where the open-loop phase falls through zero, and dphi/df there (rad/Hz).

    The phase is taken modulo 360 degrees into (-180, 180]; the crossing is where it falls from above zero
    to zero or below between neighbouring points (not a wrap), interpolated linearly, and the slope is the
    secant over those points. Raises ValueError unless there is exactly one such crossing."""
    freq = np.asarray(freq, float)
    wrapped = np.angle(np.exp(1j * np.radians(np.asarray(phase_deg, float))))
    step = wrapped[1:] - wrapped[:-1]
    falls = np.nonzero((wrapped[:-1] > 0) & (wrapped[1:] <= 0) & (np.abs(step) < math.pi))[0]
    if len(falls) != 1:
        raise ValueError(f"the open-loop phase falls through zero {len(falls)} times in the sweep, not once")
    i = falls[0]
    f0 = freq[i] + (freq[i + 1] - freq[i]) * wrapped[i] / (wrapped[i] - wrapped[i + 1])
    slope = step[i] / (freq[i + 1] - freq[i])
    return f0, slope


def loaded_q(freq, phase_deg):
    """(f0, Q) with Q = (w0/2)|dphi/dw| = (f0/2)|dphi/df| at the zero-phase frequency."""
    f0, slope = zero_phase(freq, phase_deg)
    return f0, 0.5 * f0 * abs(slope)


def value_at(freq, values, f0):
    """Linear interpolation of a swept quantity at f0."""
    freq = np.asarray(freq, float)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(f0, freq, np.asarray(values, float)))


def noise_factor(sv_tank, rp, temp_c):
    """F: the tank's total noise voltage density Sv (V^2/Hz) over that of Rp alone, 4 k T Rp."""
    return sv_tank / (4 * K_B * kelvin(temp_c) * rp)


def f_eq243(n, i_tail, rb, temp_c):
    """The thesis's equation 2.43 noise factor of the bipolar cross-coupled pair:
    1 + 1/(2n) + I_tail rb / (3 n VT), n the divider from the tank to the bases, rb one side's base
    resistance."""
    return 1 + 1 / (2 * n) + i_tail * rb / (3 * n * thermal_voltage(temp_c))


def psig(vd, rp):
    """Signal power in the tank: Vd^2 / (2 Rp), Vd the fundamental's peak differential amplitude."""
    return vd * vd / (2 * rp)


def leeson_dbc(f, psig_w, f0, q, df=1e6, temp_c=27.0, multiply=3):
    """Leeson's 1/f^2 phase noise at offset df, raised by 20 log10(multiply) for the tripler."""
    inner = 2 * f * K_B * kelvin(temp_c) / psig_w * (f0 / (2 * q * df)) ** 2
    return 10 * math.log10(inner) + 20 * math.log10(multiply)


def estimate(f, psig_w, f0, q, temp_c, locked, vbc_max_v, df=1e6):
    """The estimate in dBc/Hz, or None where it does not stand: unlocked, or forward Vbc above 0.4 V."""
    if not locked or vbc_max_v is None or vbc_max_v > VBC_LIMIT_V:
        return None
    return leeson_dbc(f, psig_w, f0, q, df, temp_c)


def db(power_ratio):
    return 10 * math.log10(power_ratio)
