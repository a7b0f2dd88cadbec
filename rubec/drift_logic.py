"""The drift bench's DC code search against the logic's trim, sample by sample, from two signoff runs."""

import argparse
import sys
from pathlib import Path

from .drift_post import search, sweep
from .traces import TraceError, read_figure


class RunError(ValueError):
    pass


def figures(path, names):
    """The named figures that a bench printed once each as `name = number`."""
    try:
        return {name: read_figure(path, name) for name in names}
    except TraceError as error:
        raise RunError(str(error)) from None


def compare(top_folder, drift_folder, corner, samples):
    """Per sample: the logic's code and its 1 us offset, the DC search's code, and the DC offset
    at the logic's own code."""
    rows = []
    for sample in range(1, samples + 1):
        logic = figures(Path(top_folder) / f"{corner}_sample_{sample}" / "run.log", ["code_final", "offset_trim_na"])
        try:
            currents = sweep(Path(drift_folder) / f"{corner}_sample_{sample}" / "drift_corner.txt")
        except TraceError as error:
            raise RunError(str(error)) from None
        code = int(round(logic["code_final"]))
        if not 0 <= code < len(currents):
            raise RunError(f"sample {sample}: code {code} is not a trim code")
        rows.append({
            "sample": sample,
            "code_logic": code,
            "code_dc": search(currents),
            "offset_logic_na": logic["offset_trim_na"],
            "offset_dc_na": abs(currents[code]) * 1e9,
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="the top bench's folder of a signoff sim run (OUT/spec/top)")
    parser.add_argument("drift", help="the drift bench's folder of a signoff sim run (OUT/spec/drift)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=10)
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.top, arguments.drift, arguments.corner, arguments.samples)
    except RunError as error:
        sys.exit(f"drift logic: {error}")
    print("| Sample | Code, logic | Code, DC search | Offset, logic 1 us (nA) | Offset, DC (nA) |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['sample']} | {row['code_logic']} | {row['code_dc']} | {row['offset_logic_na']:.2f} | {row['offset_dc_na']:.2f} |")
    code_gap = max(abs(row["code_logic"] - row["code_dc"]) for row in rows)
    offset_gap = max(abs(row["offset_logic_na"] - row["offset_dc_na"]) for row in rows)
    print(f"code_gap_lsb = {code_gap}")
    print(f"offset_gap_na = {offset_gap:.4g}")


if __name__ == "__main__":
    main()
