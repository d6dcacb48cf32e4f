# Budget command line

import os
import subprocess
import sys
from pathlib import Path

import pytest

from bodrin import budget

ROOT = Path(__file__).resolve().parent.parent


def run(*arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", "bodrin.budget", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60,
        env=env)


# Refuse bad arguments with one line on stderr
@pytest.mark.parametrize("arguments, message", [
    (["--cdet", "abc", "--tpeak", "90n"], "not a number"),
    (["--cdet", "20p", "--tpeak", "0"], "--tpeak: must be positive"),
    (["--cdet", "20p", "--tpeak", "-90n"], "--tpeak: must be positive"),
    (["--cdet", "-20p", "--tpeak", "90n"], "--cdet: must not be negative"),
    (["--cdet", "20p", "--tpeak"], "expected one argument"),
    (["--cdet", "20p"], "required: --tpeak"),
])
def test_bad_argument(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == ""


# Stop with one line when ngspice is missing
def test_missing_ngspice(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run("--cdet", "20p", "--tpeak", "90n", env=environment)
    assert result.returncode == 1
    assert result.stderr == "budget: error: ngspice not found on PATH\n"


# Check the sink noise against its limits
def test_sink_noise_limits():
    T = 300.15
    plain = budget.Channel(CDET=20e-12, TPEAK=90e-9, gm_sink=9e-3, gm_sink_eff=9e-3 * (1 - 1e-9))
    assert budget.sink_current_noise(plain, T) == pytest.approx(4 * budget.k * T * 9e-3, rel=1e-6)
    resistor = budget.Channel(CDET=20e-12, TPEAK=90e-9, gm_sink=1e3, gm_sink_eff=3e-3)
    assert budget.sink_current_noise(resistor, T) == pytest.approx(4 * budget.k * T * 3e-3, rel=1e-3)


# Check that the strip resistors scale with CDET and M1 with CT
def test_terms_follow_their_capacitance():
    channel = budget.Channel(CDET=20e-12, TPEAK=90e-9)
    chain = budget.build_chain(channel, 5e-9)
    weights = budget.chain_weights(chain, channel, [1.0])
    point = type("Point", (), dict(S_vg_white=1e-18, Kv=1e-12, alpha=1.0, gm=30e-3, Cgs=2e-12, Cgd=1e-12, ID=1.5e-3))()
    terms, CT = budget.enc_terms(channel, point, weights, 300.15)
    double = budget.Channel(CDET=40e-12, TPEAK=90e-9)
    terms2, CT2 = budget.enc_terms(double, point, weights, 300.15)
    assert terms2["resistors"] == pytest.approx(2 * terms["resistors"])
    assert terms2["m1_thermal"] / terms["m1_thermal"] == pytest.approx(CT2 / CT)
    assert terms2["leakage"] == pytest.approx(terms["leakage"])


# Check that the NMOS input takes its share of M1's noise, and the gate resistor its 1/sqrt(R)
def test_nmos_input_shares_the_gm():
    point = type("Point", (), dict(S_vg_white=1e-18, Kv=1e-12, alpha=1.0, gm=30e-3, Cgs=2e-12, Cgd=1e-12, ID=1.5e-3))()
    alone = budget.Channel(CDET=20e-12, TPEAK=90e-9, co_current=1e-15)
    weights = budget.chain_weights(budget.build_chain(alone, 5e-9), alone, [1.0])
    terms, CT = budget.enc_terms(alone, point, weights, 300.15)
    single = (point.S_vg_white * CT ** 2 * weights["series"]) ** 0.5 / budget.q
    assert terms["m1_thermal"] == pytest.approx(single, rel=1e-6)

    # an NMOS input with M1's gm after its coupling halves M1's share
    equal = budget.Channel(CDET=20e-12, TPEAK=90e-9, co_current=1e-3, co_gm_over_ID=30.0 / 0.82, co_coupling=0.82)
    terms2, CT2 = budget.enc_terms(equal, point, weights, 300.15)
    assert terms2["m1_thermal"] / terms["m1_thermal"] == pytest.approx(0.5 * CT2 / CT, rel=1e-6)

    quadruple = budget.Channel(CDET=20e-12, TPEAK=90e-9, co_current=1e-3, co_gm_over_ID=30.0 / 0.82,
                               co_coupling=0.82, R_gate=4 * equal.R_gate)
    terms4, _ = budget.enc_terms(quadruple, point, weights, 300.15)
    assert terms4["gate_resistor"] == pytest.approx(terms2["gate_resistor"] / 2, rel=1e-6)
