import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT))

from measure import post  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
PARAMS_CARD = "model_params.sp"


def localize(deck, model_run, values):
    """The text of a model deck run beside the model bench's run at model_run.

    The header of that run comes first, so the deck sees its supply, wire length and options.
    The model card is the one fitted in that run, benches are included by absolute path, and
    each parameter in values replaces the deck's own.
    """
    model_run = Path(model_run).absolute()
    header = model_run / "header.spice"
    card = model_run / PARAMS_CARD
    for path in (header, card):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file; run the model bench first")
    set_by_header = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header.read_text())}

    lines = (BENCHES / deck).read_text().splitlines()
    body = [lines[0], f".include {header}"]
    replaced = set()
    for line in lines[1:]:
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        param = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if include and include.group(1) == PARAMS_CARD:
            body.append(f".include {card}")
        elif include:
            path = BENCHES / include.group(1)
            if not path.is_file():
                raise MeasureError(f"{deck}: includes {include.group(1)}, which is not in benches/")
            body.append(f".include {path.resolve()}")
        elif param and param.group(1) in values:
            body.append(f".param {param.group(1)}={values[param.group(1)]}")
            replaced.add(param.group(1))
        elif param and param.group(1).lower() in set_by_header:
            continue
        else:
            body.append(line)
    missing = set(values) - replaced
    if missing:
        raise MeasureError(f"{deck} has no .param {', '.join(sorted(missing))}")
    return "\n".join(body) + "\n"


def simulate(deck, model_run, folder, values=None):
    """Run a model deck in folder and return its log; any ngspice error fails the run.

    ngspice finds the compiled model through the .spiceinit in SPICE_USERINIT_DIR, and runs on
    one thread, as in the sign-off runs.
    """
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise MeasureError("SPICE_USERINIT_DIR must name a folder whose .spiceinit loads the compiled model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(deck).stem
    path = folder / f"{name}.sp"
    path.write_text(localize(deck, model_run, values or {}))

    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = post.read_text(log)
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*(error|fatal)\b", line)]
    if status or errors:
        raise MeasureError(f"{path}: ngspice {'exited with ' + str(status) if status else 'reported errors'}: "
                           f"{(errors or ['see ' + str(log)])[0]}")
    return text

