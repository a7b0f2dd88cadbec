import numpy as np
import pytest

from rubec import drift_logic


def lay_out(folder, sample, code, offset_na, currents):
    top = folder / "top" / f"tt_sample_{sample}"
    drift = folder / "drift" / f"tt_sample_{sample}"
    top.mkdir(parents=True)
    drift.mkdir(parents=True)
    (top / "run.log").write_text(f"cnode_pf = 1.25\ncode_final = {code}\noffset_trim_na = {offset_na}\n")
    rows = np.column_stack([np.arange(64.0), currents])
    np.savetxt(drift / "drift_corner.txt", rows, header="v-sweep iz", comments="")


def test_codes_and_offsets_side_by_side(tmp_path):
    currents = -100e-9 + (np.arange(64) - 32) * 25e-9
    lay_out(tmp_path, 1, 36, 1.5, currents)          # the search also ends on 36, at 0 nA
    lay_out(tmp_path, 2, 35, 24.0, currents)         # one code low: 25 nA left at DC
    rows = drift_logic.compare(tmp_path / "top", tmp_path / "drift", "tt", 2)
    assert [row["code_dc"] for row in rows] == [36, 36]
    assert [row["code_logic"] for row in rows] == [36, 35]
    assert rows[0]["offset_dc_na"] == pytest.approx(0.0, abs=1e-6)
    assert rows[1]["offset_dc_na"] == pytest.approx(25.0, rel=1e-6)


def test_missing_figure_or_sample_fails(tmp_path):
    currents = np.zeros(64)
    lay_out(tmp_path, 1, 32, 1.0, currents)
    (tmp_path / "top" / "tt_sample_1" / "run.log").write_text("code_final = 32\n")
    with pytest.raises(drift_logic.RunError):
        drift_logic.compare(tmp_path / "top", tmp_path / "drift", "tt", 1)
    with pytest.raises(drift_logic.RunError):
        drift_logic.compare(tmp_path / "top", tmp_path / "drift", "tt", 2)


def test_garbled_figure_fails(tmp_path):
    lay_out(tmp_path, 1, 32, 1.0, np.zeros(64))
    (tmp_path / "top" / "tt_sample_1" / "run.log").write_text("code_final = 3x2\noffset_trim_na = 1\n")
    with pytest.raises(drift_logic.RunError):
        drift_logic.compare(tmp_path / "top", tmp_path / "drift", "tt", 1)
