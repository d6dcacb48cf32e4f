"""Tests of the mismatch statistics"""

from pathlib import Path

import pytest

from bodrin import mcstats

CASES = Path(__file__).parent / "cases"


def test_known_samples():
    [(name, count, mean, sigma, least, greatest)] = mcstats.statistics(CASES / "mc_known", ["vref_in_mv"])
    assert (name, count) == ("vref_in_mv", 3)
    assert mean == pytest.approx(10.0)
    assert sigma == pytest.approx(1.0)
    assert least == (9.0, 1) and greatest == (11.0, 3)


def test_measure_with_time_is_not_a_figure():
    with pytest.raises(ValueError):
        mcstats.statistics(CASES / "mc_known", ["vrefpeak"])


def test_missing_value_fails():
    with pytest.raises(ValueError, match="sample_2"):
        mcstats.statistics(CASES / "mc_missing", ["vref_in_mv"])
    assert mcstats.main([str(CASES / "mc_missing"), "vref_in_mv"]) == 1


def test_no_samples_fails(tmp_path):
    assert mcstats.main([str(tmp_path), "vref_in_mv"]) == 1
