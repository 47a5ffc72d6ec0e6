# Pulse times are the lines 't_on50 = <s>' (also t_off50, t_on5, t_off5) echoed into run.log; the current sinks judged for headroom are listed in benches/sinks.txt.
import math
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT))  # run by path, so the root is not on sys.path

from measure import MeasureError, netlist, post, step, stress, tail, wrdata  # noqa: E402

BASELINE_S = 200e-12
SETTLED_S = 150e-12
TAIL_DELAY_S = 2e-9
TAIL_WIDTH_S = 200e-12
LOW_IMPEDANCE_LIST = ROOT / "benches" / "npn_lowz.txt"
SINK_LIST = ROOT / "benches" / "sinks.txt"


def pulse_level(t, vdiff, t_on, t_off):
    base = step.window_mean(t, vdiff, t_on - BASELINE_S, t_on)
    return base, step.window_mean(t, vdiff, t_off - SETTLED_S, t_off) - base


def measure(folder):
    log = post.read_text(folder / "run.log")
    times = post.echoed(log, ["t_on50", "t_off50", "t_on5", "t_off5"])
    t, vectors = wrdata.read(folder / "pulse.txt", ["vdiff"], scale="time")
    vdiff = vectors["vdiff"]

    # LEVELS
    base50, level50 = pulse_level(t, vdiff, times["t_on50"], times["t_off50"])
    base5, level5 = pulse_level(t, vdiff, times["t_on5"], times["t_off5"])
    overshoot = step.overshoot_pct(t, vdiff, base50, base50 + level50, times["t_on50"], times["t_off50"])
    ratio = (level50 / 50) / (level5 / 5)
    if not ratio > 0:
        raise MeasureError(f"the 50 uA and 5 uA pulses give levels of opposite sign ({level50 * 1e3:.4g} and {level5 * 1e3:.4g} mV)")

    # TAIL OF THE 50 UA PULSE
    tail_end = times["t_off50"] + TAIL_DELAY_S + TAIL_WIDTH_S / 2
    if tail_end > times["t_on5"] - BASELINE_S:
        raise MeasureError(f"the tail window ends at {tail_end:.4g} s, inside the 5 uA pulse or its baseline")
    tail50 = tail.tail_pct(t, vdiff, base50, level50, times["t_off50"], TAIL_DELAY_S, TAIL_WIDTH_S)

    # DEVICE STRESS
    devices = netlist.parse_listing(log)
    if not devices.npn:
        raise MeasureError("run.log holds no npn13G2 line of an expanded listing (listing e)")
    _, nodes = wrdata.read(folder / "nodes.txt", scale="time")
    low_impedance = post.read_list(LOW_IMPEDANCE_LIST)
    (vce_max, vce_device), (highz_max, highz_device) = stress.vce_stress(devices.npn, nodes, low_impedance)
    vds, sink = stress.vds_min(devices.mos, nodes, post.read_list(SINK_LIST))

    return {
        "level_mv": level50 * 1e3,
        "overshoot_pct": overshoot,
        "tail_pct": tail50,
        "level5_mv": level5 * 1e3,
        "gain_ratio_db": 20 * math.log10(ratio),
        "vce_max_v": vce_max,
        "vce_highz_max_v": highz_max,
        "sink_vds_min_v": vds,
    }, [f"vce_max_v at {vce_device}", f"vce_highz_max_v at {highz_device}", f"sink_vds_min_v at {sink}"]


post.run(measure)
