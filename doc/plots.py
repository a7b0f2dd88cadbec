"""Draws the datasheet's plots: INL, the conveyor's step response, the trim's code, the noise spectrum and the budget's trade."""

import argparse
import dataclasses
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# the project's root, so that `python3 doc/plots.py` finds the rubec package
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubec.budget import Design, budget  # noqa: E402
from rubec.inl_post import FULL_SCALE, HOLD_GATE, RESET_GATE, end_of_window  # noqa: E402
from rubec.model_bench import STEP_AMPLITUDES, STEP_START  # noqa: E402
from rubec.noise_post import SPECTRUM, read_capacitance, running_noise  # noqa: E402
from rubec.traces import TraceError, read_figure, read_table  # noqa: E402
from rubec.windows import WINDOW, Schedule  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")

CODE_BITS = tuple(f"v(code{bit})" for bit in range(6))
STROBE = "v(xtop.xcol.strobe)"
TRIM_TRACES = ("v(vdd)", "v(vddl)", "v(vout)", "v(vref)", *CODE_BITS, "v(done)", RESET_GATE, STROBE)
TRIM_SPAN = (6.3e-6, 41.3e-6)
CODE_READ = 39.1e-6    # where the top bench reads code_final
VCMP_BELOW_VREF = 20e-3

TRADE_AREAS_UM2 = (10, 20, 30, 40, 50, 60, 70, 80)
TRADE_RATIOS = (1.0, 1.25, 1.5, 1.75, 2.0)
TRADE_FIGURES = (
    ("untrimmed_sigma_na", "Untrimmed offset sigma (nA)"),
    ("lag_inl_pct", "Lag INL (% FS)"),
    ("noise_mv", "Noise (mV rms)"),
)


