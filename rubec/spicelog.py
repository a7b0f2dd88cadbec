"""What an ngspice log says about how its operating point was found."""

import re
from pathlib import Path

from .traces import TraceError

FALLBACK = re.compile(r"^Note: Transient op started", re.I | re.M)
FIRST_SOLUTION = re.compile(r"^(Initial Transient Solution|Operating point|\s*Node\s+Voltage)", re.I | re.M)


def operating_point_fallback(path):
    """1 when ngspice gave up on the operating point and started from its own transient ramp,
    0 when it converged. A log that shows no operating point at all is an error."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if FALLBACK.search(text):
        return 1
    if not FIRST_SOLUTION.search(text):
        raise TraceError(f"{path}: the log shows no operating point")
    return 0
