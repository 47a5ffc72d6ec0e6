"""Plot the channel transimpedance for several bond-wire inductances.

Usage: python doc/plots/wire_sweep.py RUNS_FOLDER OUT.png TITLE
RUNS_FOLDER holds one folder per run of the ac bench (as signoff sim leaves
them, named CORNER_lbw_VALUE), each with its ac.txt.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))
from measure import response, wrdata  # noqa: E402


def runs(folder):
    found = []
    for path in sorted(Path(folder).glob("*_lbw_*/ac.txt")):
        value = re.search(r"_lbw_([0-9.]+)([pn])", path.parent.name)
        henry = float(value[1]) * {"p": 1e-12, "n": 1e-9}[value[2]]
        found.append((henry, path))
    if not found:
        raise SystemExit(f"{folder}: no ac runs with lbw")
    return sorted(found)


def main(folder, out, title):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    top = -np.inf
    for henry, path in runs(folder):
        f, vectors = wrdata.read(path, ["zt"], scale="frequency")
        zt = vectors["zt"]
        bandwidth = response.bandwidth(f, zt, 100e6) / 1e9
        label = "no wire" if henry < 10e-12 else f"L_BW {henry * 1e9:.2f} nH"
        level = 20 * np.log10(np.abs(zt))
        top = max(top, level.max())
        axes.semilogx(f / 1e9, level, label=f"{label}, {bandwidth:.1f} GHz")
    axes.set_xlim(0.1, 30)
    axes.set_ylim(top - 24, top + 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: wire_sweep.py RUNS_FOLDER OUT.png TITLE")
    main(*sys.argv[1:])
