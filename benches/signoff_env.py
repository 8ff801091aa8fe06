"""The run that signoff set up for a command bench, from its SIGNOFF_* variables."""

import os
import re
from pathlib import Path

BASE = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
# signoff heads each extracted cell in a bench netlist with this line
EXTRACTED = r"^\* (\S+), extracted by "


class SignoffEnvError(RuntimeError):
    pass


def read(error=SignoffEnvError, extra=(), files=(), cells=()):
    """header, netlist, dir, vdd, corner, temp and process; anything missing or garbled raises error.

    extra names more variables that must be set, files more files that must exist, and cells the
    subcircuits that the netlist must hold.
    """
    missing = [name for name in BASE + tuple(extra) if not os.environ.get(name)]
    if missing:
        raise error(f"not set: {', '.join(missing)} (run through signoff)")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist, *map(Path, files)):
        if not path.is_file():
            raise error(f"no such file: {path}")
    if cells:
        text = netlist.read_text().lower()
        absent = [cell for cell in cells if f".subckt {cell} " not in text]
        if absent:
            raise error(f"the netlist lacks the cells {', '.join(absent)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not 0.5 < vdd < 2.0:
        raise error(f"SIGNOFF_VDD out of range: {vdd}")
    return {"header": header, "netlist": netlist, "dir": Path(os.environ["SIGNOFF_DIR"]).resolve(), "vdd": vdd,
            "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "temp": os.environ.get("SIGNOFF_TEMP", "unnamed"),
            "process": os.environ.get("SIGNOFF_PROCESS", "")}


def extracted_cells(netlist):
    """Names of the cells that signoff took from a layout's extraction into this netlist."""
    text = Path(netlist).read_text()
    return sorted(set(re.findall(EXTRACTED, text, re.MULTILINE)))


def source(netlist):
    """'schematic', or the extracted cells named, for the line every bench prints about its netlist."""
    extracted = extracted_cells(netlist)
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other cells schematic"
