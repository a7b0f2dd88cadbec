import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rubec import budget, noise_post
from rubec.traces import TraceError

ROOT = Path(__file__).parent.parent

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

VDD, VDDL = 3.3, 1.2


def write_pairs(path, time, columns):
    """A wrdata file as ngspice writes it without wr_singlescale: scale and value for each vector."""
    rows = np.column_stack([part for values in columns for part in (time, values)])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def trim_trace(path, codes, strobes, vddl=VDDL):
    """A trace holding each code from its time on, with a 100 ns strobe pulse at each strobe time."""
    time = np.arange(0.0, 56e-6, 10e-9)
    code = np.zeros(len(time), dtype=int)
    for start, value in codes:
        code[time >= start] = value
    strobe = np.zeros_like(time)
    for at in strobes:
        strobe[(time >= at) & (time < at + 100e-9)] = VDD
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(vddl)": np.full_like(time, vddl),
        "v(vout)": 1.5 + 1e-3 * time / 1e-6,
        "v(vref)": np.full_like(time, 1.5),
        **{f"v(code{bit})": vddl * ((code >> bit) & 1) for bit in range(6)},
        "v(done)": np.zeros_like(time),
        "v(xtop.xcol.rst)": np.zeros_like(time),
        "v(xtop.xcol.strobe)": strobe,
    }
    return write_pairs(path, time, [columns[name] for name in plots.TRIM_TRACES])


# reading wrdata pairs
def test_pairs_are_read_in_the_order_of_the_line(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    path = write_pairs(tmp_path / "trace.txt", time, [np.array([1.0, 2.0, 3.0]), np.array([-1.0, 0.5, 7.0])])
    table = plots.read_pairs(path, ["v(a)", "v(b)"])
    assert table["time"] == pytest.approx(time)
    assert table["v(a)"] == pytest.approx([1.0, 2.0, 3.0])
    assert table["v(b)"] == pytest.approx([-1.0, 0.5, 7.0])
    swapped = plots.read_pairs(path, ["v(b)", "v(a)"])
    assert swapped["v(b)"] == pytest.approx([1.0, 2.0, 3.0])


def test_pairs_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(TraceError, match="no such file"):
        plots.read_pairs(tmp_path / "absent.txt", ["v(a)"])
    path = write_pairs(tmp_path / "trace.txt", np.array([0.0, 1e-9, 2e-9]), [np.ones(3), np.ones(3)])
    with pytest.raises(TraceError, match="columns"):
        plots.read_pairs(path, ["v(a)", "v(b)", "v(c)"])
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join([lines[0], lines[1][:20], lines[2]]) + "\n")
    with pytest.raises(TraceError, match="row 2"):
        plots.read_pairs(tmp_path / "short.txt", ["v(a)", "v(b)"])
    (tmp_path / "text.txt").write_text(lines[0] + "\n" + lines[1].replace("e-09", "e-O9", 1) + "\n")
    with pytest.raises(TraceError, match="not numbers"):
        plots.read_pairs(tmp_path / "text.txt", ["v(a)", "v(b)"])


def test_pairs_must_share_one_scale(tmp_path):
    rows = np.array([[0.0, 1.0, 0.0, 2.0], [1e-9, 1.0, 2e-9, 2.0], [2e-9, 1.0, 3e-9, 2.0]])
    np.savetxt(tmp_path / "trace.txt", rows)
    with pytest.raises(TraceError, match="one scale"):
        plots.read_pairs(tmp_path / "trace.txt", ["v(a)", "v(b)"])


# printed figures
def test_figure_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_trim_na = 8.84\ncode_final = 27\n")
    assert plots.read_figure(log, "code_final") == 27
    assert plots.read_figure(log, "offset_trim_na") == pytest.approx(8.84)
    with pytest.raises(TraceError, match="0 times"):
        plots.read_figure(log, "eow_err_pct")
    log.write_text("code_final = 27\ncode_final = 28\n")
    with pytest.raises(TraceError, match="2 times"):
        plots.read_figure(log, "code_final")
    log.write_text("code_final = nan?\n")
    with pytest.raises(TraceError, match="not a number"):
        plots.read_figure(log, "code_final")


# trim code
def test_code_bits_are_weighted_from_code0(tmp_path):
    path = trim_trace(tmp_path / "trace.txt", [(0.0, 1), (10e-6, 32), (20e-6, 0b101101)], [])
    table = plots.read_pairs(path, plots.TRIM_TRACES)
    code = plots.trim_code(table)
    assert code[np.searchsorted(table["time"], 5e-6)] == 1
    assert code[np.searchsorted(table["time"], 15e-6)] == 32
    assert code[np.searchsorted(table["time"], 25e-6)] == 45


