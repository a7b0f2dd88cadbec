import math

import numpy as np
import pytest

from rubec import budget


def test_square_law_limits():
    assert budget.beta_for(5e-6, 0.1) == pytest.approx(1e-3)
    beta = 20e-6
    assert budget.overdrive(50e-6, beta) == pytest.approx(math.sqrt(2 * 50e-6 / beta), rel=0.05)
    assert budget.beta_min(1e-6, 1.5, 0.5, cascoded=False) == pytest.approx(8e-6)
    assert budget.beta_min(1e-6, 1.5, 0.5) == pytest.approx(32e-6)


def test_class_ab_split_conserves_current_and_rests_at_iq():
    sweep = np.array([-10e-6, -3e-6, 0.0, 3e-6, 10e-6])
    i_p, i_n = budget.class_ab_split(sweep, 5e-6, 1e-4, 1e-4)
    assert i_p - i_n == pytest.approx(sweep, abs=1e-12)
    assert i_p[2] == pytest.approx(5e-6, rel=1e-6) and i_n[2] == pytest.approx(5e-6, rel=1e-6)
    assert i_p[4] > 10e-6 > i_n[4] > 0


def test_strong_inversion_split_follows_the_paper():
    # small beta keeps the followers in strong inversion, where sqrt(Ip) + sqrt(In) = 2 sqrt(Iq)
    i_p, i_n = budget.class_ab_split(np.array([4e-6]), 5e-6, 1e-6, 1e-6)
    assert math.sqrt(i_p[0]) + math.sqrt(i_n[0]) == pytest.approx(2 * math.sqrt(5e-6), rel=0.02)


def test_end_point_deviation():
    x = np.linspace(-1, 1, 21)
    assert budget.end_point_deviation(x, 3 * x + 1) == pytest.approx(0, abs=1e-12)
    assert budget.end_point_deviation(x, 1 - x ** 2) == pytest.approx(1.0)


def test_budget_figures_at_tt():
    result = budget.budget()
    assert result["noise_terms_mv"]["reset kT/C"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1.25e-12) * 1e3, rel=1e-6)
    assert result["dac_range_ua"] == pytest.approx(0.775)
    assert 100 < result["power_uw"] < 230
    assert result["comparator_sigma_mv"] < 5
    assert result["trimmed_na"] < 50
    assert "Budget at tt" in budget.table(result)


def test_iq_pick_is_the_conveyor_ratio():
    # three follower units on two shifter units in rubec_ccii
    assert budget.pick_iq_ratio() == 1.5
    assert budget.Design().iq_ratio == 1.5


def test_more_quiescent_current_shortens_the_lag_and_adds_noise():
    low = budget.budget(budget.Design(iq_ratio=1.0))
    high = budget.budget(budget.Design(iq_ratio=2.0))
    assert high["lag_inl_pct"] < low["lag_inl_pct"]
    assert high["noise_mv"] > low["noise_mv"]
