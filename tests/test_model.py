import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from rubec import model, model_bench
from rubec.traces import TraceError, read_table
from rubec.windows import Schedule

CASES = Path(__file__).parent / "cases"
C = 1.25e-12
T = 100e-9
WINDOW = model.Window(open=0.0, close=T)


def ideal(gain=1.0, offset=0.0, tau=0.0, c_low=C, c_high=C, sample_errors=(0.0, 0.0, 0.0), bow=0.0):
    """An integrator on a conveyor of the given DC gain, offset and bow at full scale, with a first-order lag tau."""
    def transfer(ix):
        return gain * ix + bow * (ix / 10e-6) ** 2

    dc_input = np.linspace(-10e-6, 10e-6, 41)
    time = np.arange(0.0, 120e-9, 0.05e-9)
    settle = 1.0 - np.exp(-time / tau) if tau else np.ones_like(time)
    steps = {a: offset + transfer(a) * settle for a in (-8e-6, -2e-6, 2e-6, 8e-6)}
    voltage = np.linspace(-1.0, 1.0, 41)
    charge = np.where(voltage < 0, c_low * voltage, c_high * voltage)
    return model.Parameters(
        corner="tt", temp_c=27.0,
        dc_input=dc_input, dc_current=offset + transfer(dc_input),
        step_time=time, step_current=steps,
        node_voltage=voltage, node_charge=charge, pedestal=0.0,
        sample_levels=np.array([-0.6, 0.0, 0.6]), sample_errors=np.array(sample_errors, dtype=float),
        noise_frequency=np.array([1e3, 1e9]), noise_density=np.array([1e-12, 1e-12]))


def test_ideal_integrator_gives_full_scale():
    p = ideal()
    assert model.end_of_window(p, 10e-6, WINDOW) == pytest.approx(-0.8, rel=1e-6)
    assert model.end_of_window(p, -8e-6, WINDOW) == pytest.approx(0.64, rel=1e-6)
    assert model.end_of_window(p, 0.0, WINDOW) == pytest.approx(0.0, abs=1e-9)


def test_gain_and_sign():
    doubled = ideal(gain=2.0)
    assert model.end_of_window(doubled, 5e-6, WINDOW) == pytest.approx(-0.8, rel=1e-6)
    assert model.gain(doubled, -8e-6) == pytest.approx(2.0)
    assert model.end_of_window(ideal(), 1e-6, WINDOW) < 0 < model.end_of_window(ideal(), -1e-6, WINDOW)


def test_offset_adds_its_own_charge():
    p = ideal(offset=50e-9)
    assert model.offset(p) == pytest.approx(50e-9)
    assert model.end_of_window(p, 0.0, WINDOW) == pytest.approx(-50e-9 * T / C, rel=1e-6)
    assert model.gain(p, 8e-6) == pytest.approx(1.0)


def test_first_order_lag():
    tau = 5e-9
    p = ideal(tau=tau)
    expected = tau / T * (1.0 - np.exp(-T / tau))
    assert model.lag_fraction(p, 8e-6, WINDOW) == pytest.approx(expected, rel=2e-3)
    assert model.end_of_window(p, 8e-6, WINDOW) == pytest.approx(-0.64 * (1.0 - expected), rel=1e-3)


def test_reset_opening_after_the_step_loses_the_early_charge():
    late = model.Window(open=10e-9, close=T)
    assert model.end_of_window(ideal(), 8e-6, late) == pytest.approx(-8e-6 * 90e-9 / C, rel=1e-6)


def test_node_charge_curve_sets_the_swing():
    p = ideal(c_low=2 * C, c_high=C)
    assert model.end_of_window(p, 8e-6, WINDOW) == pytest.approx(-0.32, rel=1e-6)
    assert model.end_of_window(p, -8e-6, WINDOW) == pytest.approx(0.64, rel=1e-6)


def test_sampling_error_follows_the_level():
    # -4 mV at VREF, -6 mV at +0.6 V and -3 mV at -0.6 V, as the ADC switch gives at fast_cold
    p = ideal(sample_errors=(-3e-3, -4e-3, -6e-3))
    assert model.sampling_error(p, 0.0) == pytest.approx(-4e-3)
    assert model.sampling_error(p, 0.3) == pytest.approx(-5e-3)
    assert model.sampling_error(p, -0.3) == pytest.approx(-3.5e-3)
    assert model.sampling_error(p, 0.9) == pytest.approx(-7e-3)
    assert model.sampling_error(p, -0.9) == pytest.approx(-2.5e-3)
    assert model.end_of_window(p, -7.5e-6, WINDOW) == pytest.approx(0.6 - 6e-3, rel=1e-6)
    assert model.end_of_window(p, 7.5e-6, WINDOW) == pytest.approx(-0.6 - 3e-3, rel=1e-6)
    assert model.end_of_window(p, 0.0, WINDOW) == pytest.approx(-4e-3, abs=1e-9)


