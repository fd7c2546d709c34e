#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# antenna.py    kit's Magic antenna check of a drawn cell
# ----------------------------------------------------------------------------
"""Usage: python3 tools/antenna.py [--expect N] [GDS CELL], from the project root.

Runs tools/antenna.tcl in Magic with the kit's technology file, writes
Magic's output to build/antenna/CELL.log and the violations to
build/antenna/CELL.txt, and prints them. The default cell is the drawn core.
Exits 1 on any violation, or with --expect N unless exactly N are found, and
on anything the log does not show in full.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "antenna"
SCRIPT = ROOT / "tools" / "antenna.tcl"
CORE = (ROOT / "build" / "gds" / "allband_core.gds", "allband_core")

# The core takes about five minutes on one core, its one-cut cells flattened
# as they are read.
TIMEOUT = 1800

# Magic's internal unit on sky130A, in um
UNIT = 0.005

# Plane of a violation, as Magic names it, and the layer that the marks are read on
PLANE_LAYERS = {"active": "poly", "locali": "locali", "metal1": "metal1", "metal2": "metal2",
                "metal3": "metal3", "metal4": "metal4", "metal5": "metal5"}


class AntennaError(Exception):
    """A check that did not run to its end, or a log that cannot be read in full."""


@dataclass
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple
    net: str = ""

    def gate_um(self):
        x0, y0, x1, y1 = self.gate
        return ((x0 + x1) / 2 * UNIT, (y0 + y1) / 2 * UNIT)


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
# Every line that Magic may print on a clean run. A line that matches none of
# these fails the check, because it may be a message that the check missed.
STDOUT_LINES = [re.compile(pattern) for pattern in (
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above \d+ and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to \w+ tool\.",
    r"Sourcing design \.magicrc for technology \S+ \.\.\.",
    r"\d+ Magic internal units = \d+ Lambda",
    r"Input style \S+: scaleFactor=\d+, multiplier=\d+",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"    ubm ",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading \S+ Device Generator Menu \.\.\.",
    r'Loading ".*" from command line\.',
    r'Using technology "\S+", version \S+',
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release \S+",
    r"Library name: \S+",
    r'Reading "\S+"\.',
    r"Saving contents of cell \S+",
    r"Extracting \S+ into \S+\.ext:",
    r"\S+: \d+ warnings?",
    r"Reading extract file\.",
    r"Building flattened netlist\.",
    r"Running antenna checks\.",
    r"\s*\d+ gates analyzed\.",
    r"antennacheck finished\.",
    r"Feedback #\d+: Antenna error at plane \w+",
)]
STDERR_LINES = [re.compile(pattern) for pattern in (
    r"",
    r"Total of \d+ warnings?\.",
)]

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
VIOLATION = re.compile(r"Antenna violation detected at plane (\w+)")
RATIO = re.compile(rf"Effective antenna ratio {NUMBER} > limit {NUMBER}")
GATE = re.compile(rf"Gate rect {RECT}")
ANTENNA = re.compile(rf"Antenna rect {RECT}")
MARK = re.compile(r"ANTENNA mark (\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\w+) (.+)")


def sections(text):
    """The log's stdout, stderr and exit status."""
    match = re.fullmatch(r"(?:#[^\n]*\n)*== magic stdout ==\n(.*)== magic stderr ==\n(.*)== magic exit (-?\d+) ==\n?",
                         text, re.S)
    if not match:
        raise AntennaError("the log has no stdout, stderr and exit sections")
    return match.group(1).splitlines(), match.group(2).splitlines(), int(match.group(3))


def read_violations(lines):
    """Magic's debug blocks on stderr, one for each violation."""
    violations = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Cell: "):
            index += 1
            if index == len(lines) or not VIOLATION.fullmatch(lines[index]):
                raise AntennaError(f"stderr: no violation after {line!r}")
            continue
        match = VIOLATION.fullmatch(line)
        if match:
            block = lines[index + 1:index + 4]
            found = [pattern.fullmatch(text) for pattern, text in zip((RATIO, GATE, ANTENNA), block)]
            if len(found) < 3 or not all(found):
                raise AntennaError(f"stderr: violation at line {index + 1} is not followed by its ratio and rects")
            ratio, gate, antenna = found
            violations.append(Violation(match.group(1), float(ratio.group(1)), float(ratio.group(2)),
                                        tuple(int(value) for value in gate.groups()),
                                        tuple(int(value) for value in antenna.groups())))
            index += 4
            continue
        if not any(pattern.fullmatch(line) for pattern in STDERR_LINES):
            raise AntennaError(f"stderr: unparsed line {line!r}")
        index += 1
    return violations


