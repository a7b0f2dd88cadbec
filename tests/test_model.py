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


def ideal(gain=1.0, offset=0.0, tau=0.0, c_low=C, c_high=C, end_errors=(0.0, 0.0, 0.0), bow=0.0):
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
        end_levels=np.array([-0.6, 0.0, 0.6]), end_errors=np.array(end_errors, dtype=float),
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


def test_end_error_follows_the_level():
    # -4 mV at VREF, -6 mV at +0.6 V and -3 mV at -0.6 V
    p = ideal(end_errors=(-3e-3, -4e-3, -6e-3))
    assert model.end_error(p, 0.0) == pytest.approx(-4e-3)
    assert model.end_error(p, 0.3) == pytest.approx(-5e-3)
    assert model.end_error(p, -0.3) == pytest.approx(-3.5e-3)
    assert model.end_error(p, 0.9) == pytest.approx(-7e-3)
    assert model.end_error(p, -0.9) == pytest.approx(-2.5e-3)
    assert model.end_of_window(p, -7.5e-6, WINDOW) == pytest.approx(0.6 - 6e-3, rel=1e-6)
    assert model.end_of_window(p, 7.5e-6, WINDOW) == pytest.approx(-0.6 - 3e-3, rel=1e-6)
    assert model.end_of_window(p, 0.0, WINDOW) == pytest.approx(-4e-3, abs=1e-9)


def test_end_error_bows_the_inl():
    # a 2 mV bump at +0.4 V, none at the ends: 0.25 % FS at -5 uA
    levels = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])
    p = dataclasses.replace(ideal(), end_levels=levels, end_errors=np.array([0.0, 0.0, 0.0, 2e-3, 0.0]))
    assert model.inl_pct(p, WINDOW) == pytest.approx(0.25, rel=1e-3)
    assert model.inl_pct(dataclasses.replace(p, end_errors=np.full(5, -4e-3)), WINDOW) == pytest.approx(0.0, abs=1e-9)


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
    {"end_levels": np.array([0.6, 0.0, -0.6])},
    {"end_levels": np.array([0.1, 0.3, 0.6])},
    {"end_levels": np.array([-0.6, 0.6]), "end_errors": np.zeros(2)},
    {"end_errors": np.zeros(2)},
    {"end_errors": np.array([0.0, np.nan, 0.0])},
])
def test_bad_parameters_fail(change):
    with pytest.raises(model.ModelError):
        dataclasses.replace(ideal(), **change)


def test_window_must_close_after_it_opens():
    with pytest.raises(model.ModelError):
        model.Window(open=0.0, close=-1e-9)


# bench
def test_deck_parameters():
    timing = model_bench.deck_parameters(CASES / "model_params.sp", ["dnom", "itest", "dhold", "tw1"])
    assert timing == pytest.approx({"dnom": 1.5e-9, "itest": 9.5e-6, "dhold": 100e-9, "tw1": 450e-9})
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_parameters(CASES / "model_params.sp", ["tw9"])
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_parameters(CASES / "model_params.sp", ["broken"])


def test_column_deck_matches_the_bench():
    names = ["dnom", "dhold", "dadc", "drst", *(f"tw{index}" for index in range(model_bench.COLUMN_WINDOWS))]
    timing = model_bench.deck_parameters(model_bench.BENCHES / "model_column.sp", names)
    starts = [timing[f"tw{index}"] for index in range(model_bench.COLUMN_WINDOWS)]
    assert np.diff(starts) == pytest.approx(np.full(len(starts) - 1, 300e-9))
    assert timing["dadc"] - timing["dhold"] == pytest.approx(10e-9)
    assert model_bench.SLOPE_STOP <= timing["dhold"] - timing["dnom"]
    assert timing["dadc"] < model_bench.HOLD_AT < timing["drst"] - timing["dnom"]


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


# column run
VDD = 3.3
COLUMN_TIMING = {"dnom": 1.5e-9, **{f"tw{index}": 150e-9 + index * 300e-9 for index in range(model_bench.COLUMN_WINDOWS)}}


