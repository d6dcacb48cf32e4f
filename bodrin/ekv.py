# EKV model of the input transistor

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

k = 1.380649e-23
q = 1.602176634e-19
T0 = 300.15

# Current densities (A/m of width) that the fit covers and the search may use
J_WINDOW = (0.03, 3.0)

# Largest gm/ID error accepted from the fit in that window
GM_FIT_LIMIT = 0.05


class FitError(RuntimeError):
    pass


def thermal_voltage(T):
    return k * T / q


def G(If):
    """gm·n·UT/ID against the inversion coefficient If = ID/IS.

    The interpolation is the one of "Analytical noise optimization of the front end amplifiers for
    silicon detectors using part of the EKV model" (transconductance section), read with the +1 under
    the outer root. Read with the +1 outside, it misses the kit's gm/ID by several percent and needs
    n below 1, so that reading is only fitted for comparison.
    """
    return 1.0 / np.sqrt(If + 0.5 * np.sqrt(If) + 1.0)


def G_outside(If):
    return 1.0 / (np.sqrt(If + 0.5 * np.sqrt(If)) + 1.0)


def Fn(If):
    """Moderate-inversion factor of gamma = Fn(If)·Gamma, from the noise sources section of the same paper."""
    return (0.5 + 2.0 / 3.0 * If) / (1.0 + If)


def fit_G(J, gm_over_ID, UT, form=G):
    """Least-squares n and IS/W of gm/ID = form(J/(IS/W))/(n·UT); returns n, IS/W and relative errors."""
    def residual(p):
        n, log_IS = p
        return form(J / math.exp(log_IS)) / (n * UT) / gm_over_ID - 1.0

    start = [1.3, math.log(float(np.median(J)))]
    result = least_squares(residual, start, bounds=([0.3, -30.0], [3.0, 10.0]))
    n, log_IS = result.x
    return n, math.exp(log_IS), result.fun


def white_and_flicker(frequency, S):
    """Split one spectrum into S_white + S_flicker/f^alpha + S_high·f²; returns the first three terms."""
    def residual(p):
        log_Sw, log_Sf, alpha, log_Sh = p
        model = np.exp(log_Sw) + np.exp(log_Sf) * frequency ** -alpha + np.exp(log_Sh) * frequency ** 2
        return np.log(model) - np.log(S)

    floor = float(np.min(S))
    start = [math.log(floor), math.log(S[0] * frequency[0]), 1.0, math.log(floor) - 2 * math.log(frequency[-1])]
    result = least_squares(residual, start)
    if not result.success or np.sqrt(np.mean(result.fun ** 2)) > 0.05:
        raise FitError("noise spectrum does not follow a white plus 1/f form")
    log_Sw, log_Sf, alpha, _ = result.x
    return math.exp(log_Sw), math.exp(log_Sf), alpha


@dataclass
class LengthFit:
    L: float
    n: float
    IS_per_W: float
    Kp: float
    Gamma: float
    alpha: float
    Kv0: float
    Kv1: float
    J: np.ndarray = field(repr=False)
    Cgs_per_W: np.ndarray = field(repr=False)
    Cgd_per_W: np.ndarray = field(repr=False)
    gm_error: float = 0.0
    gm_error_outside: float = 0.0
    n_outside: float = 0.0
    Gamma_error: float = 0.0
    Kv_error: float = 0.0

    def summary(self):
        return {
            "L_um": self.L * 1e6, "n": self.n, "Kp_A_per_V2": self.Kp, "IS_per_W_A_per_m": self.IS_per_W,
            "Gamma": self.Gamma, "alpha": self.alpha, "Kv0_V2m2": self.Kv0, "Kv1_V2m2": self.Kv1,
            "gm_fit_max_error": self.gm_error, "gm_fit_max_error_outside_form": self.gm_error_outside,
            "n_outside_form": self.n_outside,
            "Gamma_fit_max_error": self.Gamma_error, "Kv_fit_max_error": self.Kv_error,
            "J_window_A_per_m": list(J_WINDOW),
        }


