import os
import re
import subprocess
from pathlib import Path

from measure.errors import MeasureError

BENCHES = Path(__file__).absolute().parents[1] / "benches"


def localize(deck, header, replace=None, values=None):
    """The text of a bench deck to run in a folder of its own, with a sign-off header.

    The header comes right after the title, and the deck's parameters that it sets are
    dropped, so the header's values hold. An include named in replace gives way to those
    lines, any other include must be a file in benches/ and is made absolute, and each
    parameter in values replaces the deck's own.
    """
    header = Path(header).absolute()
    if not header.is_file():
        raise MeasureError(f"{header}: no such file")
    replace, values = replace or {}, values or {}
    set_by_header = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header.read_text())}

    lines = (BENCHES / deck).read_text().splitlines()
    body = [lines[0], f".include {header}"]
    replaced = set()
    for line in lines[1:]:
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        param = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if include and include.group(1) in replace:
            body += replace[include.group(1)]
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


def run(text, folder, name):
    """Run a deck's text as folder/name.sp on one thread and return its log; any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*(error|fatal)\b", line)]
    if status or errors:
        raise MeasureError(f"{path}: ngspice {'exited with ' + str(status) if status else 'reported errors'}: "
                           f"{(errors or ['see ' + str(log)])[0]}")
    return text
