"""Draws the datasheet's INL plot from the inl bench tables of a signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# the project's root, so that `python3 doc/plots.py` finds the rubec package
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubec.inl_post import FULL_SCALE, RESET_GATE, end_of_window  # noqa: E402
from rubec.traces import read_table  # noqa: E402
from rubec.windows import Schedule  # noqa: E402

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/rubec", help="the signoff output folder")
    parser.add_argument("--label", default="", help="the run, as the plot names it")
    parser.add_argument("--netlists", required=True, help="what the run simulated, for example schematic or extracted")
    args = parser.parse_args()
    schedule = Schedule()
    inputs = np.array(schedule.inputs) * 1e6

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        table = read_table(Path(args.run) / "spec" / "inl" / corner / "inl.txt", ["v(hold)", "v(vref)", RESET_GATE])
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
    figure.suptitle(f"inl bench, {args.netlists}, {args.label}".rstrip(", "), fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "inl.png")


if __name__ == "__main__":
    main()