def fit_length(sweep, T=T0):
    UT = thermal_voltage(T)
    J = sweep.ID / sweep.W
    inside = (J >= J_WINDOW[0]) & (J <= J_WINDOW[1])
    if np.count_nonzero(inside) < 5:
        raise FitError(f"L = {sweep.L * 1e6:.2f} um: fewer than 5 bias points in the fit window")
    J = J[inside]
    gm = sweep.gm[inside]

    # Fit G(If), and the other reading for comparison
    n, IS_per_W, error = fit_G(J, gm / sweep.ID[inside], UT)
    n_outside, _, error_outside = fit_G(J, gm / sweep.ID[inside], UT, form=G_outside)
    gm_error = float(np.max(np.abs(error)))
    if gm_error > GM_FIT_LIMIT:
        raise FitError(f"L = {sweep.L * 1e6:.2f} um: gm/ID fit error {gm_error:.1%} exceeds {GM_FIT_LIMIT:.0%}")
    Kp = IS_per_W * sweep.L / (2 * n * UT ** 2)
    If = J / IS_per_W

    # Split each spectrum into white and flicker parts
    parts = np.array([white_and_flicker(sweep.frequency, S) for S in sweep.S_id[inside]])
    S_white, S_flicker, alpha = parts.T

    # Fit Gamma to S_id = 4kT·n·gm·Fn(If)·Gamma
    Gamma_points = S_white / (4 * k * T * n * gm * Fn(If))
    Gamma = float(np.exp(np.mean(np.log(Gamma_points))))

    # Fit the input-referred flicker as S_vg·f^alpha·W·L = Kv0 + Kv1·If
    Kv = S_flicker / gm ** 2 * sweep.W * sweep.L
    matrix = np.vstack([np.ones_like(If), If]).T / Kv[:, None]
    (Kv0, Kv1), *_ = np.linalg.lstsq(matrix, np.ones_like(Kv), rcond=None)
    Kv_model = Kv0 + Kv1 * If

    order = np.argsort(J)
    return LengthFit(
        L=sweep.L, n=n, IS_per_W=IS_per_W, Kp=Kp, Gamma=Gamma, alpha=float(np.median(alpha)),
        Kv0=float(Kv0), Kv1=float(Kv1),
        J=J[order], Cgs_per_W=sweep.Cgs[inside][order] / sweep.W, Cgd_per_W=sweep.Cgd[inside][order] / sweep.W,
        gm_error=gm_error, gm_error_outside=float(np.max(np.abs(error_outside))), n_outside=n_outside,
        Gamma_error=float(np.max(np.abs(Gamma_points / Gamma - 1))),
        Kv_error=float(np.max(np.abs(Kv_model / Kv - 1))))


@dataclass
class OperatingPoint:
    W: float
    L: float
    ID: float
    T: float
    If: float
    gm: float
    n: float
    gamma: float
    S_vg_white: float
    Kv: float
    alpha: float
    Cgs: float
    Cgd: float


def operating_point(fit, W, ID, T=T0):
    """M1 at width W and drain current ID; arrays broadcast."""
    UT = thermal_voltage(T)
    W = np.asarray(W, dtype=float)
    ID = np.asarray(ID, dtype=float)

    # Kp is held at its 27 C value, so only UT moves IS with temperature
    IS = 2 * fit.n * fit.Kp * (W / fit.L) * UT ** 2
    If = ID / IS
    gm = G(If) * ID / (fit.n * UT)
    gamma = Fn(If) * fit.Gamma

    log_J = np.log(ID / W)
    Cgs = W * np.interp(log_J, np.log(fit.J), fit.Cgs_per_W)
    Cgd = W * np.interp(log_J, np.log(fit.J), fit.Cgd_per_W)
    Kv = (fit.Kv0 + fit.Kv1 * If) / (W * fit.L)
    return OperatingPoint(
        W=W, L=fit.L, ID=ID, T=T, If=If, gm=gm, n=fit.n, gamma=gamma,
        S_vg_white=4 * k * T * fit.n * gamma / gm, Kv=Kv, alpha=fit.alpha, Cgs=Cgs, Cgd=Cgd)
