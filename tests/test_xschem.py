import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
TESTBENCH = ROOT / "xschem" / "colbond_rx_tb.sch"
NETS = ["IN", "OUTP", "OUTN", "IREF", "LOWGAIN", "HOLD", "STANDBY", "VDD", "GND"]
LEVEL_MV = (150, 200)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's xschem and ngspice setup can't be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def tail(text, lines=20):
    kept = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("Reference value")]
    return "\n".join(kept[-lines:])


@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    netlist_dir = folder / "netlist"
    netlist_dir.mkdir()

    # A .spiceinit named by SPICE_USERINIT_DIR would be read instead of the kit's copy
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    environment |= {"HOME": str(home), "PDK": "ihp-sg13g2", "XSCHEM_USER_LIBRARY_PATH": str(ROOT / "xschem"),
                    "OMP_NUM_THREADS": "1"}
    return kit(), netlist_dir, environment


@pytest.fixture(scope="module")
def netlist(workspace):
    libs, folder, environment = workspace
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(libs / "xschem" / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(folder), str(TESTBENCH)]
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    if done.returncode:
        pytest.fail(f"xschem exited with {done.returncode}:\n{tail(done.stdout + done.stderr)}")

    path = folder / "colbond_rx_tb.spice"
    if not path.exists():
        pytest.fail(f"xschem wrote no netlist:\n{tail(done.stdout + done.stderr)}")
    return path


def test_netlist_places_the_channel(netlist):
    text = netlist.read_text()
    assert "IS MISSING" not in text, "xschem did not find a symbol"

    # INSTANCE
    instances = re.findall(r"(?im)^(x\S*)\s+(.+?)\s+colbond_rx\s*$", text)
    assert len(instances) == 1, instances
    assert instances[0][1].split() == NETS

    # CHANNEL NETLIST
    includes = re.findall(r"(?im)^\.include\s+\"?(\S+?colbond_rx\.sp)\"?\s*$", text)
    assert [Path(path).resolve() for path in includes] == [(ROOT / "cells" / "colbond_rx.sp").resolve()]


def test_pulse_level(workspace, netlist):
    libs, folder, environment = workspace

    # ngspice runs two threads unless num_threads says otherwise, whatever OMP_NUM_THREADS is
    spiceinit = folder / ".spiceinit"
    shutil.copy(libs / "ngspice" / ".spiceinit", spiceinit)
    with spiceinit.open("a") as out:
        out.write("\nset num_threads=1\n")

    done = subprocess.run([tool("ngspice"), "-b", netlist.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    if done.returncode:
        pytest.fail(f"ngspice exited with {done.returncode}:\n{tail(done.stdout + done.stderr)}")

    found = re.findall(r"(?m)^level_mv = ([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", done.stdout)
    if not found:
        pytest.fail(f"ngspice printed no level_mv:\n{tail(done.stdout + done.stderr)}")
    level = float(found[-1])
    print(f"level_mv = {level:.2f}")
    assert LEVEL_MV[0] < level < LEVEL_MV[1]
