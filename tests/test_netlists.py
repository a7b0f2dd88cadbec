import re
import runpy
from pathlib import Path

ROOT = Path(__file__).parent.parent


def mim_sizes(path):
    return sorted(re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", path.read_text()))


def test_node_copy_matches_the_integrator_and_the_adc():
    copy = mim_sizes(ROOT / "benches" / "node_cap.sp")
    assert copy == sorted(mim_sizes(ROOT / "spice" / "rubec_integ.sp") + mim_sizes(ROOT / "benches" / "adc_load.sp"))
    assert len(copy) == 2


def test_every_mos_has_junctions_and_no_cell_of_ours_has_m():
    cells = sorted((ROOT / "spice").glob("rubec_*.sp"))
    assert len(cells) == 9
    for path in cells:
        for line in path.read_text().split("\n"):
            if re.match(r"(?i)^x\S*\s.*\bsg13_[hl]v_[np]mos\b", line):
                for key in ("as=", "ad=", "ps=", "pd="):
                    assert key in line, f"{path.name}: {line}"
            if re.match(r"(?i)^x\S*\s.*\brubec_\w+", line):
                assert not re.search(r"(?i)\bm\s*=", line), f"{path.name}: {line}"


def test_hv_lengths_on_the_supply():
    for path in sorted((ROOT / "spice").glob("rubec_*.sp")):
        for kind, length in re.findall(r"(?im)^x\S*\s.*\bsg13_hv_(nmos|pmos)\s+w=\S+\s+l=([\d.]+)u", path.read_text()):
            assert float(length) >= (0.6 if kind == "nmos" else 0.5), f"{path.name}: {kind} l={length}u"


def test_committed_dac_netlist_is_the_generated_one():
    script = ROOT / "spice" / "rubec_dac.py"
    netlist = runpy.run_path(str(script))["netlist"]()
    assert (ROOT / "spice" / "rubec_dac.sp").read_text() == netlist
    lines = netlist.split("\n")
    for bit in range(6):
        assert sum(line.startswith(f"XMU{bit}_") and f" S{bit} PG VDD " in line for line in lines) == 2 ** bit
