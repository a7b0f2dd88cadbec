"""End-of-window output noise from the noise bench's spectrum of Iz."""

import os
import sys
from pathlib import Path

import numpy as np

from .traces import TraceError, read_table
from .windows import WINDOW

BOLTZMANN = 1.380649e-23
SPECTRUM = "onoise_spectrum"

# Enough points that the sinc^2 ripple (period 1/T) is resolved up to the top of the sweep
GRID_POINTS = 400_000


def read_capacitance(path):
    """The integrating node's capacitance in farads, a single number in the file."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 1:
        raise TraceError(f"{path}: expected one number, found {len(words)} words")
    try:
        value = float(words[0])
    except ValueError:
        raise TraceError(f"{path}: {words[0]!r} is not a number") from None
    if not 1e-15 < value < 1e-9:
        raise TraceError(f"{path}: {value:g} F is not a plausible node capacitance")
    return value


def running_noise(frequency, density, capacitance, window=WINDOW):
    """Rms output after one window from the current noise up to each frequency of a dense grid,
    reset kT/C left out.

    density is the one-sided current noise in A/sqrt(Hz). Integrating for T weights S_i(f)
    by (T/C)^2 sinc^2(pi f T). The spectrum is held flat below its first point and taken
    as zero above its last.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise TraceError("the spectrum needs two or more points, each with a density")
    if not (np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise TraceError("frequencies must be positive and rise strictly")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise TraceError("the density holds a negative or non-finite value")

    # log-log interpolation onto a dense grid
    grid = np.geomspace(frequency[0], frequency[-1], GRID_POINTS)
    power = np.maximum(density**2, 1e-300)
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))
    weighted = spectrum * np.sinc(grid * window) ** 2
    steps = 0.5 * (weighted[1:] + weighted[:-1]) * np.diff(grid)
    current_power = power[0] * frequency[0] + np.concatenate([[0.0], np.cumsum(steps)])
    return grid, np.sqrt(current_power) * window / capacitance


def window_noise(frequency, density, capacitance, temp_c, window=WINDOW):
    """Rms output voltage after integrating the current noise for one window, reset kT/C included."""
    _, running = running_noise(frequency, density, capacitance, window)
    reset = BOLTZMANN * (temp_c + 273.15) / capacitance
    return float(np.sqrt(running[-1] ** 2 + reset))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        sys.exit("noise post: SIGNOFF_TEMP is not set to a temperature")
    try:
        table = read_table(folder / "noise_spectrum.txt", [SPECTRUM])
        capacitance = read_capacitance(folder / "noise_cnode.txt")
        scale = next(iter(table))
        vout = window_noise(table[scale], table[SPECTRUM], capacitance, temp_c)
    except TraceError as error:
        sys.exit(f"noise post: {error}")
    print(f"vout_rms_mv = {vout * 1e3:.5g}")


if __name__ == "__main__":
    main()
