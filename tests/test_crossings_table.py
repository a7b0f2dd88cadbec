"""The datasheet's crossings table: values land in their row and corner, and a bad input fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import crossings_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


def row_of(text, title):
    return next(line for line in text.splitlines() if line.startswith(f"| {title} |")).split(" | ")


def test_values_land_in_their_corner():
    values, netlists = crossings_table.read_values(CASES / "crossings_values.csv")
    text = crossings_table.table(values, netlists, "0000000", ["rubec_ccii"])
    noise = row_of(text, "Noise, .noise estimate (mV rms)")
    corners = list(crossings_table.CORNERS)
    assert noise[2 + corners.index("ff_hot_3v6")] == "0.55"
    assert noise[2 + corners.index("ss_cold_3v6")] == "0.35"
    assert noise[2 + corners.index("ff_hot_3v0")] == "not run"
    bias = row_of(text, "Bias after 100 ns / 1 ms ramps (µA)")
    assert bias[2 + corners.index("ss_cold_3v6")] == "4.1 / 4.2"
    assert "rubec_ccii" in text and "0000000" in text


def test_drawn_cells_from_the_library_and_from_each_cell(tmp_path):
    config = tmp_path / "sweep.toml"
    config.write_text('[library]\ncells = ["rubec_bias", "rubec_dac"]\nlayout = "build/{cell}.gds"\n'
                      '[[cell]]\nname = "rubec_bias"\nlayout = ""\n')
    assert crossings_table.drawn_cells(config) == ["rubec_dac"]
    config.write_text('[library]\ncells = ["rubec_bias", "rubec_dac"]\n'
                      '[[cell]]\nname = "rubec_ccii"\nlayout = "build/rubec_ccii.gds"\n')
    assert crossings_table.drawn_cells(config) == ["rubec_ccii"]


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("figure;corner\nnoise;tt\n")
    with pytest.raises(ValueError):
        crossings_table.read_values(bad)


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings_table.read_values(tmp_path / "absent.csv")


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no table here\n")
    with pytest.raises(SystemExit):
        crossings_table.main([str(CASES / "crossings_values.csv"), "--commit", "0000000", "--datasheet", str(sheet)])
