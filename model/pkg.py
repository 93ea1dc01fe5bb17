"""The logic's timing constants, read from rtl/gc_pkg.sv (their one source) for the model and the logic bench.

    from model.pkg import PKG
    PKG.W, PKG.W_ST, PKG.FORCE_SETTLE, PKG.LOCK_COUNT ...

Each `localparam int NAME = <decimal>;` line of the package becomes an attribute. A line that starts a
localparam but does not parse raises, as does a missing package file: the model never runs on guessed
constants.
"""

import re
from pathlib import Path
from types import SimpleNamespace

PKG_FILE = Path(__file__).resolve().parent.parent / "rtl" / "gc_pkg.sv"

_LINE = re.compile(r"^\s*localparam\s+int\s+([A-Z_][A-Z0-9_]*)\s*=\s*([0-9]+)\s*;")


def read_pkg(path=PKG_FILE):
    """Return the package's integer constants as a namespace (and .as_dict())."""
    text = Path(path).read_text()
    values = {}
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("//", 1)[0]
        if "localparam" not in code:
            continue
        m = _LINE.match(code)
        if not m:
            raise ValueError(f"{path}:{n}: localparam line not a plain decimal int: {line.strip()}")
        if m.group(1) in values:
            raise ValueError(f"{path}:{n}: {m.group(1)} defined twice")
        values[m.group(1)] = int(m.group(2))
    if not values:
        raise ValueError(f"{path}: no localparam found")
    ns = SimpleNamespace(**values)
    ns.as_dict = lambda: dict(values)
    return ns


PKG = read_pkg()