def test_sampling_error_bows_the_inl():
    # a 2 mV bump at +0.4 V, none at the ends: 0.25 % FS at -5 uA
    levels = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])
    p = dataclasses.replace(ideal(), sample_levels=levels, sample_errors=np.array([0.0, 0.0, 0.0, 2e-3, 0.0]))
    assert model.inl_pct(p, WINDOW) == pytest.approx(0.25, rel=1e-3)
    assert model.inl_pct(dataclasses.replace(p, sample_errors=np.full(5, -4e-3)), WINDOW) == pytest.approx(0.0, abs=1e-9)


def test_end_point_deviation_in_either_order():
    inputs = np.array([-1.0, 0.0, 1.0, 2.0])
    assert model.deviation(inputs, [1.0, 0.5, -0.5, -2.0]) == pytest.approx([0.0, 0.5, 0.5, 0.0])
    simulated = np.array([0.0, 0.0, 4e-3, 0.0])
    predicted = np.array([0.0, 2e-3, 0.0, 0.0])
    assert model.curve_distance_pct(inputs, predicted, simulated) == pytest.approx(0.5)
    assert model.curve_distance_pct(inputs, simulated, predicted) == pytest.approx(0.5)
    assert model.curve_distance_pct(inputs, simulated, simulated) == 0.0


@pytest.mark.parametrize("inputs, outputs", [
    ([-1.0, 0.0, 1.0], [0.1, 0.2]),
    ([1.0, 0.0, -1.0], [0.1, 0.2, 0.3]),
    ([-1.0, 1.0], [0.1, 0.2]),
])
def test_end_point_deviation_of_a_bad_curve_fails(inputs, outputs):
    with pytest.raises(model.ModelError):
        model.deviation(inputs, outputs)


def test_agreement_picks_the_worst_in_either_order():
    assert model.agreement_pct([0.1, 0.2], [0.1, 0.2 + 4e-3]) == pytest.approx(0.5)
    assert model.agreement_pct([0.2, 0.1], [0.2 + 4e-3, 0.1]) == pytest.approx(0.5)
    assert model.agreement_pct([0.1, -0.2], [0.1 - 8e-3, -0.2 + 2e-3]) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.agreement_pct([0.1], [0.1, 0.2])


def test_inl_of_a_bow():
    p = ideal()
    assert model.inl_pct(p, WINDOW) == pytest.approx(0.0, abs=1e-9)
    assert model.inl_pct(ideal(bow=40e-9), WINDOW) == pytest.approx(40e-9 * T / C / 0.8 * 100, rel=1e-3)


def test_dynamic_range_of_a_known_noise():
    p = ideal()
    amplitude = 0.8 / np.sqrt(2)
    assert model.dynamic_range_db(p, WINDOW) == pytest.approx(20 * np.log10(amplitude / model.noise(p)), rel=1e-9)
    assert model.noise(dataclasses.replace(p, noise_density=4 * p.noise_density)) > 2 * model.noise(p)


@pytest.mark.parametrize("change", [
    {"dc_current": np.zeros(3)},
    {"dc_input": np.linspace(10e-6, -10e-6, 41)},
    {"step_current": {2e-6: np.zeros(2400), 8e-6: np.zeros(2400)}},
    {"node_charge": np.linspace(1, -1, 41) * 1e-12},
    {"node_voltage": np.linspace(0.1, 1.0, 41)},
    {"sample_levels": np.array([0.6, 0.0, -0.6])},
    {"sample_levels": np.array([0.1, 0.3, 0.6])},
    {"sample_levels": np.array([-0.6, 0.6]), "sample_errors": np.zeros(2)},
    {"sample_errors": np.zeros(2)},
    {"sample_errors": np.array([0.0, np.nan, 0.0])},
])
def test_bad_parameters_fail(change):
    with pytest.raises(model.ModelError):
        dataclasses.replace(ideal(), **change)


