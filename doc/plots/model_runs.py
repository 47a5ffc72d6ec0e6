import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT))

from measure import decks  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

PARAMS_CARD = "model_params.sp"


def localize(deck, model_run, values):
    """The text of a model deck run beside the model bench's run at model_run.

    The header of that run comes first, so the deck sees its supply, wire length and options,
    and the model card is the one fitted in that run.
    """
    model_run = Path(model_run).absolute()
    card = model_run / PARAMS_CARD
    if not card.is_file():
        raise MeasureError(f"{card}: no such file; run the model bench first")
    return decks.localize(deck, model_run / "header.spice", {PARAMS_CARD: [f".include {card}"]}, values)


def simulate(deck, model_run, folder, values=None):
    """Run a model deck in folder and return its log; any ngspice error fails the run.

    ngspice finds the compiled model through the .spiceinit in SPICE_USERINIT_DIR.
    """
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise MeasureError("SPICE_USERINIT_DIR must name a folder whose .spiceinit loads the compiled model")
    return decks.run(localize(deck, model_run, values or {}), folder, Path(deck).stem)
