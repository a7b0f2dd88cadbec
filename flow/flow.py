#!/usr/bin/env python3
"""rubec_trim through the stock ORFS flow on ihp-sg13g2: routing violations and slack."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN_FOLDER = Path("ihp-sg13g2") / "rubec_trim" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Tcl hooks named in config.mk, and the sessions run after the flow
HOOKS = {
    "make_tracks.tcl": """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
""",
    "post_cts.tcl": """\
# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(RUBEC_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
""",
    "pre_detail_route.tcl": """\
filler_placement $::env(FILL_CELLS)
check_placement
""",
    "antennas.tcl": """\
read_db $::env(RESULTS_DIR)/6_final.odb
check_antennas -report_file $::env(REPORTS_DIR)/6_rubec_antennas.rpt
""",
    # Parasitics come from the flow's own OpenRCX extraction (6_final.spef,
    # one nominal RC corner), not from estimate_parasitics.
    "sta.tcl": """\
set corner $::env(RUBEC_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
set_cmd_units -time ns -capacitance pF

set ::clock_tree_built 1
read_sdc $::env(RUBEC_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(REPORTS_DIR)/6_rubec_sta_$corner.rpt
report_checks -path_delay max -fields {slew cap} -digits 4 > $report
report_checks -path_delay min -fields {slew cap} -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
""",
}


def route_drc_count(report, log):
    """Violations in the detailed router's report, which must match its log's last total."""
    entries = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    totals = re.findall(r"Number of violations = (\d+)\.", log)
    if not totals:
        raise ValueError("the detailed router's log gives no violation total")
    if int(totals[-1]) != entries:
        raise ValueError(f"the DRC report lists {entries} violations, the router's log {totals[-1]}")
    return entries


def antenna_count(log):
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if len(found) != 1:
        raise ValueError(f"expected one antenna net total, found {len(found)}")
    return int(found[0])


def worst_slacks(report):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", report, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"no single numeric worst {side} slack in {found}")
        slacks[side] = float(found[0])
    return slacks["max"], slacks["min"]


def worst_slack(report):
    return min(worst_slacks(report))


def read(path):
    if not path.is_file():
        raise FileNotFoundError(f"missing report {path}")
    return path.read_text()


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def make(work, log, *arguments, corner=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    env = dict(os.environ, RUBEC_CORNER=corner or "")
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    # Runs in the work folder, because OpenRCX writes a scratch file into the current one.
    result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                            check=False)
    if result.returncode:
        raise RuntimeError(f"make {arguments[0]} failed with {result.returncode}, see {log.name}")


def run(work):
    for name in ("hooks", "logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    (work / "hooks").mkdir(parents=True)
    for name, text in HOOKS.items():
        (work / "hooks" / name).write_text(text)

    with open(work / "flow.log", "w") as log:
        make(work, log, "finish")
        make(work, log, "run", f"RUN_SCRIPT={work}/hooks/antennas.tcl",
             "RUN_LOG_NAME_STEM=6_rubec_antennas")
        for corner in CORNERS:
            make(work, log, "run", f"RUN_SCRIPT={work}/hooks/sta.tcl",
                 f"RUN_LOG_NAME_STEM=6_rubec_sta_{corner}", corner=corner)

    logs = work / "logs" / DESIGN_FOLDER
    reports = work / "reports" / DESIGN_FOLDER
    violations = route_drc_count(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    violations += antenna_count(read(logs / "6_rubec_antennas.log"))
    slacks = {corner: worst_slack(read(reports / f"6_rubec_sta_{corner}.rpt"))
              for corner in CORNERS}
    return violations, slacks


def main():
    work = work_folder()
    start = time.monotonic()
    try:
        work.mkdir(parents=True, exist_ok=True)
        violations, slacks = run(work)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: ORFS and timing took {time.monotonic() - start:.0f} s, log {work / 'flow.log'}")
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