def test_window_must_close_after_it_opens():
    with pytest.raises(model.ModelError):
        model.Window(open=0.0, close=-1e-9)


# bench
def test_deck_parameters():
    timing = model_bench.deck_parameters(CASES / "model_params.sp", ["dnom", "itest", "tw1"])
    assert timing == pytest.approx({"dnom": 1.5e-9, "itest": 9.5e-6, "tw1": 450e-9})
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_parameters(CASES / "model_params.sp", ["tw9"])
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_parameters(CASES / "model_params.sp", ["broken"])


def test_compose_puts_the_corner_last(tmp_path):
    text = model_bench.compose(model_bench.BENCHES / "model_column.sp", "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* RUBEC model")
    assert lines[-3:] == ['.include "/h/header.spice"', '.include "/n/cells.spice"', ".end"]
    assert f".include {model_bench.BENCHES / 'adc_load.sp'}" in lines


@pytest.mark.parametrize("case", ["model_dc_garbled.txt", "model_dc_no_column.txt", None])
def test_missing_or_garbled_run_fails(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "model_dc.txt")
    with pytest.raises(TraceError):
        model_bench.evaluate(tmp_path, "tt", 27.0)


def window(level, hold, adc=100.5e-9):
    return {"adc": adc, "hold": hold, "vout": lambda at: level}


def test_sampling_curve_in_either_order():
    windows = [window(0.0, -4.7e-3), window(-0.6, -0.6 - 3e-3), window(0.6, 0.6 - 6e-3)]
    for ordered in (windows, windows[::-1]):
        levels, errors = model_bench.sampling_curve(ordered)
        assert levels == pytest.approx([-0.6, 0.0, 0.6])
        assert errors == pytest.approx([-3e-3, -4.7e-3, -6e-3])
    with pytest.raises(model_bench.BenchError):
        model_bench.sampling_curve([window(0.2, 0.2), window(0.2, 0.19), window(-0.2, -0.2)])


def inl_table(outputs, schedule, vdd=3.6, gate_delay=0.0):
    """An inl run's table: the reset gate falls gate_delay after each window's start, HOLD holds
    each output from the window's ADC edge to the next window's start."""
    time = np.arange(0.0, schedule.stop, 0.5e-9)
    gate = np.full_like(time, vdd)
    hold = np.zeros_like(time)
    for index, output in enumerate(outputs):
        start = schedule.window_start(index) + gate_delay
        gate[(time >= start) & (time < schedule.settle + (index + 1) * schedule.period)] = 0.0
        hold[time >= schedule.adc_open(index)] = output
    return {"time": time, "v(hold)": hold + 1.5, "v(vref)": np.full_like(time, 1.5),
            "v(xtop.xcol.rst)": gate, "v(xtop.xcol.xdac.pg)": np.full_like(time, 2.0)}


def test_inl_comparison_of_a_known_column():
    schedule = Schedule()
    inputs = np.array(schedule.inputs)
    outputs = -inputs * T / C + 2e-3 * np.sin(np.pi * inputs / 10e-6)
    compared, simulated, predicted = model_bench.inl_comparison(ideal(), inl_table(outputs, schedule), T, schedule)
    assert compared == pytest.approx(inputs)
    assert simulated == pytest.approx(outputs, abs=1e-9)
    assert predicted == pytest.approx(-inputs * T / C, abs=1e-9)
    assert model.curve_distance_pct(inputs, predicted, simulated) == pytest.approx(0.25, rel=1e-3)

    # a reset opening 10 ns late, which the table's 0.5 ns points place at 9.75 ns
    _, _, late = model_bench.inl_comparison(ideal(), inl_table(outputs, schedule, gate_delay=10e-9), T, schedule)
    assert late == pytest.approx(-inputs * (T - 9.75e-9) / C, abs=1e-9)


def test_inl_comparison_without_a_reset_edge_fails():
    schedule = Schedule()
    table = inl_table(np.zeros(21), schedule)
    table["v(xtop.xcol.rst)"] = np.full_like(table["time"], 3.6)
    with pytest.raises(TraceError):
        model_bench.inl_comparison(ideal(), table, T, schedule)


def test_garbled_inl_run_fails(tmp_path):
    shutil.copy(CASES / "model_inl_garbled.txt", tmp_path / "inl.txt")
    with pytest.raises(TraceError):
        read_table(tmp_path / "inl.txt", ["v(hold)", "v(vref)", "v(xtop.xcol.rst)", "v(xtop.xcol.xdac.pg)"])
