import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rubec import drift_post
from rubec.traces import TraceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LSB = 25e-9


def dac_sweep(offset, lsb=LSB):
    """Iz at every code of an ideal DAC on a conveyor with the given offset."""
    return offset + (np.arange(64) - 32) * lsb


def write_sweep(path, currents):
    rows = np.column_stack([np.arange(64.0), currents])
    np.savetxt(path, rows, header="v-sweep iz", comments="")
    return path


def test_search_ends_below_the_keep_threshold():
    # -100 nA offset: code 36 leaves 0 nA, code 37 would leave +25 nA
    assert drift_post.search(dac_sweep(-100e-9)) == 36
    # +110 nA: code 28 leaves +10 nA, below 12.5 nA, so the SAR keeps it
    assert drift_post.search(dac_sweep(110e-9)) == 28


def test_comparator_band_widens_the_held_codes():
    flat = dac_sweep(-200e-9)
    assert drift_post.held_worst(flat, flat) == pytest.approx(25e-9, rel=1e-6)
    assert drift_post.held_worst(flat, flat, band=0.0) == pytest.approx(0.0, abs=1e-15)


def test_search_reaches_both_ends():
    assert drift_post.search(dac_sweep(-2e-6)) == 63
    assert drift_post.search(dac_sweep(2e-6)) == 0


def test_step_that_grows_when_hot_leaves_a_known_offset():
    cold = dac_sweep(-200e-9)
    hot = dac_sweep(-200e-9, lsb=LSB * 1.2)
    figures = drift_post.drift(cold, hot)
    # cold: code 40 leaves 0 nA; hot: code 39 leaves +10 nA
    assert figures["code_cold"] == 40 and figures["code_hot"] == 39
    assert figures["offset_cold_na"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_hot_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["drift_up_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["drift_down_na"] == pytest.approx(25.0, rel=1e-6)
    assert figures["raw_cold_na"] == pytest.approx(-200.0, rel=1e-6)
    # a threshold 13.75 nA either side of 12.5 nA ends on 39 to 41 cold (70 nA hot at 41)
    # and on 38 to 39 hot (50 nA cold at 38)
    assert figures["offset_drift_na"] == pytest.approx(70.0, rel=1e-6)


def test_worst_direction_in_either_order(tmp_path):
    cold = dac_sweep(-200e-9)
    hot = dac_sweep(-200e-9, lsb=LSB * 1.2)
    for first, second, expected in ((cold, hot, 70.0), (hot, cold, 70.0)):
        write_sweep(tmp_path / "drift_cold.txt", first)
        write_sweep(tmp_path / "drift_hot.txt", second)
        write_sweep(tmp_path / "drift_corner.txt", first)
        printed = run_post(tmp_path)
        assert printed.returncode == 0, printed.stderr
        figures = dict(line.split(" = ") for line in printed.stdout.splitlines())
        assert float(figures["offset_drift_na"]) == pytest.approx(expected, rel=1e-5)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rubec.drift_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "drift_cold.txt", dac_sweep(0.0))
    write_sweep(tmp_path / "drift_corner.txt", dac_sweep(0.0))
    printed = run_post(tmp_path)
    assert printed.returncode != 0 and "drift_hot.txt" in printed.stderr


def test_short_or_garbled_sweep_fails(tmp_path):
    rows = np.column_stack([np.arange(40.0), np.zeros(40)])
    np.savetxt(tmp_path / "short.txt", rows, header="v-sweep iz", comments="")
    with pytest.raises(TraceError):
        drift_post.sweep(tmp_path / "short.txt")
    with pytest.raises(TraceError):
        drift_post.sweep(CASES / "drift_garbled.txt")
