from pathlib import Path

from rubec.windows import WINDOW, Schedule, stimulus

BENCHES = Path(__file__).parent.parent / "benches"


def test_window_is_exactly_one_window_long():
    schedule = Schedule()
    for index in (0, 10, 20):
        assert abs(schedule.window_end(index) - schedule.window_start(index) - WINDOW) < 1e-15
        assert schedule.adc_open(index) > schedule.window_end(index)
        assert schedule.read_time(index) < schedule.settle + (index + 1) * schedule.period


def test_inputs_run_from_minus_to_plus_ten_microamps():
    inputs = Schedule().inputs
    assert len(inputs) == 21 and abs(inputs[0] + 10e-6) < 1e-15 and abs(inputs[-1] - 10e-6) < 1e-15


def test_committed_stimulus_is_the_generated_one():
    assert (BENCHES / "inl_stimulus.sp").read_text() == stimulus()

