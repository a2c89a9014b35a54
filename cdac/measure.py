"""ngspice runs and the figures read from their output."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


NGSPICE_FAILURE = re.compile(r"error|aborted|iteration limit|singular matrix|timestep too small", re.IGNORECASE)


def ngspice_failure(log):
    """The first line of an ngspice log that reports a failed run, or None."""
    for line in log.splitlines():
        if NGSPICE_FAILURE.search(line):
            return line.strip()
    return None


# one thread and a fixed seed in every run folder
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset rndseed=11\n"


def run_ngspice(folder, deck):
    """ngspice's log of the deck in folder, written beside it; raises when the run fails."""
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {deck} in {folder}")
    failure = ngspice_failure(log)
    if failure:
        raise MeasureError(f"ngspice reported on {deck} in {folder}: {failure}")
    return log


def printed(text, prefix, pattern):
    """(line number, name, value) of every line that starts with prefix.

    pattern matches the whole line and holds two groups, the name and the number.
    """
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(prefix):
            continue
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"line {number} can't be read: {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"line {number} holds no number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number} holds {value} for {name}")
        yield number, name, value


def read_printed(text, prefix, count):
    """Values printed as 'PREFIX017 = 1.234e-01' for the indices 0 to count - 1."""
    pattern = re.compile(rf"^({re.escape(prefix)}\d+)\s*=\s*(\S+)\s*$")
    values = {}
    for number, name, value in printed(text, prefix, pattern):
        index = int(name[len(prefix):])
        if index in values:
            raise MeasureError(f"{prefix}{index} is printed twice (line {number})")
        if index >= count:
            raise MeasureError(f"{prefix}{index} is past the last index {count - 1} (line {number})")
        values[index] = value
    missing = [index for index in range(count) if index not in values]
    if missing:
        shown = ", ".join(str(index) for index in missing[:8])
        raise MeasureError(f"{len(missing)} of {count} values of {prefix} are missing: {shown}")
    return [values[index] for index in range(count)]


def read_named(text, prefix, names):
    """Values printed as 'NAME = 1.234e-01', for exactly the given names, each once.

    Every line that starts with prefix must be one of them.
    """
    pattern = re.compile(rf"^({re.escape(prefix)}\S*)\s*=\s*(\S+)\s*$")
    expected = set(names)
    values = {}
    for number, name, value in printed(text, prefix, pattern):
        if name not in expected:
            raise MeasureError(f"line {number} prints {name}, which is not one of the {len(expected)} expected")
        if name in values:
            raise MeasureError(f"{name} is printed twice (line {number})")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:8])
        raise MeasureError(f"{len(missing)} of {len(expected)} values of {prefix} are missing: {shown}")
    return {name: values[name] for name in names}


def model_error(model, simulated):
    """Largest error of a simulated transfer against the model, and its code.

    Codes 1 and up count relative to the model's value. V_0 is 0, so code 0 counts
    in LSB of the model, (V_last - V_0)/last.
    """
    if len(model) != len(simulated):
        raise MeasureError(f"{len(simulated)} simulated codes against {len(model)} modelled")
    if len(model) < 2:
        raise MeasureError("the transfer needs at least two codes")
    for label, values in (("model", model), ("simulation", simulated)):
        for code, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"{label} value of code {code} is {value!r}")
    last = len(model) - 1
    lsb = (model[last] - model[0]) / last
    if lsb <= 0:
        raise MeasureError(f"the model's LSB is {lsb} V: the transfer must rise")

    worst, worst_code = abs(simulated[0] - model[0]) / lsb, 0
    for code in range(1, len(model)):
        if model[code] == 0:
            raise MeasureError(f"the model gives 0 V at code {code}, so its relative error is undefined")
        error = abs(simulated[code] - model[code]) / abs(model[code])
        if error > worst:
            worst, worst_code = error, code
    return worst, worst_code


def signoff_options(parser, **kinds):
    """An option --NAME of each given type, read from signoff's SIGNOFF_NAME by default."""
    for name, kind in kinds.items():
        parser.add_argument(f"--{name}", type=kind, default=os.environ.get(f"SIGNOFF_{name.upper()}"))


def require_options(args, names):
    """Raise naming every option of names that is still unset."""
    missing = [name for name in names if getattr(args, name) is None]
    if missing:
        raise MeasureError(f"give --{', --'.join(missing)}, or run under signoff")


def post_script(argv, description, label, figures, needs=("vdd", "vref"), places=4, notes=False):
    """A bench's post script: figures(folder, *needs) of the run folder, printed as 'name = value'
    to places decimals. With notes, figures returns the figures and lines to print after them.

    The folder and the corner's values come from signoff's environment or the
    command line. Returns the exit status; any failure prints why and no figure.
    """
    parser = argparse.ArgumentParser(description=description)
    signoff_options(parser, dir=Path, **{name: float for name in needs})
    args = parser.parse_args(argv)
    try:
        require_options(args, ("dir", *needs))
        found = figures(*(getattr(args, name) for name in ("dir", *needs)))
    except (OSError, ValueError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    found, lines = found if notes else (found, [])
    for name, value in found.items():
        print(f"{name} = {value:.{places}f}")
    for line in lines:
        print(line)
    return 0
