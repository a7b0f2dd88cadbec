import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rubec import noise_post
from rubec.traces import TraceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

WINDOW = 100e-9
CAPACITANCE = 1.25e-12
DENSITY = 2e-12
TEMP_C = 27.0


def bench_grid():
    """Frequencies as the noise bench writes them, 20 a decade from 1 kHz to 10 GHz."""
    return np.logspace(3, 10, 141)


def analytic(power, capacitance=CAPACITANCE, temp_c=TEMP_C):
    reset = noise_post.BOLTZMANN * (temp_c + 273.15) / capacitance
    return math.sqrt(power * WINDOW / (2 * capacitance**2) + reset)


def write_run(folder, density, capacitance=CAPACITANCE):
    frequency = bench_grid()
    rows = np.column_stack([frequency, np.full_like(frequency, density)])
    np.savetxt(folder / "noise_spectrum.txt", rows, header="frequency onoise_spectrum", comments="")
    (folder / "noise_cnode.txt").write_text(f"{capacitance:.6E}\n")
    return folder


def run_post(folder, temp_c=TEMP_C):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(temp_c))
    return subprocess.run([sys.executable, "-m", "rubec.noise_post"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_white_spectrum_matches_the_closed_form():
    frequency = bench_grid()
    vout = noise_post.window_noise(frequency, np.full_like(frequency, DENSITY), CAPACITANCE, TEMP_C)
    assert vout == pytest.approx(analytic(DENSITY**2), rel=0.01)


def test_twice_the_spectrum_does_not_match():
    frequency = bench_grid()
    doubled = noise_post.window_noise(frequency, np.full_like(frequency, DENSITY * math.sqrt(2)), CAPACITANCE, TEMP_C)
    assert doubled != pytest.approx(analytic(DENSITY**2), rel=0.01)
    assert doubled == pytest.approx(analytic(2 * DENSITY**2), rel=0.01)


def test_silent_conveyor_leaves_the_reset_noise():
    frequency = bench_grid()
    vout = noise_post.window_noise(frequency, np.zeros_like(frequency), CAPACITANCE, TEMP_C)
    assert vout == pytest.approx(math.sqrt(noise_post.BOLTZMANN * 300.15 / CAPACITANCE), rel=1e-6)


def test_longer_window_follows_the_closed_form():
    # white noise integrated over 2T gives twice the variance of T before the reset term
    frequency = bench_grid()
    density = np.full_like(frequency, DENSITY)
    vout = noise_post.window_noise(frequency, density, CAPACITANCE, TEMP_C, window=2 * WINDOW)
    reset = noise_post.BOLTZMANN * (TEMP_C + 273.15) / CAPACITANCE
    expected = math.sqrt(DENSITY**2 * 2 * WINDOW / (2 * CAPACITANCE**2) + reset)
    assert vout == pytest.approx(expected, rel=0.01)


def test_main_prints_the_figure(tmp_path):
    result = run_post(write_run(tmp_path, DENSITY))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "vout_rms_mv"
    assert float(value) == pytest.approx(analytic(DENSITY**2) * 1e3, rel=0.01)


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(TraceError):
        noise_post.read_table(tmp_path / "noise_spectrum.txt", [noise_post.SPECTRUM])
    write_run(tmp_path, DENSITY)
    (tmp_path / "noise_spectrum.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_empty_spectrum_fails(tmp_path):
    write_run(tmp_path, DENSITY)
    (tmp_path / "noise_spectrum.txt").write_text("")
    assert run_post(tmp_path).returncode != 0


def test_garbled_spectrum_raises():
    with pytest.raises(TraceError):
        noise_post.read_table(CASES / "noise_garbled_spectrum.txt", [noise_post.SPECTRUM])


def test_garbled_spectrum_fails_the_post(tmp_path):
    write_run(tmp_path, DENSITY)
    (tmp_path / "noise_spectrum.txt").write_text((CASES / "noise_garbled_spectrum.txt").read_text())
    assert run_post(tmp_path).returncode != 0


def test_missing_or_garbled_capacitance_raises(tmp_path):
    with pytest.raises(TraceError):
        noise_post.read_capacitance(tmp_path / "noise_cnode.txt")
    with pytest.raises(TraceError):
        noise_post.read_capacitance(CASES / "noise_garbled_cnode.txt")


def test_falling_frequencies_raise():
    frequency = bench_grid()[::-1]
    with pytest.raises(TraceError):
        noise_post.window_noise(frequency, np.full_like(frequency, DENSITY), CAPACITANCE, TEMP_C)


def test_missing_temperature_fails(tmp_path):
    write_run(tmp_path, DENSITY)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "rubec.noise_post"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
