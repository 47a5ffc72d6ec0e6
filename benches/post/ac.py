# Every figure of zt in ac.txt is taken against its level at 100 MHz.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import post, response, wrdata  # noqa: E402

REFERENCE_HZ = 100e6


def measure(folder):
    f, vectors = wrdata.read(folder / "ac.txt", ["zt"], scale="frequency")
    zt = vectors["zt"]
    peak_db, peak_hz = response.peaking(f, zt, REFERENCE_HZ)
    return {
        "zt_dbohm": response.level_db(f, zt, REFERENCE_HZ),
        "bw_ghz": response.bandwidth(f, zt, REFERENCE_HZ) / 1e9,
        "peak_db": peak_db,
        "peak_ghz": peak_hz / 1e9,
        "fl_mhz": response.low_cutoff(f, zt, REFERENCE_HZ) / 1e6,
    }, []


post.run(measure)
