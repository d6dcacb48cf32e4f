# Shaper transfer and noise weights

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy import signal
from scipy.integrate import simpson
from scipy.optimize import brentq

POINTS_PER_DECADE = 200
TIME_POINTS = 6000


@dataclass(frozen=True)
class Chain:
    """CSA pole, CR differentiator and `order` RC integrators, all at time constant tau."""
    tau: float
    tau_csa: float = 0.0
    order: int = 2
    pulse_width: float = 0.0
    pulse_edge: float = 0.0

    def transfer(self, f):
        """Input current to output, with the constant tau/Cf left out."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1.0 / ((1 + s * self.tau_csa) * (1 + s * self.tau) ** (self.order + 1))

    def frequencies(self):
        slow = max(self.tau, self.tau_csa)
        fast = min(self.tau, self.tau_csa) if self.tau_csa > 0 else self.tau
        low = math.log10(1e-5 / (2 * math.pi * slow))
        high = math.log10(1e5 / (2 * math.pi * fast))
        return np.logspace(low, high, int((high - low) * POINTS_PER_DECADE) + 1)

    def response(self):
        """Output against time for a unit charge, starting with the pulse at t = 0."""
        denominator = np.poly1d([self.tau, 1.0]) ** (self.order + 1)
        if self.tau_csa > 0:
            denominator = denominator * np.poly1d([self.tau_csa, 1.0])
        system = signal.lti([1.0], denominator.coeffs)

        duration = self.pulse_width + 2 * self.pulse_edge
        t_end = duration + 12 * (self.order + 1) * self.tau + 12 * self.tau_csa
        t = np.linspace(0.0, t_end, TIME_POINTS)
        if duration == 0:
            _, y = signal.impulse(system, T=t)
            return t, y

        # Shape the charge as a trapezoid of unit area
        pulse = np.interp(
            t, [0.0, self.pulse_edge, self.pulse_edge + self.pulse_width, duration],
            [0.0, 1.0, 1.0, 0.0], right=0.0)
        pulse /= self.pulse_width + self.pulse_edge
        _, y, _ = signal.lsim(system, pulse, t, interp=True)
        return t, y

    def peak(self):
        return self._peak

    @cached_property
    def _peak(self):
        """Peaking time and peak height for a unit charge, refined by a parabola through the top."""
        t, y = self.response()
        i = int(np.argmax(y))
        if i == 0 or i == len(y) - 1:
            raise ValueError("response peak lies at the edge of the time window")
        y0, y1, y2 = y[i - 1], y[i], y[i + 1]
        curvature = y0 - 2 * y1 + y2
        shift = 0.5 * (y0 - y2) / curvature if curvature != 0 else 0.0
        dt = t[1] - t[0]
        return float(t[i] + shift * dt), float(y1 - 0.25 * (y0 - y2) * shift)

    def charge_variance(self, S_in):
        """ENC squared (C²) of an input-referred current noise S_in(f) in A²/Hz, one-sided."""
        f = self.frequencies()
        _, height = self.peak()
        integrand = S_in(f) * np.abs(self.transfer(f)) ** 2 * f
        return simpson(integrand, x=np.log(f)) / height ** 2


def series_weight(chain, tpeak, alpha=None):
    """Aw referred to tpeak, or A1/f for a 1/f^alpha voltage noise when alpha is given.

    The weights follow the ENC sum of "Noise Performance Analysis for the Silicon Tracking System
    Detector and Front-End Electronics" (weighting coefficients table): ENC² = Aw·S_v·C²/tpeak +
    A1/f·K·C² + Ai·S_i·tpeak with one-sided densities and S_v = K/f for the 1/f part.
    """
    if alpha is None:
        return chain.charge_variance(lambda f: (2 * np.pi * f) ** 2) * tpeak
    return chain.charge_variance(lambda f: (2 * np.pi * f) ** 2 / f ** alpha)


def parallel_weight(chain, tpeak):
    return chain.charge_variance(lambda f: np.ones_like(f)) / tpeak


def ideal(order, tau=1.0):
    return Chain(tau=tau, order=order)


def shaper_for_peaking(tpeak, tau_csa=0.0, order=2, pulse_width=0.0, pulse_edge=0.0):
    """Chain whose time constant tau puts the peak of the whole chain at tpeak."""
    def miss(tau):
        return Chain(tau, tau_csa, order, pulse_width, pulse_edge).peak()[0] - tpeak

    low, high = tpeak * 1e-4, tpeak
    if miss(low) >= 0:
        raise ValueError(
            f"peaking time {tpeak * 1e9:.1f} ns is out of reach with a CSA pole of {tau_csa * 1e9:.1f} ns")
    tau = brentq(miss, low, high, xtol=tpeak * 1e-6)
    return Chain(tau, tau_csa, order, pulse_width, pulse_edge)
