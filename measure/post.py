import math
import os
import re
import sys
from pathlib import Path

from measure.errors import MeasureError


def folder():
    """The run folder that the sign-off tool names in SIGNOFF_DIR."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(name)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def echoed(text, names):
    """{name: number} from lines 'name = number' in a log; the last line of a name counts."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
        if not found:
            raise MeasureError(f"the log holds no line '{name} = number'")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"the log gives {name} = {found[-1]}, not a plain number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"the log gives {name} = {found[-1]}")
    return values


def read_list(path):
    """The entries of a list file, one a line, with # comments, in lower case."""
    entries = []
    for line in read_text(path).splitlines():
        entry = line.split("#", 1)[0].strip().lower()
        if entry:
            entries.append(entry)
    return entries


def run(measure):
    """Call measure(folder) and print its {name: value} figures, or exit non-zero with the reason."""
    try:
        figures, notes = measure(folder())
    except (MeasureError, OSError) as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{Path(sys.argv[0]).name}: {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"# {note}")
