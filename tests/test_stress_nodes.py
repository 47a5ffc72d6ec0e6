import sys
from pathlib import Path

import pytest

from measure import MeasureError

ROOT = Path(__file__).absolute().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "benches"))

import stress_nodes  # noqa: E402


def test_nodes_of_a_two_level_channel():
    nodes = stress_nodes.stress_nodes(CASES / "top.sp", ["xdut.xm"])
    # npn collectors and emitters through both levels, the sink's drain; ground is left out
    assert nodes == ["outn", "outp", "vdd", "xdut.mid", "xdut.xa.e", "xdut.xb.e"]
    assert stress_nodes.stress_nodes(CASES / "top.sp", ["between xdut.xa.e iref"]) == [
        "iref", "outp", "vdd", "xdut.mid", "xdut.xa.e", "xdut.xb.e"]


def test_sink_missing_or_ports_wrong(tmp_path):
    with pytest.raises(MeasureError):
        stress_nodes.stress_nodes(CASES / "top.sp", ["xdut.xn"])
    with pytest.raises(MeasureError):
        stress_nodes.stress_nodes(CASES / "top.sp", ["between xdut.xa.e"])
    broken = tmp_path / "top.sp"
    broken.write_text((CASES / "top.sp").read_text().replace("xb mid OUTP VDD VSS stage", "xb mid OUTP VDD stage"))
    (tmp_path / "stage.sp").write_text((CASES / "stage.sp").read_text())
    with pytest.raises(MeasureError):
        stress_nodes.stress_nodes(broken, [])
    with pytest.raises(MeasureError):
        stress_nodes.stress_nodes(tmp_path / "none.sp", [])


def test_committed_list_is_current(tmp_path):
    out = tmp_path / "stress_nodes.sp"
    stress_nodes.main(out)
    assert out.read_text() == (ROOT / "benches" / "stress_nodes.sp").read_text(), "run make stress-nodes"
