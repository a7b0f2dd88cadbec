"""End-of-window INL from the inl bench's table."""

import os
import sys
from pathlib import Path

import numpy as np

from .budget import end_point_deviation
from .spicelog import operating_point_fallback
from .traces import TraceError, crossing, read_table, sample
from .windows import WINDOW, Schedule

FULL_SCALE = 0.8
RESET_GATE = "v(xtop.xcol.rst)"
HOLD_GATE = "v(xtop.xcol.hold)"
DAC_GATE = "v(xtop.xcol.xdac.pg)"


def gate_edges(table, schedule=Schedule()):
    """Times at which the reset gate falls and the hold gate rises, for each input."""
    time, reset, hold = table["time"], table[RESET_GATE], table[HOLD_GATE]
    opened = [crossing(time, reset, middle(reset), schedule.window_start(index) - 20e-9)
              for index in range(len(schedule.inputs))]
    held = [crossing(time, hold, middle(hold), schedule.window_end(index) - 20e-9, falling=False)
            for index in range(len(schedule.inputs))]
    return np.array(opened), np.array(held)


def end_of_window(table, schedule=Schedule()):
    """Output (hold - VREF), and the window from the reset gate's fall to the hold gate's rise, for each input."""
    time = table["time"]
    outputs = [sample(time, table["v(hold)"], read) - sample(time, table["v(vref)"], read)
               for read in map(schedule.read_time, range(len(schedule.inputs)))]
    opened, held = gate_edges(table, schedule)
    return np.array(outputs), held - opened


def middle(gate):
    return 0.5 * (gate.max() + gate.min())


def drift(table, schedule=Schedule(), name=DAC_GATE):
    """How far a node moves across the windows, read at each window's start, in V."""
    levels = [sample(table["time"], table[name], schedule.window_start(index)) for index in range(len(schedule.inputs))]
    return float(np.ptp(levels))


def inl_percent(inputs, outputs):
    """Largest distance from the line through the end points, in % of the 0.8 V full scale."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise TraceError("INL needs three or more inputs, each with an output")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    return end_point_deviation(inputs, outputs) / FULL_SCALE * 100.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    schedule = Schedule()
    try:
        table = read_table(folder / "inl.txt", ["v(hold)", "v(vref)", RESET_GATE, HOLD_GATE, DAC_GATE])
        outputs, windows = end_of_window(table, schedule)
        fallback = operating_point_fallback(folder / "run.log")
        gate_drift = drift(table, schedule)
    except TraceError as error:
        sys.exit(f"inl post: {error}")
    print(f"inl_pct = {inl_percent(schedule.inputs, outputs):.5g}")
    print(f"vout_pos_fs_v = {outputs[-1]:.5g}")
    print(f"vout_neg_fs_v = {outputs[0]:.5g}")
    print(f"window_ns = {np.mean(windows) * 1e9:.5g}")
    print(f"window_spread_ns = {np.ptp(windows) * 1e9:.5g}")
    print(f"op_fallback = {fallback}")
    print(f"dac_gate_drift_mv = {gate_drift * 1e3:.4g}")


if __name__ == "__main__":
    main()
