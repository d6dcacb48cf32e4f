# EKV fit

import numpy as np
import pytest

from bodrin import ekv
from bodrin.spice import Sweep


def synthetic_sweep(n=1.25, IS_per_W=0.5, Gamma=1.7, Kv=5e-22, W=20e-6, L=0.3e-6, T=ekv.T0):
    UT = ekv.thermal_voltage(T)
    ID = W * np.geomspace(0.01, 20, 30)
    If = ID / (IS_per_W * W)
    gm = ekv.G(If) * ID / (n * UT)
    frequency = np.logspace(0, 9, 91)
    S_white = 4 * ekv.k * T * n * gm * ekv.Fn(If) * Gamma
    S_vg_flicker = Kv / (W * L) / frequency
    S_id = S_white[:, None] + gm[:, None] ** 2 * S_vg_flicker[None, :]
    return Sweep(
        L=L, W=W, ng=2, VSD=0.4, VSG=np.linspace(0.2, 0.8, len(ID)), ID=ID, gm=gm,
        Cgs=W * 1e-9 * np.ones_like(ID), Cgd=W * 0.4e-9 * np.ones_like(ID),
        frequency=frequency, S_id=S_id, S_vg=S_id / gm[:, None] ** 2)


# Check the limits of G and Fn
def test_interpolation_limits():
    assert ekv.G(0.0) == pytest.approx(1.0)
    assert ekv.G(1e6) * np.sqrt(1e6) == pytest.approx(1.0, rel=1e-3)
    assert ekv.Fn(0.0) == pytest.approx(0.5)
    assert ekv.Fn(1e9) == pytest.approx(2 / 3, rel=1e-6)


# Recover known parameters from a synthetic device
def test_fit_recovers_parameters():
    fit = ekv.fit_length(synthetic_sweep())
    assert fit.n == pytest.approx(1.25, rel=1e-4)
    assert fit.IS_per_W == pytest.approx(0.5, rel=1e-4)
    assert fit.Gamma == pytest.approx(1.7, rel=1e-3)
    assert fit.alpha == pytest.approx(1.0, abs=1e-3)
    assert fit.Kv0 == pytest.approx(5e-22, rel=1e-3)
    assert fit.Kv1 == pytest.approx(0.0, abs=5e-25)
    assert fit.gm_error < 1e-6


# Give back the fitted device at another width
def test_operating_point_scales_with_width():
    fit = ekv.fit_length(synthetic_sweep())
    narrow = ekv.operating_point(fit, 100e-6, 100e-6)
    wide = ekv.operating_point(fit, 200e-6, 200e-6)
    assert wide.gm == pytest.approx(2 * narrow.gm, rel=1e-9)
    assert wide.If == pytest.approx(narrow.If, rel=1e-9)
    assert wide.Cgs == pytest.approx(2 * narrow.Cgs, rel=1e-9)
    assert wide.Kv == pytest.approx(narrow.Kv / 2, rel=1e-9)
    assert narrow.If == pytest.approx(1 / 0.5, rel=1e-4)


# Refuse a device that the interpolation cannot describe
def test_fit_refuses_wrong_gm():
    sweep = synthetic_sweep()
    sweep.gm = sweep.gm * (1 + 0.2 * (-1) ** np.arange(len(sweep.gm)))
    with pytest.raises(ekv.FitError, match="gm/ID fit error"):
        ekv.fit_length(sweep)


# Refuse a spectrum that is neither white nor 1/f
def test_fit_refuses_odd_spectrum():
    sweep = synthetic_sweep()
    sweep.S_id = sweep.S_id * (1 + 0.5 * np.sin(np.log(sweep.frequency)))[None, :]
    with pytest.raises(ekv.FitError, match="white plus 1/f"):
        ekv.fit_length(sweep)
