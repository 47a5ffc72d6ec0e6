import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
CASES = ROOT / "tests" / "cases" / "pex"
sys.path.insert(0, str(ROOT / "benches"))

import pex_netlist  # noqa: E402


def lines_of(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line[:1] in "XC"}


def params(words):
    return {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def test_fingers_merged_and_named(tmp_path):
    out = tmp_path / "block.spice"
    pex_netlist.main(CASES / "block_magic.spice", CASES / "block.sp", "block", out)
    devices = lines_of(out)

    # three fingers, one listed with drain and source exchanged, one continued on a second line
    sink = devices["Xsink"]
    assert sink[1:6] == ["Y", "BIAS", "VSS", "VSS", "sg13_hv_nmos"]
    values = params(sink)
    assert float(values["w"]) == pytest.approx(15e-6)
    assert values["ng"] == "3"
    assert float(values["ad"]) == pytest.approx(3e-12)   # the areas on Y stay on the drain
    assert float(values["as"]) == pytest.approx(6e-12)
    assert float(values["pd"]) == pytest.approx(16.2e-6)
    assert float(values["ps"]) == pytest.approx(18e-6)

    # a lone device on its nets takes its name; the resistor segments and the parallel npn halves keep theirs
    assert devices["Xpull"][1:5] == ["Y", "VSS", "VSS", "VSS"]
    assert {"X4", "X5", "X6", "X7", "Cw0"} <= set(devices)
    assert "X0" not in devices and "X1" not in devices and "X2" not in devices
    assert len([name for name in devices if name.startswith("X")]) == 6


def test_other_orders_give_the_same_merge():
    text = (CASES / "block_magic.spice").read_text()
    lines = text.splitlines()
    reordered = "\n".join(lines[:2] + [lines[3]] + [lines[2]] + lines[4:]) + "\n"
    first = params(pex_netlist.merge(text).splitlines()[2].split())
    again = [line for line in pex_netlist.merge(reordered).splitlines() if line.startswith("X") and "BIAS" in line]
    assert len(again) == 1
    second = params(again[0].split())
    # X1 leads now, with the channel the other way round, so drain and source sums swap with it
    assert float(second["ad"]) == pytest.approx(float(first["as"]))
    assert float(second["as"]) == pytest.approx(float(first["ad"]))
    assert float(second["w"]) == pytest.approx(float(first["w"]))


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(pex_netlist.NetlistError):
        pex_netlist.merge("X0 Y B VSS VSS sg13_hv_nmos w=5q l=1u\n")
    with pytest.raises(pex_netlist.NetlistError):
        pex_netlist.merge("X0 Y B VSS VSS sg13_hv_nmos l=1u\n")
    with pytest.raises(pex_netlist.NetlistError):
        pex_netlist.schematic_devices((CASES / "block.sp").read_text(), "other")
    with pytest.raises(pex_netlist.NetlistError):
        pex_netlist.main(tmp_path / "none.spice", CASES / "block.sp", "block", tmp_path / "out.spice")
