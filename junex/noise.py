# ---------------------------------------------------------------------------
# junex/noise.py  noise factor over the cycle and the Leeson estimate
# ---------------------------------------------------------------------------
"""Phase noise from .noise at frozen points of the oscillation: an estimate.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise that the tank sees is read from .noise runs at
frozen operating points along the cycle: every net of the core and the
followers held at its value at phase phi_k of the describing-function run
(through a feed that is a short at DC and open at the analysis frequency),
the tank plane held by the drive, and the short-circuit differential noise
current there, S_k(f) in A^2/Hz. With the tank voltage A sin(phi), the
impulse sensitivity of an LC oscillator is cos(phi) (largest at the zero
crossings), and the noise that moves the phase is the weighted mean

    S_eff = sum_k S_k cos^2(phi_k) / sum_k cos^2(phi_k)

so that a stationary source counts once. The noise factor is the ratio of
that to the tank's own loss noise, F = S_eff(f0) / (4 k T G), and Leeson's
estimate, with G the total loss, Ps = G A^2 / 2 and the loaded Q,

    L(df) = 10 log10[(2 F k T / Ps) (f0 / (2 Q df))^2 (1 + fc / df)]

where fc is the corner of S_eff's 1/f rise at low frequency.
"""

import math

import numpy as np

from junex.errors import MeasureError

K = 1.380649e-23
F_RANGE = (1.0, 200.0)       # a noise factor outside this is not physical here


def isf_weights(phases):
    """cos^2 weights of the frozen points, for a tank voltage A sin(phi)."""
    w = np.cos(np.asarray(phases, float)) ** 2
    if w.sum() <= 0:
        raise MeasureError("no frozen point where the phase is sensitive")
    return w / w.sum()


def effective(spectra, phases):
    """ISF-weighted mean of the frozen points' spectra (rows: points)."""
    spectra = np.asarray(spectra, float)
    if spectra.ndim != 2 or spectra.shape[0] != len(phases):
        raise MeasureError("one spectrum for each frozen point expected")
    if not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise MeasureError("a noise spectrum is negative or not finite")
    return isf_weights(phases) @ spectra


def noise_factor(s_eff_f0, loss, temp_k):
    """F = S_eff(f0) / (4 k T G); fails outside F_RANGE."""
    if loss <= 0:
        raise MeasureError("no loss conductance")
    f = s_eff_f0 / (4 * K * temp_k * loss)
    if not F_RANGE[0] <= f <= F_RANGE[1]:
        raise MeasureError(f"noise factor {f:.3g} lies outside "
                           f"{F_RANGE[0]:g} to {F_RANGE[1]:g}")
    return f


def flicker_corner(f, s, top=10e6):
    """Corner fc of S = S_w (1 + fc / f), fitted in least squares over the
    frequencies up to top; 0 when the low end shows no 1/f rise."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    low = f <= top
    if low.sum() < 4:
        raise MeasureError(f"fewer than four noise points below "
                           f"{top / 1e6:g} MHz")
    # S = a + b / f, linear in (a, b)
    matrix = np.column_stack([np.ones(low.sum()), 1 / f[low]])
    (a, b), *_ = np.linalg.lstsq(matrix, s[low], rcond=None)
    if a <= 0:
        raise MeasureError("the low-frequency noise has no white floor")
    return max(b / a, 0.0)


def leeson(df, f0, q, noise_f, ps, temp_k, fc=0.0):
    """L(df) in dBc/Hz."""
    if min(f0, q, noise_f, ps, temp_k) <= 0:
        raise MeasureError("Leeson needs positive f0, Q, F, Ps and T")
    ratio = (2 * noise_f * K * temp_k / ps) * (f0 / (2 * q * df)) ** 2 \
        * (1 + fc / df)
    return 10 * math.log10(ratio)


def fom(l_dbc, f0, df, power_w):
    """Figure of merit: -L + 20 log10(f0/df) - 10 log10(P / 1 mW)."""
    return -l_dbc + 20 * math.log10(f0 / df) - 10 * math.log10(power_w / 1e-3)
