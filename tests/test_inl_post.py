from pathlib import Path

import numpy as np
import pytest

from rubec import inl_post
from rubec.traces import TraceError, crossing, read_table, sample
from rubec.windows import WINDOW, Schedule

CASES = Path(__file__).parent / "cases"


COLUMNS = ["v(hold)", "v(vref)", inl_post.RESET_GATE, inl_post.HOLD_GATE]


def synthetic_table(path, schedule, output_of, gate_delay=0.0, hold_delay=0.0):
    """A bench table whose hold node reads output_of(input) after each window."""
    time = np.arange(0.0, schedule.stop, 0.5e-9)
    hold = np.full_like(time, 1.5)
    gate = np.zeros_like(time)
    held = np.zeros_like(time)
    for index, level in enumerate(schedule.inputs):
        start = schedule.settle + index * schedule.period
        gate[(time >= start) & (time < schedule.window_start(index) + gate_delay)] = 3.3
        held[(time >= schedule.window_end(index) + hold_delay) & (time < start + schedule.period)] = 3.3
        hold[(time >= schedule.adc_open(index)) & (time < start + schedule.period)] = 1.5 + output_of(level)
    rows = np.column_stack([time, hold, np.full_like(time, 1.5), gate, held])
    header = "time v(hold) v(vref) v(xtop.xcol.rst) v(xtop.xcol.hold)"
    np.savetxt(path, rows, header=header, comments="")
    return path


def test_straight_line_has_no_inl(tmp_path):
    schedule = Schedule()
    path = synthetic_table(tmp_path / "inl.txt", schedule, lambda ix: -ix * WINDOW / 1.25e-12)
    outputs, windows = inl_post.end_of_window(read_table(path, COLUMNS), schedule)
    assert outputs[-1] == pytest.approx(-0.8, abs=1e-6)
    assert outputs[0] == pytest.approx(0.8, abs=1e-6)
    assert inl_post.inl_percent(schedule.inputs, outputs) < 1e-6
    assert windows == pytest.approx(np.full(21, WINDOW), abs=0.6e-9)


def test_bow_of_known_size():
    inputs = np.linspace(-10e-6, 10e-6, 21)
    outputs = -inputs * 0.08e6 + 4e-3 * (1 - (inputs / 10e-6) ** 2)
    assert inl_post.inl_percent(inputs, outputs) == pytest.approx(0.5, rel=1e-6)
    assert inl_post.inl_percent(inputs[::-1], outputs[::-1]) == pytest.approx(0.5, rel=1e-6)


def test_worst_point_is_found_in_either_order():
    inputs = np.linspace(-10e-6, 10e-6, 21)
    outputs = -inputs * 0.08e6
    outputs[3] += 2e-3
    outputs[17] -= 4e-3
    assert inl_post.inl_percent(inputs, outputs) == pytest.approx(0.5, rel=1e-6)
    outputs[3], outputs[17] = outputs[3] - 2e-3 - 4e-3, outputs[17] + 4e-3 + 2e-3
    assert inl_post.inl_percent(inputs, outputs) == pytest.approx(0.5, rel=1e-6)


def test_late_gate_shortens_the_window(tmp_path):
    schedule = Schedule()
    path = synthetic_table(tmp_path / "inl.txt", schedule, lambda ix: -ix * 1e5, gate_delay=3e-9)
    _, windows = inl_post.end_of_window(read_table(path, COLUMNS), schedule)
    assert windows == pytest.approx(np.full(21, WINDOW - 3e-9), abs=0.6e-9)


def test_late_hold_lengthens_the_window(tmp_path):
    schedule = Schedule()
    path = synthetic_table(tmp_path / "inl.txt", schedule, lambda ix: -ix * 1e5, hold_delay=2e-9)
    _, windows = inl_post.end_of_window(read_table(path, COLUMNS), schedule)
    assert windows == pytest.approx(np.full(21, WINDOW + 2e-9), abs=0.6e-9)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TraceError):
        read_table(tmp_path / "absent.txt", ["v(hold)"])
    with pytest.raises(TraceError):
        read_table(CASES / "inl_garbled.txt", ["v(hold)", "v(vref)"])
    with pytest.raises(TraceError):
        read_table(CASES / "inl_no_gate.txt", ["v(hold)", "v(vref)", inl_post.RESET_GATE])
    with pytest.raises(TraceError):
        read_table(CASES / "inl_no_hold_gate.txt", COLUMNS)


def test_post_exits_non_zero_without_its_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        inl_post.main()
    assert stop.value.code not in (0, None)


def test_sample_and_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert sample(time, values, 0.25) == pytest.approx(0.5)
    assert crossing(time, values, 1.0, 0.0, falling=False) == pytest.approx(0.5)
    assert crossing(time, values, 1.0, 0.0, falling=True) == pytest.approx(2.5)
    with pytest.raises(TraceError):
        sample(time, values, 4.0)
    with pytest.raises(TraceError):
        crossing(time, values, 3.0, 0.0)


def test_gate_drift_across_the_windows():
    schedule = Schedule()
    time = np.arange(0.0, schedule.stop, 0.5e-9)
    rising = 2.0 + 1e3 * time          # 1 mV a microsecond
    table = {"time": time, inl_post.DAC_GATE: rising}
    span = schedule.window_start(20) - schedule.window_start(0)
    assert inl_post.drift(table, schedule) == pytest.approx(1e3 * span, rel=1e-6)
    table[inl_post.DAC_GATE] = rising[::-1].copy()
    assert inl_post.drift(table, schedule) == pytest.approx(1e3 * span, rel=1e-6)
