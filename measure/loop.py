import re

import numpy as np

from measure.errors import MeasureError
from measure import wrdata
from measure.response import network

START_PHASE_LIMIT_DEG = 135


def phase_margins(f, T):
    """[(frequency, margin in degrees)] at every downward crossing of |T| through 1.

    T is the return ratio, positive at low frequency for negative feedback, so the
    margin is 180 plus its phase unwrapped from the lowest frequency.
    """
    loop = network(f, T)
    logf = np.log10(loop.f)
    db = loop.s_db[:, 0, 0]
    phase = loop.s_deg_unwrap[:, 0, 0]

    # A start near 180 degrees means T carries the wrong sign, and every margin would be off by 180.
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} deg, far from 0, so it does not read as negative feedback")

    crossings = []
    for k in np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]:
        share = db[k] / (db[k] - db[k + 1])
        x = logf[k] + share * (logf[k + 1] - logf[k])
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((float(10**x), float(margin)))
    return crossings


def phase_margin(f, T, f_min=None, f_max=None):
    """(smallest margin in degrees, its frequency) over the downward crossings in [f_min, f_max]."""
    crossings = [(frequency, margin) for frequency, margin in phase_margins(f, T)
                 if (f_min is None or frequency >= f_min) and (f_max is None or frequency <= f_max)]
    if not crossings:
        raise MeasureError("|T| never falls through 1 inside the sweep")
    frequency, margin = min(crossings, key=lambda crossing: crossing[1])
    return margin, frequency


def unity_gain_frequency(f, T):
    """The first downward crossing of |T| through 1."""
    crossings = phase_margins(f, T)
    if not crossings:
        raise MeasureError("|T| never falls through 1 inside the sweep")
    return crossings[0][0]


def modulus_margin(f, T):
    """(smallest |1 + T|, its frequency): the distance of the loop gain from -1, with or without a unity crossing."""
    loop = network(f, T)
    distance = np.abs(1 + loop.s[:, 0, 0])
    k = int(np.argmin(distance))
    return float(distance[k]), float(loop.f[k])


def read_loops(path):
    """(f, {name: return ratio}) from a wrdata file of complex loop gains with plain names."""
    f, loops = wrdata.read(path, scale="frequency")
    if not loops:
        raise MeasureError(f"{path}: no vector")
    for name, gain in loops.items():
        if not re.fullmatch(r"[a-z_]\w*", name) or gain.dtype.kind != "c":
            raise MeasureError(f"{path}: {name} is not a complex return ratio with a plain name")
    return f, loops
