import dataclasses
import re

from measure.errors import MeasureError

# Expanded-listing lines as ngspice prints them for the kit's subcircuits:
#   1371 : q.xdut.xq1.qnpn13g2 c b e s1 t model ...
#    820 : n.xdut.xm1.nsg13_hv_nmos d g s b model ...
NPN_LINE = re.compile(r"^\s*\d+\s*:\s*q\.(\S+)\.qnpn13g2\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)
MOS_LINE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_hv_(nmos|pmos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)


@dataclasses.dataclass(frozen=True)
class Npn:
    path: str  # the npn13G2 instance, as xdut.xtia.xq1
    collector: str
    base: str
    emitter: str
    substrate: str


@dataclasses.dataclass(frozen=True)
class HvMos:
    path: str  # the sg13_hv_nmos or sg13_hv_pmos instance
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str  # nmos or pmos


@dataclasses.dataclass(frozen=True)
class Listing:
    npn: tuple
    mos: tuple


def parse_listing(text):
    """The npn13G2 and HV MOS devices in the text of an ngspice 'listing e', node 0 being ground."""
    found = {}
    for line in text.splitlines():
        if match := NPN_LINE.match(line):
            device = Npn(*(part.lower() for part in match.groups()))
        elif match := MOS_LINE.match(line):
            path, kind, *nodes = (part.lower() for part in match.groups())
            device = HvMos(path, *nodes, kind)
        else:
            continue

        # A deck can print the listing more than once.
        key = (type(device), device.path)
        if found.setdefault(key, device) != device:
            raise MeasureError(f"the listing connects {device.path} in two different ways")
    devices = list(found.values())
    return Listing(tuple(device for device in devices if isinstance(device, Npn)),
                   tuple(device for device in devices if isinstance(device, HvMos)))
