import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def write(cell, folder):
    """A tile's cell written to folder as NAME.gds."""
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


def damage(path, edit):
    """Rewrite a one-cell GDS after edit has changed its cell."""
    library = gdstk.read_gds(str(path))
    edit(library.cells[0])
    library.write_gds(str(path))