def parse(text, cell):
    """Violations in a log of tools/antenna.tcl on ``cell``, with their nets."""
    if not text.strip():
        raise AntennaError("the log is empty")
    stdout, stderr, status = sections(text)
    if status != 0:
        raise AntennaError(f"Magic exited with status {status}")

    marks = None
    nets = {}
    ended = False
    for line in stdout:
        if line.startswith("ANTENNA error"):
            raise AntennaError(line)
        if ended:
            raise AntennaError(f"stdout: line after the end mark {line!r}")
        if line == "ANTENNA end":
            ended = True
            continue
        count = re.fullmatch(r"ANTENNA marks (\d+)", line)
        if count:
            marks = int(count.group(1))
            continue
        mark = MARK.fullmatch(line)
        if mark:
            area = tuple(int(value) for value in mark.group(2, 3, 4, 5))
            nets.setdefault((area, mark.group(6)), set()).update(mark.group(7).split())
            continue
        if not any(pattern.fullmatch(line) for pattern in STDOUT_LINES):
            raise AntennaError(f"stdout: unparsed line {line!r}")

    for needed in (f"Extracting {cell} into {cell}.ext:", "Running antenna checks.", "antennacheck finished."):
        if needed not in stdout:
            raise AntennaError(f"stdout: no {needed!r}")
    if marks is None or not ended:
        raise AntennaError("stdout: the script did not reach its end")

    violations = read_violations(stderr)
    if bool(violations) != bool(marks):
        raise AntennaError(f"{len(violations)} violations printed but {marks} shapes marked")
    for violation in violations:
        layer = PLANE_LAYERS.get(violation.plane)
        names = sorted(nets.get((violation.antenna, layer), ()))
        violation.net = " ".join(names) if names else "(unnamed)"
    return violations


# ----------------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------------
def run_magic(gds, cell, folder):
    magic = shutil.which("magic")
    if magic is None:
        raise AntennaError("magic is not installed")
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"no Magic startup file at {rcfile} (is PDK_ROOT set?)")
    if not gds.is_file():
        raise AntennaError(f"no layout at {gds} (run make gds)")

    # stale .ext files would be read back in place of this run's
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # paths relative to the run folder, so that the log names no checkout
    environment = dict(os.environ, ANTENNA_GDS=os.path.relpath(gds.resolve(), folder), ANTENNA_CELL=cell)
    try:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), os.path.relpath(SCRIPT, folder)],
                                cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"Magic did not finish within {TIMEOUT} s") from None
    stdout, stderr = (text if text.endswith("\n") or not text else text + "\n"
                      for text in (result.stdout, result.stderr))
    return (f"# Magic antenna check of {cell} in {os.path.relpath(gds.resolve(), ROOT)}, written by tools/antenna.py\n"
            f"== magic stdout ==\n{stdout}== magic stderr ==\n{stderr}== magic exit {result.returncode} ==\n")


def judge(text, cell, expect=0):
    """Exit status and report of a log: 0 when it holds exactly ``expect`` violations."""
    try:
        violations = parse(text, cell)
    except AntennaError as error:
        return 1, f"ANTENNA ERROR {cell}: {error}\n"

    lines = [f"Antenna check of {cell}: {len(violations)} violations"]
    if violations:
        lines.append(f"  {'Net':<24} {'Plane':<8} {'Ratio':>9} {'Limit':>9}   Gate (um)")
        for violation in violations:
            x, y = violation.gate_um()
            lines.append(f"  {violation.net:<24} {violation.plane:<8} {violation.ratio:>9.1f} {violation.limit:>9.1f}"
                         f"   ({x:.2f}, {y:.2f})")
    if len(violations) != expect:
        lines.append(f"ANTENNA FAIL {cell}: {len(violations)} violations, {expect} expected")
        return 1, "\n".join(lines) + "\n"
    lines.append(f"ANTENNA PASS {cell}" + (f": the {expect} expected violations found" if expect else ""))
    return 0, "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="kit's Magic antenna check of a drawn cell")
    parser.add_argument("--expect", type=int, default=0, help="number of violations the cell must show")
    parser.add_argument("layout", nargs="*", help="GDS and cell (default: the drawn core)")
    args = parser.parse_args(argv)
    if len(args.layout) not in (0, 2):
        parser.error("give both GDS and CELL, or neither")
    gds, cell = (pathlib.Path(args.layout[0]), args.layout[1]) if args.layout else CORE

    try:
        text = run_magic(gds, cell, OUT / cell)
    except AntennaError as error:
        print(f"ANTENNA ERROR {cell}: {error}")
        return 1
    (OUT / f"{cell}.log").write_text(text)
    status, report = judge(text, cell, args.expect)
    (OUT / f"{cell}.txt").write_text(report)
    print(report + f"Magic's log: {(OUT / (cell + '.log')).relative_to(ROOT)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
