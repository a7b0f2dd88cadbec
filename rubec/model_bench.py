"""Model bench: block runs at the corner, the model's predictions, and the column on transistors."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import inl_post, model
from .noise_post import SPECTRUM
from .spicelog import operating_point_fallback
from .traces import TraceError, crossing, read_table, sample
from .windows import Schedule

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STEP_AMPLITUDES = ("-8u", "-2u", "2u", "8u")
STEP_START = 10e-9        # the step runs' current edge
STEP_SPAN = 118e-9
STEP_GRID = 0.05e-9

# column run: rest, test current out and in, conveyor at -8 and +8 uA, then the conveyor over the swing
# The test currents of windows 1 and 2 go straight into VOUT, which the hold does not stop, so
# only windows driven through the conveyor give the end-of-window error.
COLUMN_WINDOWS = 13
END_WINDOWS = (0, 5, 6, 7, 8, 9, 10, 11, 12)

# times in the column run, from the current step's start
SLOPE_START = 3e-9        # after the 1 ns edge
SLOPE_STOP = 98e-9        # before the test current and the window end
PEDESTAL_AT = 3e-9
HOLD_AT = 140e-9          # HOLD read once the ADC switch is open, before the next reset
RAMP_SPAN = (8e-9, 2e-9)  # VOUT's ramp fitted this long before the hold gate's crossing

LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|undefined parameter|cannot open", re.I | re.M)


class BenchError(RuntimeError):
    pass


# decks
def compose(deck, header, netlist):
    """A runnable deck: the bench's own lines, its includes made absolute, then the corner and cells."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {(Path(deck).parent / words[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return "\n".join([lines[0], *body, f'.include "{header}"', f'.include "{netlist}"', ".end", ""])


