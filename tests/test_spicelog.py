from pathlib import Path

import pytest

from rubec.spicelog import operating_point_fallback
from rubec.traces import TraceError

CASES = Path(__file__).parent / "cases"


def test_converged_operating_point():
    assert operating_point_fallback(CASES / "spicelog_converged.log") == 0


def test_transient_fallback_is_seen():
    assert operating_point_fallback(CASES / "spicelog_fallback.log") == 1


def test_log_without_an_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * empty\nError: no such vector\n")
    with pytest.raises(TraceError):
        operating_point_fallback(tmp_path / "run.log")
    with pytest.raises(TraceError):
        operating_point_fallback(tmp_path / "missing.log")
