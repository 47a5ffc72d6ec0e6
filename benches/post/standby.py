# Event times are the lines 't_pulse_before = <s>' (also t_standby_on, t_standby_off, t_pulse_after) echoed into run.log; the bases are classified by benches/npn_standby.txt.
import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT))  # run by path, so the root is not on sys.path

from measure import MeasureError, modes, netlist, post, step, stress, wrdata  # noqa: E402

PULSE_WIDTH_S = 500e-12
BASELINE_S = 20e-9  # quiet before each pulse; the time step there is up to 2 ns
SETTLED_S = 150e-12
POWER_WINDOW_S = 2e-6  # the end of standby
QUIET_S = 200e-9  # the output before standby, for its baseline
PULSE_SKIP_S = 50e-9  # the test pulse and its tail, left out of the wake-up
WAKE_BAND_V = 5e-3
DRIVERS = ["ipass", "ie1p", "ie1n", "ie2p", "ie2n"]
STANDBY_LIST = ROOT / "benches" / "npn_standby.txt"
BOLTZMANN_EV = 8.617333e-5


def pulse_level(t, vdiff, t_on):
    base = step.window_mean(t, vdiff, t_on - BASELINE_S, t_on)
    t_off = t_on + PULSE_WIDTH_S
    return step.window_mean(t, vdiff, t_off - SETTLED_S, t_off) - base


def measure(folder):
    log = post.read_text(folder / "run.log")
    times = post.echoed(log, ["t_pulse_before", "t_standby_on", "t_standby_off", "t_pulse_after"])
    t, vectors = wrdata.read(folder / "standby.txt", ["idd", "vsup", "vdiff", "vp", "vn"] + DRIVERS, scale="time")
    vdiff = vectors["vdiff"]

    # POWER AND WAKE-UP
    power = modes.supply_power_mw(t, vectors["idd"], vectors["vsup"],
                                  times["t_standby_off"] - POWER_WINDOW_S, times["t_standby_off"])
    # In standby both outputs fall together, so each output is held to its own
    # level before standby as well as their difference.
    skip = [(times["t_pulse_after"], times["t_pulse_after"] + PULSE_WIDTH_S + PULSE_SKIP_S)]
    wake = 0.0
    for name in ("vdiff", "vp", "vn"):
        baseline = step.window_mean(t, vectors[name], times["t_standby_on"] - QUIET_S, times["t_standby_on"])
        wake = max(wake, modes.wake_time(t, vectors[name], baseline, WAKE_BAND_V, times["t_standby_off"], skip))
    if times["t_standby_off"] + wake > times["t_pulse_after"]:
        raise MeasureError(f"the output is not settled when the test pulse starts, {wake * 1e6:.4g} us after wake-up")
    before = pulse_level(t, vdiff, times["t_pulse_before"])
    after = pulse_level(t, vdiff, times["t_pulse_after"])

    # DEVICE STRESS OVER THE WHOLE RUN
    devices = netlist.parse_listing(log)
    if not devices.npn:
        raise MeasureError("run.log holds no npn13G2 line of an expanded listing (listing e)")
    _, nodes = wrdata.read(folder / "nodes.txt", scale="time")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the driver threshold is unknown")
    threshold = BOLTZMANN_EV * (float(temp) + 273.15) / 1e3
    currents = {name: vectors[name] for name in DRIVERS}
    (vce_max, vce_device), (highz_max, highz_device) = stress.vce_stress_driven(
        devices.npn, nodes, post.read_list(STANDBY_LIST), currents, threshold)

    return {
        "standby_power_mw": power,
        "wake_us": wake * 1e6,
        "wake_pulse_error_pct": modes.level_error_pct(after, before),
        "level_before_mv": before * 1e3,
        "level_after_mv": after * 1e3,
        "vce_max_v": vce_max,
        "vce_highz_max_v": highz_max,
    }, [f"vce_max_v at {vce_device}", f"vce_highz_max_v at {highz_device}"]


post.run(measure)
