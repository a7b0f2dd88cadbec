import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rubec import rtl_bench
from rubec.model import trim_column
from rubec.rtl_bench import BENCH, RESET_TEST, BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def project_copy(tmp_path, trim="rtl/rubec_trim.sv", benches=()):
    """A folder laid out like the project, with the given RTL and bench files."""
    (tmp_path / "rtl").mkdir(parents=True)
    (tmp_path / "tb").mkdir()
    shutil.copy(ROOT / trim, tmp_path / "rtl" / "rubec_trim.sv")
    for source, name in benches:
        shutil.copy(source, tmp_path / "tb" / name)
    return tmp_path


def run_runner(cwd, work):
    env = dict(os.environ, SIGNOFF_DIR=str(work), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "rubec.rtl_bench"], cwd=cwd, env=env, capture_output=True, text=True)


# parsing

def test_good_output_gives_its_figures_and_failing_lines():
    values, lines = rtl_bench.counted(case("rtl_good.txt"), BENCH[2], BENCH[3])
    assert values == {"failures": 2, "checks": 2084}
    assert len(lines) == 2 and lines[1] == "FAIL coverage: no trim ended on code 12"


def test_reset_output_counts_unknown_bits():
    values, lines = rtl_bench.counted(case("rtl_reset.txt"), RESET_TEST[2], RESET_TEST[3])
    assert values == {"reset_x": 2}
    assert lines[1].startswith("UNKNOWN int_rst")


@pytest.mark.parametrize("name, message", [
    ("rtl_garbled.txt", "garbled"),
    ("rtl_missing.txt", "no checks"),
    ("rtl_duplicated.txt", "twice"),
    ("rtl_unfinished.txt", "did not reach"),
    ("rtl_miscounted.txt", "against a count of 3"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(BenchError, match=message):
        rtl_bench.counted(case(name), BENCH[2], BENCH[3])


def test_figures_of_the_other_bench_are_not_taken():
    with pytest.raises(BenchError, match="no reset_x"):
        rtl_bench.summary(case("rtl_good.txt"), RESET_TEST[2])


# model numbers

def test_plusargs_carry_the_model_numbers():
    arguments = rtl_bench.plusargs(trim_column())
    assert arguments == ["+c_node=1.25e-12", "+trim_window=2e-06", "+dac_lsb=2.49e-08", "+comparator_reference=0.02",
                         "+comparator_sigma=0.004", "+dac_zero_code=32", "+seed=1"]
    other = dataclasses.replace(trim_column(), c_node=2.5e-12, dac_lsb=12.35e-9)
    assert rtl_bench.plusargs(other)[:3] == ["+c_node=2.5e-12", "+trim_window=2e-06", "+dac_lsb=1.235e-08"]


@pytest.mark.parametrize("change", [{"c_node": -1.25e-12}, {"dac_lsb": 0.0}, {"trim_window": math.nan},
                                    {"dac_zero_code": 0}, {"dac_zero_code": 32.0}])
def test_bad_model_numbers_fail(change):
    with pytest.raises(BenchError):
        rtl_bench.plusargs(dataclasses.replace(trim_column(), **change))


# runs

def test_runner_on_the_project(tmp_path):
    result = run_runner(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert sorted(figures) == ["checks", "failures", "reset_x"]
    assert int(figures["checks"]) >= 64
    assert int(figures["reset_x"]) == 0
    assert int(figures["failures"]) == 0, result.stdout


def test_window_that_the_logic_does_not_make_is_caught(tmp_path):
    column = dataclasses.replace(trim_column(), trim_window=4e-6)
    values, _ = rtl_bench.run_bench(ROOT, tmp_path, BENCH, rtl_bench.plusargs(column))
    assert values["failures"] > 0


HOLD_LINE = "assign int_hold = rst_n && !busy && !win && !clr;"


def project_with_hold(tmp_path, hold_line):
    """The project's RTL and both benches, with int_hold decoded by hold_line."""
    project = project_copy(tmp_path / "project", benches=[(ROOT / BENCH[1], "rubec_trim_tb.sv"),
                                                          (ROOT / RESET_TEST[1], "rubec_trim_reset_tb.sv")])
    trim = project / "rtl" / "rubec_trim.sv"
    text = trim.read_text()
    assert text.count(HOLD_LINE) == 1, "the int_hold decode is no longer one line in rtl/rubec_trim.sv"
    trim.write_text(text.replace(HOLD_LINE, hold_line))
    (tmp_path / "work").mkdir()
    return project, tmp_path / "work"


def test_hold_raised_during_a_trim_is_caught(tmp_path):
    project, work = project_with_hold(tmp_path, "assign int_hold = rst_n && !win && !clr;")
    values, lines = rtl_bench.run_bench(project, work, BENCH, rtl_bench.plusargs(trim_column()))
    assert values["failures"] > 0
    assert any("int_hold" in line for line in lines)


def test_hold_left_to_its_inputs_in_reset_is_caught(tmp_path):
    project, work = project_with_hold(tmp_path, "assign int_hold = !busy && !win && !clr;")
    values, lines = rtl_bench.run_bench(project, work, RESET_TEST)
    assert values["reset_x"] == 1 and lines[0].startswith("UNKNOWN int_hold")


def test_rtl_that_does_not_compile_fails(tmp_path):
    project = project_copy(tmp_path / "project", CASES / "rtl_broken_trim.sv",
                           [(ROOT / BENCH[1], "rubec_trim_tb.sv"), (ROOT / RESET_TEST[1], "rubec_trim_reset_tb.sv")])
    (tmp_path / "work").mkdir()
    result = run_runner(project, tmp_path / "work")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr and "failures" not in result.stdout


def test_missing_bench_fails(tmp_path):
    project = project_copy(tmp_path / "project", benches=[(ROOT / BENCH[1], "rubec_trim_tb.sv")])
    (tmp_path / "work").mkdir()
    result = run_runner(project, tmp_path / "work")
    assert result.returncode != 0 and "rubec_trim_reset_tb.sv: no such file" in result.stderr


def test_bench_that_stops_with_an_error_fails(tmp_path):
    project = project_copy(tmp_path, benches=[(CASES / "rtl_fatal_tb.sv", "rtl_fatal_tb.sv")])
    with pytest.raises(BenchError, match="vvp failed"):
        rtl_bench.run_bench(project, tmp_path, ("rtl_fatal_tb", "tb/rtl_fatal_tb.sv", BENCH[2], BENCH[3]))


def test_bench_that_never_finishes_fails(tmp_path):
    project = project_copy(tmp_path, benches=[(CASES / "rtl_no_finish_tb.sv", "rtl_no_finish_tb.sv")])
    with pytest.raises(BenchError, match="did not reach"):
        rtl_bench.run_bench(project, tmp_path, ("rtl_no_finish_tb", "tb/rtl_no_finish_tb.sv", BENCH[2], BENCH[3]))
