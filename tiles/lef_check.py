"""Reads the kit's technology LEF and every cell LEF into OpenROAD, as a user's flow would."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).with_name("lef_check.tcl")
MARK = "lef-check: "
CREATED = re.compile(r"\[INFO ODB-0227\] LEF file: (?P<path>\S+), created (?P<what>.+)$")
REPORT = re.compile(r"read (?P<path>\S+) macro (?P<name>\S+) class (?P<kind>\S+) pins (?P<pins>\d+) "
                    r"size (?P<width>\d+) (?P<height>\d+)$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
PIN = re.compile(r"^\s*PIN\s+\S+\s*$", re.MULTILINE)
# OpenROAD's database unit in the sky130 technology LEF
DBU_PER_UM = 1000


def expected(path):
    """Macro name, pin count and size in database units that a cell LEF declares."""
    text = Path(path).read_text()
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise ValueError(f"{path}: {len(sizes)} SIZE statements, not one")
    width, height = (round(float(value) * DBU_PER_UM) for value in sizes[0])
    return Path(path).stem, len(PIN.findall(text)), (width, height)


def judge(log, tech, lefs, returncode):
    """Problems in OpenROAD's log of reading tech and then lefs, each naming the file it came from."""
    problems, reports, current, done = [], {}, None, False
    for line in log.splitlines():
        if not line.strip():
            continue
        where = current or "technology LEF"
        if line.startswith(MARK):
            message = line[len(MARK):]
            if message.startswith("reading "):
                current = message[len("reading "):]
                if current not in lefs:
                    problems.append(f"{current}: read, but not asked for")
            elif message == "done":
                done = True
            elif message.startswith("failed "):
                problems.append(message[len("failed "):])
            elif REPORT.match(message):
                match = REPORT.match(message)
                reports[match["path"]] = match
            else:
                problems.append(f"{where}: unread line {line!r}")
            continue
        created = CREATED.match(line)
        if created and created["path"] == (current or str(tech)):
            if current and created["what"] != "1 library cells":
                problems.append(f"{current}: created {created['what']}, not one library cell")
            continue
        problems.append(f"{where}: {line.strip()}")

    if returncode != 0:
        problems.append(f"openroad exited with {returncode}")
    if not done:
        problems.append("openroad stopped before reading every LEF")
    for path in lefs:
        if path not in reports:
            problems.append(f"{path}: no macro read")
            continue
        report = reports[path]
        try:
            name, pins, size = expected(path)
        except (OSError, ValueError) as error:
            problems.append(str(error))
            continue
        read = (report["name"], report["kind"], int(report["pins"]), (int(report["width"]), int(report["height"])))
        if read != (name, "BLOCK", pins, size):
            problems.append(f"{path}: OpenROAD read {read}, the file declares {(name, 'BLOCK', pins, size)}")
    return problems


def read_all(tech, lefs):
    """OpenROAD's log of reading tech and then lefs, and its exit code."""
    if not Path(tech).is_file():
        raise FileNotFoundError(f"no technology LEF at {tech}")
    environment = dict(os.environ, LEF_CHECK_TECH=str(tech), LEF_CHECK_CELLS=" ".join(lefs))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr, done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tech", required=True, help="the kit's technology LEF")
    parser.add_argument("lefs", nargs="+")
    args = parser.parse_args(argv)
    if any(" " in path for path in args.lefs):
        sys.exit("lef-check FAIL: a LEF path holds a space")

    try:
        log, returncode = read_all(args.tech, args.lefs)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"lef-check FAIL: {error}")
    problems = judge(log, args.tech, args.lefs, returncode)
    for problem in problems:
        print(f"lef-check FAIL {problem}")
    if problems:
        sys.exit(1)
    print(f"lef-check PASS: OpenROAD read {len(args.lefs)} LEFs over {Path(args.tech).name} "
          "with no warning or error")


if __name__ == "__main__":
    main()
