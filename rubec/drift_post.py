"""Offset after one trim when the temperature changes, from the drift bench's code sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

from .traces import TraceError, read_table

CODES = 64
BITS = 6

# The logic keeps a trial bit while VOUT stays above VCMP = VREF - 20 mV after 2 us on the
# 1.25 pF node, so while the net current into Z is below 20 mV * 1.25 pF / 2 us.
KEEP_BELOW = 20e-3 * 1.25e-12 / 2e-6

# The comparator moves that threshold by its kickback (6.8 mV at tt, 8.9 mV at fast_cold) and its
# own offset (5 mV sigma at most), so the logic can end one code away from an exact search. The row
# takes the worst code that a comparator within 9 mV + 3 sigma of it could leave.
COMPARATOR_BAND = (9e-3 + 3 * 5e-3) * 1.25e-12 / 2e-6


def sweep(path):
    """Iz into Z at each code 0 to 63, in A."""
    table = read_table(path, ["iz"])
    codes = next(iter(table.values()))
    if len(codes) != CODES or not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise TraceError(f"{path}: the sweep does not hold codes 0 to {CODES - 1} once each")
    return table["iz"]


def search(currents, keep_below=KEEP_BELOW):
    """The code that the SAR ends on, MSB first, with a comparator that decides exactly."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if currents[trial] < keep_below:
            code = trial
    return code


def held_worst(trimmed, read, band=COMPARATOR_BAND):
    """Worst offset read after a trim at the other temperature, over every code that the search
    ends on with its threshold anywhere within the comparator's band."""
    low, high = search(trimmed, KEEP_BELOW - band), search(trimmed, KEEP_BELOW + band)
    return max(abs(read[code]) for code in range(min(low, high), max(low, high) + 1))


def drift(cold, hot, keep_below=KEEP_BELOW):
    """Codes found at each end and the offsets read at the other end with that code held."""
    code_cold, code_hot = search(cold, keep_below), search(hot, keep_below)
    return {
        "code_cold": code_cold,
        "code_hot": code_hot,
        "offset_cold_na": cold[code_cold] * 1e9,
        "offset_hot_na": hot[code_hot] * 1e9,
        "raw_cold_na": cold[CODES // 2] * 1e9,
        "raw_hot_na": hot[CODES // 2] * 1e9,
        "drift_up_na": abs(hot[code_cold]) * 1e9,
        "drift_down_na": abs(cold[code_hot]) * 1e9,
        "offset_drift_na": max(held_worst(cold, hot), held_worst(hot, cold)) * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = drift(sweep(folder / "drift_cold.txt"), sweep(folder / "drift_hot.txt"))
        corner = sweep(folder / "drift_corner.txt")
    except TraceError as error:
        sys.exit(f"drift post: {error}")
    figures["code_corner"] = search(corner)
    figures["offset_corner_na"] = corner[figures["code_corner"]] * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
