# Every vector in loop.txt is a complex return ratio (t, or t_main and t_dummy); the first one gives ugf_mhz.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import loop, post  # noqa: E402


def measure(folder):
    f, loops = loop.read_loops(folder / "loop.txt")
    figures, worst = {}, []
    for name, gain in loops.items():
        margin, frequency = loop.phase_margin(f, gain)
        figures[f"pm_{name}_deg"] = margin
        worst.append((margin, frequency, name))

    margin, frequency, name = min(worst)
    first = next(iter(loops))
    return {
        "pm_deg": margin,
        "pm_freq_hz": frequency,
        **figures,
        "ugf_mhz": loop.unity_gain_frequency(f, loops[first]) / 1e6,
    }, [f"pm_deg from {name}, ugf_mhz from {first}"]


post.run(measure)
