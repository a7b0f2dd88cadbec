"""Icarus bench and reset test of the trim logic, run on the model's column."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .model import trim_column

RTL = "rtl/rubec_trim.sv"
SEED = 1

# top, source, printed figures, and the prefix of the lines that its first figure counts
BENCH = ("rubec_trim_tb", "tb/rubec_trim_tb.sv", ("failures", "checks"), "FAIL ")
RESET_TEST = ("rubec_trim_reset_tb", "tb/rubec_trim_reset_tb.sv", ("reset_x",), "UNKNOWN ")

FINISH = re.compile(r": \$finish called at \d+")


class BenchError(RuntimeError):
    """A bench that did not build, run to its end or report as it should."""


def plusargs(column, seed=SEED):
    """The column's numbers as the bench's plusargs, in SI units."""
    reals = {
        "c_node": column.c_node,
        "trim_window": column.trim_window,
        "dac_lsb": column.dac_lsb,
        "comparator_reference": column.comparator_reference,
        "comparator_sigma": column.comparator_sigma,
    }
    for name, value in reals.items():
        value = float(value)
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "comparator_sigma"):
            raise BenchError(f"model number {name} is {value!r}, not a positive finite value")
    zero_code = column.dac_zero_code
    if isinstance(zero_code, bool) or not isinstance(zero_code, int) or not 1 <= zero_code <= 63:
        raise BenchError(f"model number dac_zero_code is {zero_code!r}, not a code from 1 to 63")
    return [f"+{name}={float(value)!r}" for name, value in reals.items()] + [f"+dac_zero_code={zero_code}", f"+seed={seed}"]


def summary(text, names):
    """Each named figure, printed exactly once as 'name = N' and followed by the end of the run."""
    lines = text.splitlines()
    values, last = {}, -1
    for number, line in enumerate(lines):
        name = re.match(r"\s*(\w+)", line)
        if not name or name.group(1) not in names:
            continue
        name = name.group(1)
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = int(match.group(1))
        last = number
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no {', '.join(missing)} printed")
    if not any(FINISH.search(line) for line in lines[last + 1:]):
        raise BenchError("the bench did not reach $finish after its figures")
    return values


def marked_lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def counted(text, names, prefix):
    """Figures of one bench, whose first must equal the number of lines that start with prefix."""
    values = summary(text, names)
    lines = marked_lines(text, prefix)
    if len(lines) != values[names[0]]:
        raise BenchError(f"{len(lines)} lines start with {prefix.strip()!r} against a count of {values[names[0]]} in {names[0]}")
    return values, lines


def run_bench(root, work, bench, arguments=()):
    """Compiles one bench with the RTL, runs it in work and returns its figures and its marked lines."""
    top, source, names, prefix = bench
    sources = [Path(root) / RTL, Path(root) / source]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    program = Path(work) / f"{top}.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    (Path(work) / f"{top}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {source} (exit {build.returncode}):\n{build.stderr.strip()}")
    if build.stderr.strip():
        print(build.stderr.strip(), file=sys.stderr)

    run = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=work, capture_output=True, text=True)
    (Path(work) / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise BenchError(f"vvp failed on {top} (exit {run.returncode}):\n{tail}")
    return counted(run.stdout, names, prefix)


def run_all(root, work, column):
    figures = {}
    for bench, arguments in ((BENCH, plusargs(column)), (RESET_TEST, ())):
        values, lines = run_bench(root, work, bench, arguments)
        for line in lines:
            print(line)
        figures.update(values)
    return figures


def main():
    root = Path.cwd()
    column = trim_column()
    try:
        if os.environ.get("SIGNOFF_DIR"):
            figures = run_all(root, Path(os.environ["SIGNOFF_DIR"]), column)
        else:
            with tempfile.TemporaryDirectory(prefix="rubec_rtl_") as work:
                figures = run_all(root, Path(work), column)
    except (BenchError, OSError) as error:
        sys.exit(f"rtl bench: {error}")
    for name in ("failures", "checks", "reset_x"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
