import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from rubec import budget

CONVEYOR = Path(__file__).parent.parent / "spice" / "rubec_ccii.sp"


def conveyor_size(device):
    match = re.search(rf"(?im)^{device}\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", CONVEYOR.read_text())
    assert match, device
    return float(match.group(1)), float(match.group(2))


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
    assert result["noise_terms_mv"]["reset kT/C"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1.184e-12) * 1e3, rel=1e-6)
    assert result["dac_range_ua"] == pytest.approx(0.7875)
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


def test_saturation_voltage_limits():
    assert budget.saturation_voltage(100e-6, 50e-6) == pytest.approx(2.0, rel=0.03)
    assert budget.saturation_voltage(1e-9, 1e-3) == pytest.approx(4 * 0.02585)


def test_mirror_drain_in_strong_inversion():
    # bias diode 0.632 V over its threshold, cascode 0.3 V, and n = 1.3 for the cascode's body effect
    drain = budget.mirror_drain(2e-6, 10e-6, 1.8e-6, 40e-6)
    assert drain == pytest.approx((math.sqrt(0.4) - 0.3) / 1.3, rel=0.03)
    assert budget.mirror_drain(2e-6, 10e-6, 18e-6, 40e-6) < drain


def test_fast_hot_corner_carries_its_own_iq_and_node():
    result = budget.budget(process=budget.FAST_HOT)
    # the dc bench reads 10.46 uA there and 7.19 uA at tt
    assert result["iq_ua"] == pytest.approx(10.46, rel=0.03)
    assert budget.budget()["iq_ua"] == pytest.approx(7.19, rel=0.03)
    assert result["noise_terms_mv"]["reset kT/C"] == pytest.approx(math.sqrt(1.380649e-23 * 358.15 / (0.9 * 1.184e-12)) * 1e3, rel=1e-6)
    assert result["noise_mv"] > budget.budget()["noise_mv"]


def test_first_cut_mirror_misses_the_noise_fast_and_hot():
    # the noise bench gave 0.610 mV at ff_hot_3v6 with the first cut's mirrors and cascode bias
    first_cut = dataclasses.replace(budget.Design(), beta_mirror=0.8e-3, beta_vbn=7.86e-6, beta_vbp=9.0e-6)
    assert budget.budget(first_cut, budget.FAST_HOT)["noise_mv"] == pytest.approx(0.61, rel=0.05)
    assert budget.budget(process=budget.FAST_HOT)["noise_mv"] <= 0.55


def test_mirror_pick_is_the_conveyor_mirror():
    design = budget.Design()
    assert budget.pick_mirror_beta() == pytest.approx(design.beta_mirror)
    assert budget.pick_mirror_beta(betas=(0.45e-3, 0.8e-3)) == pytest.approx(0.45e-3)
    assert budget.pick_mirror_beta(betas=(0.8e-3, 0.45e-3)) == pytest.approx(0.45e-3)
    sizes = budget.budget()["sizes"]
    for device, kind in (("XMNM1", "NMOS"), ("XMPM1", "PMOS")):
        width, length = conveyor_size(device)
        assert width / length == pytest.approx(sizes[f"{kind} mirror W/L"], rel=0.1), device
        assert length == pytest.approx(sizes[f"{kind} mirror L um"], rel=0.1), device


def test_mirror_pick_fails_when_no_beta_meets_the_share():
    with pytest.raises(ValueError):
        budget.pick_mirror_beta(noise_mv=0.3)
    with pytest.raises(ValueError):
        budget.pick_mirror_beta(betas=())


def test_cascode_bias_pick_is_the_conveyor_bias():
    design = budget.Design()
    picked = budget.pick_cascode_bias()
    assert picked["beta_vbn"] == pytest.approx(design.beta_vbn, rel=0.01)
    assert picked["beta_vbp"] == pytest.approx(design.beta_vbp, rel=0.01)
    sizes = budget.budget()["sizes"]
    for device, name in (("XMNB2", "vbn diode W/L"), ("XMPB4", "vbp diode W/L")):
        width, length = conveyor_size(device)
        assert width / length == pytest.approx(sizes[name], rel=0.02), device


def test_cascode_bias_pick_guards_both_sides():
    # too short a diode starves the mirror device at IQ + 10 uA, too long one the input cascode at rest
    for lengths in ((2.0, 7.0), (7.0, 2.0), (7.0, 12.0), (12.0, 7.0)):
        picked = budget.pick_cascode_bias(lengths_um=lengths)
        assert picked["beta_vbn"] == pytest.approx(budget.TYPICAL.kp_n * 0.6 / 7.0), lengths
    short = dataclasses.replace(budget.Design(), beta_vbn=budget.TYPICAL.kp_n * 0.6 / 2.0)
    long = dataclasses.replace(budget.Design(), beta_vbn=budget.TYPICAL.kp_n * 0.6 / 12.0)
    assert budget.cascode_margins(short, "NMOS")[0] < budget.cascode_margins(short, "NMOS")[1]
    assert budget.cascode_margins(long, "NMOS")[1] < budget.cascode_margins(long, "NMOS")[0]
    with pytest.raises(ValueError):
        budget.pick_cascode_bias(lengths_um=())


def test_less_mirror_beta_lowers_the_noise_and_the_headroom():
    low = budget.budget(budget.Design(beta_mirror=0.45e-3), budget.FAST_HOT)
    high = budget.budget(budget.Design(beta_mirror=0.8e-3), budget.FAST_HOT)
    assert low["noise_mv"] < high["noise_mv"]
    assert low["gm_per_id_mirror"] < high["gm_per_id_mirror"]
    cold_low = budget.budget(budget.Design(beta_mirror=0.45e-3), budget.SLOW_COLD)["headroom_v"]
    cold_high = budget.budget(budget.Design(beta_mirror=0.8e-3), budget.SLOW_COLD)["headroom_v"]
    assert cold_low["NMOS mirror drain margin"] < cold_high["NMOS mirror drain margin"]


def test_drift_follows_the_dac_reference():
    flat = budget.budget(budget.Design(), budget.TYPICAL)
    loop = budget.budget(dataclasses.replace(budget.Design(), dac_reference_flat=False), budget.TYPICAL)
    sigma = flat["untrimmed_sigma_na"]
    # step against offset: |0.998 - 1 + 0.03| flat, |1.2 * 0.998 - 1 + 0.03| from the loop
    assert flat["drift_terms_na"]["step against offset, 3 sigma"] == pytest.approx(3 * sigma * 0.028, rel=1e-6)
    assert loop["drift_terms_na"]["step against offset, 3 sigma"] == pytest.approx(3 * sigma * 0.2276, rel=1e-6)
    assert flat["drift_na"] == pytest.approx(12.5 + 3 * sigma * 0.028, rel=1e-6)
