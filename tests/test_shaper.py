# Shaper weights

import math

import pytest

from bodrin import shaper


def flicker_closed_form(order):
    peak = order ** order * math.exp(-order) / math.factorial(order)
    return 1 / (2 * order) / peak ** 2


# Check the ideal peaking time
@pytest.mark.parametrize("order", [1, 2, 3])
def test_ideal_peaks_at_n_tau(order):
    tpeak, height = shaper.ideal(order, tau=10e-9).peak()
    assert tpeak == pytest.approx(order * 10e-9, rel=1e-3)


# Check white series noise through CR-RC²
def test_white_series_weight_cr_rc2():
    chain = shaper.ideal(2, tau=30e-9)
    Aw = shaper.series_weight(chain, 2 * chain.tau)
    assert Aw == pytest.approx(0.85, rel=0.01)
    assert Aw == pytest.approx(math.e ** 4 / 64, rel=1e-4)


# Check 1/f noise against its closed form
@pytest.mark.parametrize("order, table", [(2, 3.41), (3, 3.32)])
def test_flicker_weight_closed_form(order, table):
    chain = shaper.ideal(order, tau=30e-9)
    A1f = shaper.series_weight(chain, order * chain.tau, alpha=1.0)
    assert A1f == pytest.approx(flicker_closed_form(order), rel=1e-4)
    assert A1f == pytest.approx(table, rel=0.005)


# Check that the 1/f weight does not depend on tau
def test_flicker_weight_scale_free():
    short = shaper.series_weight(shaper.ideal(2, tau=5e-9), 10e-9, alpha=1.0)
    long = shaper.series_weight(shaper.ideal(2, tau=500e-9), 1e-6, alpha=1.0)
    assert short == pytest.approx(long, rel=1e-4)


# Check parallel noise through CR-RC²
def test_parallel_weight_cr_rc2():
    chain = shaper.ideal(2, tau=30e-9)
    Ai = shaper.parallel_weight(chain, 2 * chain.tau)
    assert Ai == pytest.approx(0.64, rel=0.01)
    assert Ai == pytest.approx(3 * math.e ** 4 / 256, rel=1e-4)


# Check the first order against the CR-RC row
def test_cr_rc_row():
    chain = shaper.ideal(1, tau=30e-9)
    assert shaper.series_weight(chain, chain.tau) == pytest.approx(0.92, rel=0.005)
    assert shaper.series_weight(chain, chain.tau, alpha=1.0) == pytest.approx(3.69, rel=0.005)
    assert shaper.parallel_weight(chain, chain.tau) == pytest.approx(0.92, rel=0.005)


# Check the tau solve with the CSA pole and the charge pulse
def test_tau_for_peaking():
    chain = shaper.shaper_for_peaking(90e-9, tau_csa=9e-9, order=2, pulse_width=10e-9, pulse_edge=1e-9)
    assert chain.peak()[0] == pytest.approx(90e-9, rel=1e-4)
    assert 2 * chain.tau < 90e-9
    Aw = shaper.series_weight(chain, 90e-9)
    Ai = shaper.parallel_weight(chain, 90e-9)
    assert 0.9 < Aw < 1.05
    assert 0.45 < Ai < 0.6


# Check that a peaking time inside the charge pulse is refused
def test_unreachable_peaking():
    with pytest.raises(ValueError, match="out of reach"):
        shaper.shaper_for_peaking(8e-9, tau_csa=5e-9, pulse_width=10e-9, pulse_edge=1e-9)