# reading a run
def read_pairs(path, names):
    """The named vectors of a wrdata file written without wr_singlescale or wr_vecnames.

    ngspice then writes each vector as a pair of columns, its scale and its value, in the order of
    the wrdata line, with no header, so names must list the vectors exactly as that line does."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows of data")
    width = 2 * len(names)
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise TraceError(f"{path}: row {number} has {len(row)} columns, not {width} for {len(names)} vectors")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise TraceError(f"{path}: a row is not numbers: {error}") from None
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]):
        raise TraceError(f"{path}: the vectors do not share one scale")
    if not np.all(np.diff(scale) > 0):
        raise TraceError(f"{path}: the scale does not rise strictly")
    table = {"time": scale}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return table


def trim_code(table):
    """The trim code at each time point, each bit high above half of VDDL."""
    half = table["v(vddl)"] / 2
    code = np.zeros(len(table["time"]), dtype=int)
    for bit, name in enumerate(CODE_BITS):
        code += (table[name] > half).astype(int) << bit
    return code


def rising_edges(time, values, level):
    """Every time at which values rise through level, interpolated."""
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    return time[edges] + (level - values[edges]) * (time[edges + 1] - time[edges]) / (values[edges + 1] - values[edges])


def trim_steps(table, span=TRIM_SPAN):
    """Strobe times inside span, each with the code and VOUT - VREF just before it."""
    strobes = rising_edges(table["time"], table[STROBE] - 0.5 * table["v(vdd)"], 0.0)
    strobes = strobes[(strobes > span[0]) & (strobes < span[1])]
    code = trim_code(table)
    before = np.searchsorted(table["time"], strobes) - 1
    output = table["v(vout)"] - table["v(vref)"]
    return [(float(at), int(code[index]), float(np.interp(at, table["time"], output)))
            for at, index in zip(strobes, before)]


def trade(areas_um2=TRADE_AREAS_UM2, ratios=TRADE_RATIOS, design=Design()):
    """Budget figures at tt for every mirror gate area and IQ / IB, as {(area_um2, ratio): result}."""
    return {(area, ratio): budget(dataclasses.replace(design, mirror_area=area * 1e-12, iq_ratio=ratio))
            for area in areas_um2 for ratio in ratios}


# plots
def title(bench, netlists, label):
    return ", ".join(part for part in (bench, netlists, label) if part)


def draw_inl(args):
    schedule = Schedule()
    inputs = np.array(schedule.inputs) * 1e6

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        table = read_table(Path(args.run) / "spec" / "inl" / corner / "inl.txt", ["v(hold)", "v(vref)", RESET_GATE, HOLD_GATE])
        outputs, _ = end_of_window(table, schedule)
        line = outputs[0] + (outputs[-1] - outputs[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
        transfer.plot(inputs, outputs, marker=".", label=corner)
        error.plot(inputs, (outputs - line) / FULL_SCALE * 100, marker=".", label=corner)

    transfer.set(xlabel="Ix (uA)", ylabel="VOUT - VREF (V)", title="End-of-window output")
    error.set(xlabel="Ix (uA)", ylabel="% FS", title="Distance from end-point line")
    error.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    error.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    for axes in (transfer, error):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(title("inl bench", args.netlists, args.label), fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "inl.png")


def draw_step(args):
    folder = Path(args.run) / "spec" / "model" / "tt"
    dc = read_table(folder / "model_dc.txt", ["iz"])
    offset = float(np.interp(0.0, next(iter(dc.values())), dc["iz"]))

    figure, (currents, shortfall) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for amplitude in STEP_AMPLITUDES:
        table = read_table(folder / f"model_step_{amplitude}", ["iz"])
        time = (table["time"] - STEP_START) * 1e9
        signal = float(amplitude.replace("u", "e-6"))
        settled = (table["iz"] - offset) / signal
        currents.plot(time, settled, linewidth=1.0, label=f"{amplitude}A")
        shortfall.semilogy(time[time > 1], np.abs(1 - settled[time > 1]), linewidth=1.0, label=f"{amplitude}A")
    currents.set(xlabel="time after the step (ns)", ylabel="(Iz - Iz(0)) / Ix", title="Conveyed current", xlim=(-5, 100))
    shortfall.set(xlabel="time after the step (ns)", ylabel="|1 - (Iz - Iz(0)) / Ix|", title="Distance from the DC value", xlim=(0, 100), ylim=(1e-5, 2))
    for axes in (currents, shortfall):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
        axes.title.set_size(9)
    figure.suptitle(title("model bench step runs, tt, Z held at VREF", args.netlists, args.label), fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "step.png")


def draw_trim(args):
    folder = Path(args.run) / "spec" / "top" / "tt"
    table = read_pairs(folder / "trim_trace.txt", TRIM_TRACES)
    steps = trim_steps(table)
    if len(steps) != 6:
        raise TraceError(f"{folder}: {len(steps)} strobes between {TRIM_SPAN[0] * 1e6:g} and {TRIM_SPAN[1] * 1e6:g} us, not the trim's six")

    # the decoded code must be the one that the bench printed
    code = trim_code(table)
    final = int(code[np.searchsorted(table["time"], CODE_READ)])
    printed = read_figure(folder / "run.log", "code_final")
    if final != printed:
        raise TraceError(f"{folder}: code {final} at {CODE_READ * 1e6:g} us, but the bench printed code_final = {printed:g}")

    inside = (table["time"] >= TRIM_SPAN[0]) & (table["time"] <= TRIM_SPAN[1])
    time = table["time"][inside] * 1e6
    output = (table["v(vout)"] - table["v(vref)"])[inside] * 1e3

    figure, (codes, volts) = plt.subplots(2, 1, figsize=(8, 3.2), dpi=100, sharex=True)
    codes.step(time, code[inside], where="post", linewidth=1.0)
    for at, trial, _ in steps:
        codes.plot(at * 1e6, trial, "o", color="tab:red", markersize=3)
    codes.annotate(f"code {final}", (CODE_READ * 1e6, final), xytext=(4, 4), textcoords="offset points", fontsize=7)
    codes.set(ylabel="code", ylim=(-2, 66), yticks=(0, 16, 32, 48, 64))

    volts.plot(time, output, linewidth=0.8)
    volts.plot([at * 1e6 for at, _, _ in steps], [value * 1e3 for *_, value in steps], "o", color="tab:red",
               markersize=3, label="strobe")
    volts.axhline(-VCMP_BELOW_VREF * 1e3, color="grey", linestyle="--", linewidth=0.8, label="VCMP")
    volts.set(xlabel="time (us)", ylabel="VOUT - VREF (mV)", xlim=(TRIM_SPAN[0] * 1e6, TRIM_SPAN[1] * 1e6))
    volts.legend(fontsize=7, loc="lower right")
    for axes in (codes, volts):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    codes.yaxis.label.set_size(8)
    volts.yaxis.label.set_size(8)
    volts.xaxis.label.set_size(8)
    figure.suptitle(title("top bench, tt", args.netlists, args.label), fontsize=9)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(PLOTS / "trim.png")


def draw_noise(args):
    folder = Path(args.run) / "spec" / "noise" / "tt"
    table = read_table(folder / "noise_spectrum.txt", [SPECTRUM])
    frequency, density = table["frequency"], table[SPECTRUM]
    capacitance = read_capacitance(folder / "noise_cnode.txt")
    total = read_figure(folder / "post.log", "vout_rms_mv")
    grid, cumulative = running_noise(frequency, density, capacitance)
    current_mv = cumulative[-1] * 1e3
    if not current_mv < total:
        raise TraceError(f"{folder}: the current noise alone ({current_mv:.4g} mV) is not below the bench's {total:g} mV")
    shown = np.unique(np.geomspace(1, len(grid), 20_000).astype(int) - 1)
    weighted = np.sqrt(np.exp(np.interp(np.log(grid[shown]), np.log(frequency), np.log(density**2))))
    weighted *= np.abs(np.sinc(grid[shown] * WINDOW))

    figure, (spectrum, running) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    spectrum.loglog(grid[shown], weighted, linewidth=0.4, color="tab:orange", label="Iz weighted by |sinc(pi f T)|, T = 100 ns")
    spectrum.loglog(frequency, density, marker=".", markersize=3, linewidth=1.0, color="tab:blue", label="Iz")
    spectrum.set(xlabel="f (Hz)", ylabel="A/sqrt(Hz)", title="Output current noise density",
                 ylim=(max(density.min() / 1e3, weighted.max() / 1e6), density.max() * 3))
    spectrum.legend(fontsize=7, loc="lower left")

    running.semilogx(grid[shown], cumulative[shown] * 1e3, label=f"Iz over one window, {current_mv:.3f} mV")
    running.axhline(total, color="grey", linestyle="--", linewidth=0.8, label=f"with reset kT/C, {total:.3f} mV")
    running.set(xlabel="f (Hz)", ylabel="mV rms", title="End-of-window noise up to f", ylim=(0, total * 1.15))
    running.legend(fontsize=7, loc="upper left")
    for axes in (spectrum, running):
        axes.grid(True, which="major", linewidth=0.3)
        axes.title.set_size(9)
    figure.suptitle(title("noise bench, tt, .noise estimate", args.netlists, args.label), fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "noise.png")


def trade_table(results, chosen):
    """Markdown rows: the area sweep at the chosen IQ / IB, then the IQ / IB sweep at the chosen area."""
    area, ratio = chosen
    lines = ["| Mirror gate area (um^2) | IQ / IB | " + " | ".join(name for _, name in TRADE_FIGURES) + " |",
             "|---|---|" + "---|" * len(TRADE_FIGURES)]
    keys = [(each, ratio) for each in TRADE_AREAS_UM2] + [(area, each) for each in TRADE_RATIOS if each != ratio]
    for key in keys:
        mark = " (chosen)" if key == chosen else ""
        values = " | ".join(f"{results[key][figure]:.3g}" for figure, _ in TRADE_FIGURES)
        lines.append(f"| {key[0]:g}{mark} | {key[1]:g} | {values} |")
    return "\n".join(lines)


def draw_trade(args):
    design = Design()
    chosen = (round(design.mirror_area * 1e12, 6), design.iq_ratio)
    results = trade(design=design)
    if chosen not in results:
        raise TraceError(f"the chosen point {chosen} is not on the sweep")

    figure, panels = plt.subplots(1, 3, figsize=(8, 3.2), dpi=100)
    for axes, (figure_name, label) in zip(panels, TRADE_FIGURES):
        for ratio in TRADE_RATIOS:
            values = [results[(area, ratio)][figure_name] for area in TRADE_AREAS_UM2]
            axes.plot(TRADE_AREAS_UM2, values, marker=".", linewidth=1.0, label=f"IQ/IB {ratio:g}")
        axes.plot(chosen[0], results[chosen][figure_name], "*", color="black", markersize=10, label="chosen")
        axes.set(xlabel="mirror gate area (um^2)", title=label)
        axes.title.set_size(9)
        axes.xaxis.label.set_size(8)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    panels[0].legend(fontsize=6)
    figure.suptitle("budget at tt (square law), the equations of python3 -m rubec.budget, not a simulation", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "trade.png")
    print(trade_table(results, chosen))


def parser():
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)
    for name, draw, about in (("inl", draw_inl, "INL at four corners from the inl bench"),
                              ("step", draw_step, "the conveyor's step response from the model bench at tt"),
                              ("trim", draw_trim, "trim code over time from the top bench at tt"),
                              ("noise", draw_noise, "output current noise from the noise bench at tt")):
        plot = plots.add_parser(name, help=about)
        plot.add_argument("run", nargs="?", default="build/signoff/rubec", help="the signoff output folder")
        plot.add_argument("--label", default="", help="the run, as the plot names it")
        plot.add_argument("--netlists", required=True, help="what the run simulated, for example schematic or extracted")
        plot.set_defaults(draw=draw)
    plots.add_parser("trade", help="the budget's trade of mirror area and IQ / IB").set_defaults(draw=draw_trade)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # a bare run folder still draws the INL plot
    if argv and argv[0] not in ("inl", "step", "trim", "noise", "trade", "-h", "--help"):
        argv = ["inl", *argv]
    args = parser().parse_args(argv)
    try:
        args.draw(args)
    except TraceError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