def edge(time, at, rising):
    """A gate that crosses half of VDD at exactly the given time, over a 0.2 ns ramp."""
    ramp = np.clip((time - at) / 0.2e-9 + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def column_table(currents, steer=-3e-3, sampled=-1e-3, hold_at=100.5e-9, adc_at=110.5e-9):
    """A column run on an ideal node: each window ramps VOUT by -Ix t / C from the reset gate's
    crossing 0.5 ns after its step, steps by steer at the hold gate's crossing, and HOLD takes
    sampled more once the ADC switch opens."""
    time = np.arange(0.0, 4e-6, 0.05e-9)
    reset, hold, samp = np.full_like(time, VDD), np.zeros_like(time), np.full_like(time, VDD)
    vout, held = np.zeros_like(time), np.zeros_like(time)
    for index, current in enumerate(currents):
        start = COLUMN_TIMING[f"tw{index}"]
        step = start + COLUMN_TIMING["dnom"]
        inside = (time >= start - 100e-9) & (time < start + 200e-9)
        reset[inside] = np.maximum(edge(time, step + 0.5e-9, False), edge(time, start + 150e-9, True))[inside]
        hold[inside] = np.minimum(edge(time, step + hold_at, True), edge(time, start + 150e-9, False))[inside]
        samp[inside] = np.maximum(edge(time, step + adc_at, False), edge(time, start + 150e-9, True))[inside]
        level = -current * (np.clip(time, step + 0.5e-9, step + hold_at) - step - 0.5e-9) / C
        level = level + np.where(time > step + hold_at, steer, 0.0)
        vout[inside] = level[inside]
        held[inside] = (level + np.where(time > step + adc_at, sampled, 0.0))[inside]
    return {"time": time, "v(vout)": vout + 1.5, "v(hold)": held + 1.5, "v(vref)": np.full_like(time, 1.5),
            "v(samp)": samp, "v(xtop.xcol.rst)": reset, "v(xtop.xcol.hold)": hold}


COLUMN_CURRENTS = [0.0, 0.0, 0.0, -8e-6, 8e-6, 2.5e-6, -2.5e-6, 5e-6, -5e-6, 7.5e-6, -7.5e-6, 10e-6, -10e-6]


def test_column_windows_close_at_the_hold_gate():
    windows = model_bench.column_windows(column_table(COLUMN_CURRENTS), COLUMN_TIMING)
    assert len(windows) == model_bench.COLUMN_WINDOWS
    for window, current in zip(windows, COLUMN_CURRENTS):
        assert window["open"] == pytest.approx(0.5e-9, abs=1e-12)
        assert window["close"] == pytest.approx(100.5e-9, abs=1e-12)
        assert window["adc"] == pytest.approx(110.5e-9, abs=1e-12)
        assert window["level"] == pytest.approx(-current * 100e-9 / C, abs=1e-6)
        assert window["hold"] == pytest.approx(-current * 100e-9 / C - 4e-3, abs=1e-6)

    # the steering step is left to the end-of-window error, not read into VOUT at the crossing
    levels, errors = model_bench.end_curve([windows[index] for index in model_bench.END_WINDOWS])
    assert levels == pytest.approx(np.linspace(-0.8, 0.8, 9), abs=1e-6)
    assert errors == pytest.approx(np.full(9, -4e-3), abs=1e-6)


def test_column_windows_with_the_adc_opening_first_fail():
    with pytest.raises(model_bench.BenchError, match="out of order"):
        model_bench.column_windows(column_table(COLUMN_CURRENTS, hold_at=112e-9), COLUMN_TIMING)


def test_column_windows_without_a_hold_edge_fail():
    table = column_table(COLUMN_CURRENTS)
    table["v(xtop.xcol.hold)"] = np.zeros_like(table["time"])
    with pytest.raises(TraceError):
        model_bench.column_windows(table, COLUMN_TIMING)


def window(level, hold):
    return {"level": level, "hold": hold}


def test_end_curve_in_either_order():
    windows = [window(0.0, -4.7e-3), window(-0.6, -0.6 - 3e-3), window(0.6, 0.6 - 6e-3)]
    for ordered in (windows, windows[::-1]):
        levels, errors = model_bench.end_curve(ordered)
        assert levels == pytest.approx([-0.6, 0.0, 0.6])
        assert errors == pytest.approx([-3e-3, -4.7e-3, -6e-3])
    with pytest.raises(model_bench.BenchError):
        model_bench.end_curve([window(0.2, 0.2), window(0.2, 0.19), window(-0.2, -0.2)])


# inl run
def inl_table(outputs, schedule, reset_delay=0.0, hold_delay=0.0):
    """An inl run's table: the reset gate crosses reset_delay after each window's start, the hold
    gate hold_delay after its end, and HOLD holds each output from the ADC's opening on."""
    time = np.arange(0.0, schedule.stop, 0.1e-9)
    reset, gate, hold = np.full_like(time, VDD), np.zeros_like(time), np.zeros_like(time)
    for index, output in enumerate(outputs):
        period_end = schedule.settle + (index + 1) * schedule.period
        inside = (time >= schedule.window_start(index) - 50e-9) & (time < period_end - 1e-9)
        reset[inside] = np.maximum(edge(time, schedule.window_start(index) + reset_delay, False),
                                   edge(time, period_end, True))[inside]
        gate[inside] = np.minimum(edge(time, schedule.window_end(index) + hold_delay, True),
                                  edge(time, period_end, False))[inside]
        hold[time >= schedule.adc_open(index)] = output
    return {"time": time, "v(hold)": hold + 1.5, "v(vref)": np.full_like(time, 1.5),
            "v(xtop.xcol.rst)": reset, "v(xtop.xcol.hold)": gate, "v(xtop.xcol.xdac.pg)": np.full_like(time, 2.0)}


def test_inl_comparison_of_a_known_column():
    schedule = Schedule()
    inputs = np.array(schedule.inputs)
    outputs = -inputs * T / C + 2e-3 * np.sin(np.pi * inputs / 10e-6)
    compared, simulated, predicted = model_bench.inl_comparison(ideal(), inl_table(outputs, schedule), schedule)
    assert compared == pytest.approx(inputs)
    assert simulated == pytest.approx(outputs, abs=1e-9)
    assert predicted == pytest.approx(-inputs * T / C, abs=1e-9)
    assert model.curve_distance_pct(inputs, predicted, simulated) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("reset_delay, hold_delay, duration", [
    (10e-9, 0.0, T - 10e-9),
    (0.0, 10e-9, T + 10e-9),
    (0.0, -20e-9, T - 20e-9),
])
def test_inl_windows_follow_both_gates(reset_delay, hold_delay, duration):
    schedule = Schedule()
    inputs = np.array(schedule.inputs)
    table = inl_table(np.zeros(len(inputs)), schedule, reset_delay, hold_delay)
    windows = model_bench.inl_windows(table, schedule)
    assert [window.open for window in windows] == pytest.approx(np.full(len(inputs), reset_delay), abs=1e-12)
    assert [window.close for window in windows] == pytest.approx(np.full(len(inputs), T + hold_delay), abs=1e-12)
    _, _, predicted = model_bench.inl_comparison(ideal(), table, schedule)
    assert predicted == pytest.approx(-inputs * duration / C, abs=1e-9)


@pytest.mark.parametrize("gate", ["v(xtop.xcol.rst)", "v(xtop.xcol.hold)"])
def test_inl_comparison_without_a_gate_edge_fails(gate):
    schedule = Schedule()
    table = inl_table(np.zeros(21), schedule)
    table[gate] = np.full_like(table["time"], VDD if gate.endswith("rst)") else 0.0)
    with pytest.raises(TraceError):
        model_bench.inl_comparison(ideal(), table, schedule)


def test_garbled_inl_run_fails(tmp_path):
    shutil.copy(CASES / "model_inl_garbled.txt", tmp_path / "inl.txt")
    with pytest.raises(TraceError, match="not finite|not numbers|columns"):
        read_table(tmp_path / "inl.txt", ["v(hold)", "v(vref)", "v(xtop.xcol.rst)", "v(xtop.xcol.hold)", "v(xtop.xcol.xdac.pg)"])


def test_a_failing_deck_fails_the_bench_after_the_others_end(monkeypatch, tmp_path):
    ran = []

    def fake(deck, folder, header, netlist):
        ran.append(deck.name)
        if deck.name == "model_column.sp":
            raise model_bench.BenchError("model_column.sp: ngspice failed")

    monkeypatch.setattr(model_bench, "simulate", fake)
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate_all(model_bench.DECK_GROUPS + (("inl.sp",),), tmp_path, "h", "n")
    assert sorted(ran) == sorted(["model_dc.sp", "model_step.sp", "noise.sp", "model_column.sp", "inl.sp"])
