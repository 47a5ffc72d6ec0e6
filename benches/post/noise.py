# ngspice's own inoise_total integrates each noise source on its own and gave
# nan or ten times the spectrum's integral at ss_cold on some sweeps, so the
# row is integrated here from the input-referred spectrum.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parents[2]))  # run by path, so the root is not on sys.path

from measure import noise, post, wrdata  # noqa: E402


def measure(folder):
    f, vectors = wrdata.read(folder / "noise_density.txt", ["inoise_spectrum"], scale="frequency")
    return {"in_rms_ua": noise.integrated_rms(f, vectors["inoise_spectrum"], noise.ROW_BAND) * 1e6}, []


post.run(measure)
