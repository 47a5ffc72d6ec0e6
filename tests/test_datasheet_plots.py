import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).absolute().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "plots" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CONFIG = ROOT / "tests" / "cases" / "datasheet.toml"
POLES_HZ = {"model": 8e9, "ac": 10e9}  # first-order, so each pole is its -3 dB bandwidth
T_ON = {50e-6: 1.01e-9, 5e-6: 4.01e-9}


def write_ac(path, pole, name="zt", level=3000):
    f = np.logspace(4, np.log10(30e9), 301)
    zt = level / (1 + 1j * f / pole)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{x:.10e} {z.real:.10e} {z.imag:.10e}" for x, z in zip(f, zt))
    path.write_text(f"frequency {name} {name}\n{rows}\n")


def write_noise(path):
    f = np.logspace(7, np.log10(6e9), 101)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{x:.10e} {1e-11 * (1 + x / 3e9):.10e}" for x in f)
    path.write_text(f"frequency inoise_spectrum\n{rows}\n")


def write_pulse(folder, end=5e-9):
    t = np.linspace(0, end, 501)
    vdiff = sum(amplitude * 3000 * ((t > start) & (t < start + 0.5e-9)) for amplitude, start in T_ON.items())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pulse.txt").write_text("time vdiff\n" + "\n".join(f"{x:.10e} {v:.10e}" for x, v in zip(t, vdiff)) + "\n")
    (folder / "run.log").write_text("t_on50 = 1.01e-09\nt_off50 = 1.51e-09\nt_on5 = 4.01e-09\nt_off5 = 4.51e-09\n")


def write_table(path, names, columns, log=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    (path.parent / "run.log").write_text(log)


def write_modes(folder):
    t = np.linspace(15e-6, 19e-6, 4001)
    vhold = 2.5 * ((t > 16e-6) & (t < 18e-6))
    write_table(folder / "hold" / "tt" / "hold.txt", ["time", "vdiff", "vint", "vhold"],
                [t, 1e-3 * np.sin(t * 1e7), np.full(t.size, 1.3), vhold], "t_return_hold = 1.65e-05\n")
    t = np.linspace(0, 13e-6, 13001)
    standby = (t > 1e-6) & (t < 11e-6)
    write_table(folder / "standby" / "tt" / "standby.txt", ["time", "idd", "vp", "vn"],
                [t, np.where(standby, 1e-4, 26e-3), np.where(standby, 0, 1.24), np.where(standby, 0, 1.24)],
                "t_standby_on = 1e-06\nt_standby_off = 1.1e-05\nt_pulse_after = 1.2e-05\n")


@pytest.fixture
def spec(tmp_path):
    for corner in datasheet.CORNERS:
        for wire in datasheet.WIRES:
            write_ac(tmp_path / "ac" / f"{corner}_lbw_{wire}" / "ac.txt", POLES_HZ["ac"])
        write_ac(tmp_path / "ac" / f"{corner}_lbw_0.8n_lowgain_1" / "ac.txt", POLES_HZ["ac"], level=750)
        write_noise(tmp_path / "noise" / f"{corner}_lbw_0.8n" / "noise_density.txt")
    write_pulse(tmp_path / "pulse" / "tt_lbw_0.8n")
    write_modes(tmp_path)
    for corner in datasheet.MODEL_CORNERS:
        for wire in datasheet.MODEL_WIRES:
            folder = tmp_path / "model" / f"{corner}_lbw_{wire}"
            write_ac(folder / "model_ac.txt", POLES_HZ["model"])
            write_ac(folder / "ac.txt", POLES_HZ["ac"])
    return tmp_path


def test_bandwidths_of_model_and_transistors(spec):
    data = datasheet.load(spec)
    assert len(data["zt"]) == 15 and len(data["noise"]) == 5
    for curves in data["model"].values():
        assert curves["model"][2] == pytest.approx(POLES_HZ["model"], rel=0.01)
        assert curves["transistors"][2] == pytest.approx(POLES_HZ["ac"], rel=0.01)


def test_writes_six_small_plots(spec, tmp_path):
    out = tmp_path / "plots"
    datasheet.main(spec, "test run", out, CONFIG)
    names = sorted(path.name for path in out.iterdir())
    assert names == ["model_vs_transistors.png", "modes.png", "noise_density.png", "pulse.png", "zt_corners.png",
                     "zt_gains.png"]
    for path in out.iterdir():
        width, height = np.frombuffer(path.read_bytes()[16:24], dtype=">u4")
        assert (width, height) == (640, 420)
        assert path.stat().st_size < 80_000


@pytest.mark.parametrize("relative", [
    "ac/ff_hot_lbw_0.88n/ac.txt",
    "noise/ss_cold_lbw_0.8n/noise_density.txt",
    "pulse/tt_lbw_0.8n/run.log",
    "model/ss_hot_lbw_0.72n/model_ac.txt",
    "ac/ss_cold_lbw_0.8n_lowgain_1/ac.txt",
    "hold/tt/hold.txt",
    "standby/tt/run.log",
])
def test_missing_file_fails(spec, tmp_path, relative):
    (spec / relative).unlink()
    with pytest.raises(SystemExit, match="no such file"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)
    assert not (tmp_path / "plots").exists()


def test_low_gain_is_read_beside_high_gain(spec):
    data = datasheet.load(spec)
    for corner in datasheet.CORNERS:
        f, low = data["gains"][corner]
        _, high = data["zt"][corner, "0.8n"]
        assert 20 * np.log10(abs(high[0]) / abs(low[0])) == pytest.approx(12.04, abs=0.01)


def test_two_low_gain_runs_of_one_corner_fail(spec, tmp_path):
    write_ac(spec / "ac" / "tt_lbw_0.8n_lowgain_1.0" / "ac.txt", POLES_HZ["ac"], level=750)
    with pytest.raises(SystemExit, match="2 low-gain runs at tt"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)


def test_garbled_file_fails(spec, tmp_path):
    path = spec / "ac" / "tt_lbw_0.72n" / "ac.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not a number"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)


def test_real_transimpedance_fails(spec, tmp_path):
    path = spec / "ac" / "tt_lbw_0.8n" / "ac.txt"
    write_noise(path)
    path.write_text(path.read_text().replace("inoise_spectrum", "zt"))
    with pytest.raises(SystemExit, match="real"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)


def test_short_sweep_fails(spec, tmp_path):
    path = spec / "ac" / "ss_hot_lbw_0.8n" / "ac.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(SystemExit, match="short of"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)


def test_pulse_record_without_the_small_pulse_fails(spec, tmp_path):
    write_pulse(spec / "pulse" / "tt_lbw_0.8n", end=4.2e-9)
    with pytest.raises(SystemExit, match="does not hold both pulses"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)


def write_ngspice_noise(path, points):
    # dec 50 from 10 MHz: ngspice's .noise stops at 5.754 GHz, below a 6 GHz stop
    f = 10e6 * 10 ** (np.arange(points) / 50)
    rows = "\n".join(f"{x:.10e} {1e-11:.10e}" for x in f)
    path.write_text(f"frequency inoise_spectrum\n{rows}\n")


def test_noise_sweep_one_step_short_fails(spec, tmp_path):
    write_ngspice_noise(spec / "noise" / "ff_hot_lbw_0.8n" / "noise_density.txt", 139)
    with pytest.raises(SystemExit, match="short of"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)


def test_one_point_sweep_fails(spec, tmp_path):
    path = spec / "model" / "tt_lbw_0.88n" / "ac.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(SystemExit, match="one point"):
        datasheet.main(spec, "test run", tmp_path / "plots", CONFIG)
