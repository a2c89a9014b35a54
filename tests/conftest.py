import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from cdac.measure import read_named

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def project_copy(folder, unit="u6", patch=None, edit=None):
    """A copy of the project in folder with patch applied and edit(copy) run, and its
    layouts built. The copy's benches run with the project's own venv."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    copy = folder / "project"
    for name in ("tiles", "cdac", "signoff", "netlist", "benches"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "build").mkdir()
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    if edit:
        edit(copy)
    subprocess.run([sys.executable, "-m", "cdac.build", unit], cwd=copy, check=True, capture_output=True)
    return copy


def regenerate_schematics(copy):
    """The copy's netlist/ written again from its plan, as make netlist does."""
    subprocess.run([sys.executable, "-m", "cdac.schematics"], cwd=copy, check=True, capture_output=True)


def extracted_copy(folder, cell, unit="u6", patch=None, edit=None):
    """A copy of the project as project_copy makes it, and the netlist of cell that
    signoff extracts there."""
    copy = project_copy(folder, unit, patch, edit)
    run = subprocess.run(["signoff", "extract", "signoff/cdac.toml", cell, "-D", f"unit={unit}"],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy, copy / "build" / "extracted" / f"{cell}.spice"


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


def signoff_checks(folder, cells, checks):
    """signoff's output on cells written to folder under the project as NAME.gds and NAME.spice."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    where = folder.relative_to(ROOT)
    config = folder / "cells.toml"
    config.write_text(f'include = "signoff/cdac.limits.toml"\nname = "{folder.name}"\n[library]\n'
                      f"cells = [{', '.join(repr(name) for name in cells)}]\n"
                      f'layout = "{where}/{{cell}}.gds"\nschematic = "{where}/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", checks, "-v"],
                         cwd=ROOT, capture_output=True, text=True)
    return run.stdout + run.stderr


def command_figures(folder, names):
    """Figures that a command bench printed in its run folder's command.log, each once."""
    text = (folder / "command.log").read_text()
    return {name: read_named(text, name, [name])[name] for name in names}


def signoff_sim(bench, corners, out, unit="u6", schematic=True, root=ROOT, config="signoff/cdac.toml", at=None):
    """Run folders by corner of one bench on cdac8's schematic, or on its extracted
    netlist, with no mismatch sample, and with each parameter of at set to its one value.

    signoff sim also exits 1 when a figure misses its row, so the caller judges the
    run by the figures it reads from the folders.
    """
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    at = at or {}
    settings = [word for name, value in at.items() for word in ("--at", f"{name}={value}")]
    command = ["signoff", "sim", config, bench, *(["--schematic"] if schematic else []),
               "--corner", ",".join(corners), "--samples", "0", "-D", f"unit={unit}", "--out", str(out), *settings]
    run = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(run.stdout + run.stderr)

    # signoff names a run folder after its corner and each value it sets, read as a number
    changes = "".join(f" {name}={float(value)}" for name, value in at.items())
    return {corner: Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", corner + changes) for corner in corners}
