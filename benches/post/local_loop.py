# Every vector in loop.txt is a complex return ratio of a local feedback loop, which may stay below unity
# gain, so the figure is the modulus margin, the least distance of T from -1.
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import loop, post  # noqa: E402


def measure(folder):
    f, loops = loop.read_loops(folder / "loop.txt")
    figures, worst = {}, []
    for name, gain in loops.items():
        margin, frequency = loop.modulus_margin(f, gain)
        figures[f"modulus_{name}"] = margin
        figures[f"gain_max_{name}_db"] = float(20 * np.log10(np.max(np.abs(gain))))
        worst.append((margin, frequency, name))

    margin, frequency, name = min(worst)
    return {"modulus_margin": margin, "modulus_freq_hz": frequency, **figures}, [f"modulus_margin from {name}"]


post.run(measure)
