"""Types the datasheet's table of crossing runs from the values that `make crossings` leaves."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("ss_cold_3v6", "ff_hot_3v0", "ff_hot_3v6", "ss_bcs_hot", "ss_bcs_cold", "ff_wcs_hot", "ff_wcs_cold")
ROWS = (
    ("gain_min", "DC gain, least", "≥ 0.97"),
    ("gain_max", "DC gain, greatest", "≤ 1.03"),
    ("x_swing", "X movement (mV p-p)", "≤ 200"),
    ("bandwidth", "Bandwidth (MHz)", "≥ 10"),
    ("inl", "INL (% FS)", "≤ 0.5"),
    ("noise", "Noise, .noise estimate (mV rms)", "≤ 0.6"),
    ("bias_startup", "Bias after 100 ns / 1 ms ramps (µA)", "2.5 to 10"),
    ("comparator_offset_sigma", "Comparator offset sigma, 20 samples (mV)", "≤ 5"),
    ("dac_settling", "DAC code-32 settling at the MSB step, 1 µs / 1 ms ramps (nA)", "≤ 5"),
    ("trim_range", "DAC range (µA)", "≥ 0.75"),
    ("trim_step", "DAC step (nA)", "≤ 25 at tt"),
    ("trimmed_offset", "Trimmed offset, nominal (nA)", "≤ 50"),
    ("function", "End-of-window error after trim (% FS)", "≤ 20"),
    ("recovery", "Window after window, worst error (% FS)", "≤ 0.5"),
)
BEGIN = "<!-- crossings: typed by python3 doc/crossings_table.py; edit the script, not the table -->"
END = "<!-- end of crossings -->"


def read_values(path):
    values, netlists = {}, set()
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for record in reader:
            corner = record["where"].split(" ")[0].rstrip(",")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
            netlists.add(record.get("netlist") or "unstated")
    return values, netlists


def cell(numbers):
    if not numbers:
        return "not run"
    return " / ".join(f"{number:.5g}" for number in numbers)


def drawn_cells(config):
    """The cells that the sweep simulates from their extracted layout: every cell of [library] when it
    gives a layout, and each [[cell]] that gives its own (an empty layout takes the default away)."""
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    library = settings.get("library", {})
    drawn = list(library.get("cells", [])) if library.get("layout") else []
    for entry in settings.get("cell", []):
        name = entry["name"]
        if entry.get("layout") and name not in drawn:
            drawn.append(name)
        elif "layout" in entry and not entry["layout"] and name in drawn:
            drawn.remove(name)
    return drawn


def table(values, netlists, commit, drawn):
    extracted = ", ".join(drawn) if drawn else "none"
    lines = [
        BEGIN,
        f"`make crossings` on commit {commit}. Cells simulated from their extracted layout (capacitance only), "
        f"as the sweep's configuration sets: {extracted}; any other from its schematic. "
        f"The netlist column of signoff's values reads: {', '.join(sorted(netlists))}.",
        "",
        "| Figure | Limit | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for row, title, limit in ROWS:
        lines.append(f"| {title} | {limit} | " + " | ".join(cell(values.get((row, corner), [])) for corner in CORNERS) + " |")
    lines.append(END)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="?", default=Path("build/crossings/spec/values.csv"))
    parser.add_argument("--commit", required=True)
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--config", type=Path, default=Path("sweeps/crossings.toml"))
    args = parser.parse_args(argv)
    text = args.datasheet.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.datasheet}: no crossings table to replace")
    args.datasheet.write_text(pattern.sub(lambda _: table(*read_values(args.values), args.commit, drawn_cells(args.config)), text))


if __name__ == "__main__":
    main()