def simulate(deck, folder, header, netlist):
    name = Path(deck).stem
    run = folder / f"{name}.sp"
    run.write_text(compose(deck, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = LOG_ERRORS.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise BenchError(f"{run.name}: ngspice failed ({reason}), see {log}")


def deck_parameters(deck, names):
    """Numbers of the deck's .param lines, in SI units."""
    values = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = value
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    result = {}
    for name in names:
        if name not in values:
            raise BenchError(f"{deck}: no .param {name}")
        match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", values[name])
        if not match:
            raise BenchError(f"{deck}: .param {name}={values[name]} is not a number")
        result[name] = float(match.group(1)) * scale.get(match.group(2), 1.0)
    return result


# column run
def column_windows(table, timing):
    """Each window's times and levels from the column run; times from its current step's start."""
    time = table["time"]
    vdd = float(np.median(table["v(samp)"][time < timing["tw0"]]))
    windows = []
    for index in range(COLUMN_WINDOWS):
        start = timing[f"tw{index}"]
        step = start + timing["dnom"]
        reset_open = crossing(time, table["v(xtop.xcol.rst)"] / vdd, 0.5, start - 5e-9)
        hold_close = crossing(time, table["v(xtop.xcol.hold)"] / vdd, 0.5, step + 50e-9, falling=False)
        adc_open = crossing(time, table["v(samp)"] / vdd, 0.5, step + 50e-9)
        reset_again = crossing(time, table["v(xtop.xcol.rst)"] / vdd, 0.5, step + 50e-9, falling=False)

        # HOLD is only worth reading on a held node that the ADC has let go of
        if not hold_close < adc_open < step + HOLD_AT < reset_again:
            raise BenchError(f"window {index}: the hold gate at {hold_close:g} s, the ADC switch at {adc_open:g} s, "
                             f"the read at {step + HOLD_AT:g} s and the next reset at {reset_again:g} s are out of order")

        def vout(at, step=step):
            return sample(time, table["v(vout)"], step + at) - sample(time, table["v(vref)"], step + at)

        vref = sample(time, table["v(vref)"], step + HOLD_AT)
        windows.append({
            "open": reset_open - step,
            "close": hold_close - step,
            "adc": adc_open - step,
            "level": ramp_end(vout, hold_close - step),
            "hold": sample(time, table["v(hold)"], step + HOLD_AT) - vref,
            "vout": vout,
        })
    return windows


def ramp_end(vout, close):
    """VOUT - VREF at the hold gate's crossing, on the line through VOUT's ramp before it.

    The steering switches move VOUT within a fraction of a nanosecond of the crossing, and the
    table's points straddle that step, so a reading at the crossing itself would take an
    arbitrary part of it. The whole step belongs to the end-of-window error."""
    times = np.linspace(close - RAMP_SPAN[0], close - RAMP_SPAN[1], 13)
    line = np.polynomial.Polynomial.fit(times, [vout(at) for at in times], 1)
    return float(line(close))


def end_curve(windows):
    """HOLD less VOUT's ramp at the hold gate's crossing, against that level, levels rising."""
    levels = np.array([window["level"] for window in windows])
    errors = np.array([window["hold"] for window in windows]) - levels
    order = np.argsort(levels)
    levels, errors = levels[order], errors[order]
    if not np.all(np.diff(levels) > 1e-3):
        raise BenchError("two windows end at the same level")
    return levels, errors


def node_parameters(windows, test_current):
    """The node's charge curve and the reset's pedestal, from windows 0 to 2.

    The rest window is taken from each test window, so the offset's drift and the pedestal drop
    out and what is left is the test current's charge against the voltage that it made."""
    rest, falling, rising = windows[:3]
    times = np.arange(SLOPE_START, SLOPE_STOP, 0.5e-9)
    delivered = test_current * (times - 0.5e-9)
    swing_fall = np.array([falling["vout"](t) - rest["vout"](t) for t in times])
    swing_rise = np.array([rising["vout"](t) - rest["vout"](t) for t in times])
    voltage = np.concatenate((swing_fall[::-1], [0.0], swing_rise))
    stored = np.concatenate((-delivered[::-1], [0.0], delivered))

    # a smooth curve over the measured span
    fit = np.polynomial.Polynomial.fit(voltage, stored, 4)
    grid = np.linspace(voltage.min(), voltage.max(), 81)
    curve = fit(grid)
    if not np.all(np.diff(curve) > 0):
        raise BenchError("the node's charge does not rise with its voltage")
    residual = np.max(np.abs(fit(voltage) - stored)) / np.max(np.abs(stored))
    if residual > 2e-3:
        raise BenchError(f"the node's charge curve fits to {residual:.1e} of its span only")

    # the reset's pedestal, with the offset's drift over the first few ns taken out
    drift = (rest["vout"](SLOPE_STOP) - rest["vout"](SLOPE_START)) / (SLOPE_STOP - SLOPE_START)
    pedestal = rest["vout"](PEDESTAL_AT) - drift * PEDESTAL_AT
    return grid, curve, pedestal


# inl run
def inl_windows(table, schedule=Schedule()):
    """The inl run's windows, from its reset gate's fall to its hold gate's rise, each timed from
    its own current step."""
    opened, held = inl_post.gate_edges(table, schedule)
    steps = [schedule.window_start(index) for index in range(len(schedule.inputs))]
    return [model.Window(open=start - step, close=end - step) for start, end, step in zip(opened, held, steps)]


def inl_comparison(p, table, schedule=Schedule()):
    """The inl bench's inputs and outputs, and the model's outputs for the same windows."""
    inputs = np.array(schedule.inputs)
    outputs, _ = inl_post.end_of_window(table, schedule)
    predicted = np.array([float(model.end_of_window(p, ix, window))
                          for ix, window in zip(inputs, inl_windows(table, schedule))])
    return inputs, outputs, predicted


# Each group runs in order in one process at a time, and the groups run side by side. The column
# deck and the inl deck take about three minutes each, the block decks together under one.
DECK_GROUPS = (("model_dc.sp", "model_step.sp", "noise.sp"), ("model_column.sp",))
INL_DECK = "inl.sp"


def simulate_all(groups, folder, header, netlist):
    """Every deck of every group; the first failure is raised once all have ended."""
    def run(group):
        for deck in group:
            simulate(BENCHES / deck, folder, header, netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        for done in [pool.submit(run, group) for group in groups]:
            done.result()


def evaluate(folder, corner, temp_c, with_inl=False):
    """The model's parameters from the block runs in folder, its predictions and the agreement,
    and with_inl its INL against the inl deck's run in the same folder."""
    dc = read_table(folder / "model_dc.txt", ["iz"])
    steps = {}
    for amplitude in STEP_AMPLITUDES:
        table = read_table(folder / f"model_step_{amplitude}", ["iz"])
        steps[amplitude] = table
    step_time = np.arange(0.0, STEP_SPAN, STEP_GRID)
    step_current = {}
    for amplitude, table in steps.items():
        if table["time"][-1] < STEP_START + STEP_SPAN:
            raise BenchError(f"the {amplitude} step run ends at {table['time'][-1]:g} s")
        step_current[float(amplitude.replace("u", "e-6"))] = np.interp(step_time, table["time"] - STEP_START, table["iz"])
    spectrum = read_table(folder / "noise_spectrum.txt", [SPECTRUM])

    timing = deck_parameters(BENCHES / "model_column.sp", ["dnom", "itest", *(f"tw{index}" for index in range(COLUMN_WINDOWS))])
    column = read_table(folder / "model_column.txt",
                        ["v(vout)", "v(hold)", "v(vref)", "v(samp)", "v(xtop.xcol.rst)", "v(xtop.xcol.hold)"])
    windows = column_windows(column, timing)
    node_voltage, node_charge, pedestal = node_parameters(windows, timing["itest"])
    levels, errors = end_curve([windows[index] for index in END_WINDOWS])

    p = model.Parameters(
        corner=corner, temp_c=temp_c,
        dc_input=next(iter(dc.values())),
        dc_current=dc["iz"],
        step_time=step_time, step_current=step_current,
        node_voltage=node_voltage, node_charge=node_charge, pedestal=pedestal,
        end_levels=levels, end_errors=errors,
        noise_frequency=next(iter(spectrum.values())), noise_density=spectrum[SPECTRUM])

    # the column at -8 and +8 uA: the model with each window's own times
    predicted, simulated = [], []
    for window, ix in ((windows[3], -8e-6), (windows[4], 8e-6)):
        timed = model.Window(open=window["open"], close=window["close"])
        predicted.append(float(model.end_of_window(p, ix, timed)))
        simulated.append(window["hold"])

    nominal = model.Window(open=windows[0]["open"], close=windows[0]["close"])

    figures = {
        "agree_pct": model.agreement_pct(predicted, simulated),
        "inl_model_pct": model.inl_pct(p, nominal, 21),
        "dr_db": model.dynamic_range_db(p, nominal),
        "eow_model_neg8_mv": predicted[0] * 1e3,
        "eow_column_neg8_mv": simulated[0] * 1e3,
        "eow_model_pos8_mv": predicted[1] * 1e3,
        "eow_column_pos8_mv": simulated[1] * 1e3,
        "inl_model_201_pct": model.inl_pct(p, nominal, 201),
        "noise_model_mv": model.noise(p) * 1e3,
        "offset_model_na": model.offset(p) * 1e9,
        "gain_neg8": model.gain(p, -8e-6),
        "gain_pos8": model.gain(p, 8e-6),
        "lag_neg8_pct": float(model.lag(p, np.array([-8e-6]), nominal)[0]) * 100,
        "lag_neg2_pct": float(model.lag(p, np.array([-2e-6]), nominal)[0]) * 100,
        "lag_pos2_pct": float(model.lag(p, np.array([2e-6]), nominal)[0]) * 100,
        "lag_pos8_pct": float(model.lag(p, np.array([8e-6]), nominal)[0]) * 100,
        "cnode_pf": model.node_capacitance(p) * 1e12,
        "cnode_low_pf": (node_charge[1] - node_charge[0]) / (node_voltage[1] - node_voltage[0]) * 1e12,
        "cnode_high_pf": (node_charge[-1] - node_charge[-2]) / (node_voltage[-1] - node_voltage[-2]) * 1e12,
        "pedestal_mv": pedestal * 1e3,
        "end_error_rest_mv": float(model.end_error(p, 0.0)) * 1e3,
        "end_error_low_mv": errors[0] * 1e3,
        "end_error_high_mv": errors[-1] * 1e3,
        "end_error_span_mv": float(np.ptp(errors)) * 1e3,
        "reset_open_ns": nominal.open * 1e9,
        "window_close_ns": nominal.close * 1e9,
        "adc_after_hold_ns": (windows[0]["adc"] - windows[0]["close"]) * 1e9,
        "column_op_fallback": operating_point_fallback(folder / "model_column.log"),
    }

    # the inl bench's 21 windows
    if with_inl:
        inl_table = read_table(folder / "inl.txt",
                               ["v(hold)", "v(vref)", inl_post.RESET_GATE, inl_post.HOLD_GATE, inl_post.DAC_GATE])
        inputs, outputs, inl_predicted = inl_comparison(p, inl_table)
        inl_bench = inl_post.inl_percent(inputs, outputs)
        inl_model = inl_post.inl_percent(inputs, inl_predicted)
        figures.update({
            "inl_bench_pct": inl_bench,
            "inl_model_on_bench_pct": inl_model,
            "model_inl_agreement_pct": abs(inl_model - inl_bench),
            "inl_curve_distance_pct": model.curve_distance_pct(inputs, inl_predicted, outputs),
            "inl_outputs_agree_pct": model.agreement_pct(inl_predicted, outputs),
            "inl_op_fallback": operating_point_fallback(folder / "inl.log"),
            "inl_dac_gate_drift_mv": inl_post.drift(inl_table) * 1e3,
        })
    return p, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inl", action="store_true", help="also run the inl deck and compare the model's INL with it")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, temp_c = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model bench: signoff's run environment is not set ({error})")
    try:
        simulate_all(DECK_GROUPS + (((INL_DECK,),) if arguments.inl else ()), folder, header, netlist)
        _, figures = evaluate(folder, corner, temp_c, with_inl=arguments.inl)
    except (BenchError, TraceError, model.ModelError) as error:
        sys.exit(f"model bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
