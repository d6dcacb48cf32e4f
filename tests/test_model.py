# Channel model

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bodrin import model, shaper

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TAU = 33e-9


def ideal_chain(tau=TAU):
    """CR-RC² with equal time constants, driven by an impulse of charge; peak 2/e² / tau at 2 tau."""
    reference = shaper.Chain(tau=tau, order=2)
    frequency = reference.frequencies()
    return model.Chain(frequency, reference.transfer(frequency), 2 * math.exp(-2) / tau, 2 * tau, 0.0, tau)


def test_white_series_weight_is_085():
    chain = ideal_chain()
    density, capacitance = 1e-18, 25e-12
    variance = model.series_term(capacitance, density, 0.0, chain.weights())
    weight = variance * chain.peaking / (density * capacitance ** 2)
    print(f"Aw of an ideal CR-RC2: {weight:.4f}")
    assert weight == pytest.approx(math.exp(4) / 64, rel=1e-3)
    assert round(weight, 2) == 0.85


def test_flicker_series_weight_closed_form():
    # (n!)² e^(2n) / (2n n^(2n)) for CR-RC^n with n = 2, whatever tau
    for tau in (10e-9, TAU, 200e-9):
        chain = ideal_chain(tau)
        coefficient, capacitance = 3e-12, 25e-12
        variance = model.series_term(capacitance, 0.0, coefficient, chain.weights())
        weight = variance / (coefficient * capacitance ** 2)
        print(f"A1/f at tau = {tau * 1e9:.0f} ns: {weight:.4f}")
        assert weight == pytest.approx(math.exp(4) / 16, rel=1e-3)


def test_parallel_weight_of_ideal_shaper():
    # 3 e^4 / 256 for tpeak = 2 tau
    chain = ideal_chain()
    variance = model.parallel_term(1e-26, 0.0, chain.weights())
    weight = variance / (1e-26 * chain.peaking)
    print(f"Ai of an ideal CR-RC2: {weight:.4f}")
    assert weight == pytest.approx(3 * math.exp(4) / 256, rel=1e-3)


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 9, 121)
    white, flicker = 2e-18, 5e-13
    fitted = model.fit_white_flicker(frequency, white + flicker / frequency, np.ones_like(frequency))
    assert fitted == pytest.approx((white, flicker), rel=1e-6)


@pytest.mark.parametrize("values", [{"tt": 702.1, "ff_hot": 829.6, "ss_cold": 603.1},
                                    {"ss_cold": 603.1, "ff_hot": 829.6, "tt": 702.1}])
def test_worst_corner_in_either_order(values):
    assert model.worst(values) == "ff_hot"
    assert model.worst({name: -value for name, value in values.items()}) == "ss_cold"


@pytest.mark.parametrize("gains", [{"ss_hot": 30.6, "tt": 34.3, "ff_cold": 39.2},
                                   {"ff_cold": 39.2, "tt": 34.3, "ss_hot": 30.6}])
def test_worst_gain_is_farthest_from_target(gains):
    assert model.worst(gains, lambda value: abs(value - model.GAIN_TARGET)) == "ss_hot"


@pytest.mark.parametrize("case, message", [
    ("model_missing", "channel_ac.txt: simulator output missing"),
    ("model_truncated", "truncated or garbled"),
    ("model_garbled", "cannot parse"),
    ("model_unfinished", "run ended before its last analysis"),
])
def test_unreadable_run_fails(case, message):
    folder = CASES / case
    result = subprocess.run([sys.executable, "-m", "bodrin.model", "read", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (folder / "model.json").exists()