def test_code_bits_switch_at_half_of_vddl():
    time = np.arange(3.0)
    table = {"time": time, "v(vddl)": np.full(3, VDDL)}
    table.update({name: np.zeros(3) for name in plots.CODE_BITS})
    table["v(code5)"] = np.array([0.45, 0.55, 0.9]) * VDDL
    assert list(plots.trim_code(table)) == [0, 32, 32]
    table["v(vddl)"] = np.full(3, 2 * VDDL)
    assert list(plots.trim_code(table)) == [0, 0, 0]


def test_steps_are_read_at_the_strobes_rising_edges(tmp_path):
    strobes = [10.8e-6, 15.8e-6, 20.8e-6, 25.8e-6, 30.8e-6, 35.8e-6]
    codes = [(0.0, 32), (11.3e-6, 16), (16.3e-6, 24), (21.3e-6, 28), (26.3e-6, 26), (31.3e-6, 27), (36.3e-6, 27)]
    path = trim_trace(tmp_path / "trace.txt", codes, [3e-6, *strobes])
    steps = plots.trim_steps(plots.read_pairs(path, plots.TRIM_TRACES))
    assert [at for at, _, _ in steps] == pytest.approx(strobes, abs=11e-9)
    assert [code for _, code, _ in steps] == [32, 16, 24, 28, 26, 27]
    assert [output for *_, output in steps] == pytest.approx([at * 1e3 for at in strobes], rel=1e-3)


def test_trim_plot_fails_when_the_code_disagrees_with_the_bench(tmp_path):
    folder = tmp_path / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    strobes = [10.8e-6, 15.8e-6, 20.8e-6, 25.8e-6, 30.8e-6, 35.8e-6]
    trim_trace(folder / "trim_trace.txt", [(0.0, 32), (36.3e-6, 27)], strobes)
    (folder / "run.log").write_text("code_final = 54\n")
    with pytest.raises(SystemExit, match="27"):
        plots.main(["trim", str(tmp_path), "--netlists", "schematic"])


def test_trim_plot_fails_without_a_trace(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        plots.main(["trim", str(tmp_path), "--netlists", "schematic"])


# windowed noise
def test_white_noise_over_one_window():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 2e-12)
    grid, cumulative = noise_post.running_noise(frequency, density, 1.25e-12)
    assert cumulative[-1] == pytest.approx(math.sqrt(4e-24 * 100e-9 / 2) / 1.25e-12, rel=0.01)
    assert np.all(np.diff(cumulative) >= 0)
    _, doubled = noise_post.running_noise(frequency, 2 * density, 1.25e-12)
    assert doubled[-1] == pytest.approx(2 * cumulative[-1], rel=1e-9)


def test_windowed_noise_agrees_with_the_bench_script():
    frequency = np.logspace(3, 10, 141)
    density = 2e-12 * (1 + np.sqrt(1e5 / frequency)) * (1 + frequency / 3e9)
    _, cumulative = noise_post.running_noise(frequency, density, 1.18e-12)
    reset = noise_post.BOLTZMANN * 300.15 / 1.18e-12
    total = noise_post.window_noise(frequency, density, 1.18e-12, 27.0)
    assert math.sqrt(cumulative[-1] ** 2 + reset) == pytest.approx(total, rel=1e-6)


def test_windowed_noise_refuses_a_bad_spectrum():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 2e-12)
    density[40] = -1e-12
    with pytest.raises(TraceError, match="negative"):
        noise_post.running_noise(frequency, density, 1.25e-12)
    with pytest.raises(TraceError, match="rise"):
        noise_post.running_noise(frequency[::-1], np.abs(density), 1.25e-12)


# budget trade
def test_trade_holds_the_chosen_point_and_its_directions():
    results = plots.trade(areas_um2=(20, 40), ratios=(1.0, 1.5))
    chosen = budget.budget()
    for figure, _ in plots.TRADE_FIGURES:
        assert results[(40, 1.5)][figure] == pytest.approx(chosen[figure], rel=1e-12)
    assert results[(20, 1.5)]["untrimmed_sigma_na"] > results[(40, 1.5)]["untrimmed_sigma_na"]
    assert results[(20, 1.5)]["lag_inl_pct"] < results[(40, 1.5)]["lag_inl_pct"]
    assert results[(40, 1.0)]["lag_inl_pct"] > results[(40, 1.5)]["lag_inl_pct"]
    assert results[(40, 1.0)]["noise_mv"] < results[(40, 1.5)]["noise_mv"]


def test_trade_table_marks_the_chosen_row_once():
    results = plots.trade()
    lines = plots.trade_table(results, (40, 1.5)).splitlines()
    assert len(lines) == 2 + len(plots.TRADE_AREAS_UM2) + len(plots.TRADE_RATIOS) - 1
    assert sum("(chosen)" in line for line in lines) == 1
    assert lines[-1].startswith("| 40 | 2 |")
