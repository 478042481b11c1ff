#==============================================================================
# lef.py : cell size from a LEF abstract
#==============================================================================

import re
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class LefError(ValueError):
    pass


def macro_size(text, cell, source):
    """(width, height) in um of one MACRO of a LEF text."""
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise LefError(f"{source}: no MACRO {cell}")
    size = SIZE.search(match.group(1))
    if not size:
        raise LefError(f"{source}: no SIZE line in MACRO {cell}")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LefError(f"{source}: cannot read the size in {size.group(0).strip()!r}") from None


def cell_size(path, cell):
    """(width, height) in um of a cell from its own LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF of {cell}")
    return macro_size(path.read_text(), cell, path)
