"""Antenna check of the drawn legs."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "antenna.tcl"
LAYOUT_SCRIPT = Path("layout") / "legs.py"
GDS = ROOT / "build" / "legs.gds"
FOLDER = ROOT / "build" / "antenna"
FAULT_FOLDER = ROOT / "build" / "antenna_fault"
FAULT_PATCH = ROOT / "tests" / "faults" / "legs_antenna_gate.patch"
MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")

# Lines that Magic and the script print, in this order, on a run that reached its end
MILESTONES = ("antenna: extracting", "antenna: checking", "Reading extract file.",
              "Building flattened netlist.", "Running antenna checks.", "antennacheck finished.")


class AntennaError(Exception):
    """A run that crashed, or a report that cannot be read."""


def parse_report(text):
    """Antenna violations in the output of layout/antenna.tcl, one dict each."""
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if line.startswith(("Error", "antenna: no ")) or "Error parsing" in line:
            raise AntennaError(f"Magic reported an error: {line}")

    # Require every milestone, in order
    positions = {}
    position = 0
    for milestone in MILESTONES:
        try:
            position = positions[milestone] = lines.index(milestone, position) + 1
        except ValueError:
            raise AntennaError(f"no '{milestone}' in the output") from None

    # Read the violations that the check printed before it finished
    violations = []
    cell = None
    checked = lines[positions["Running antenna checks."]:]
    index = 0
    while index < len(checked):
        line = checked[index]
        index += 1
        if line.startswith("Cell: "):
            cell = line[len("Cell: "):]
            continue
        if not line.startswith("Antenna violation"):
            continue

        # Read the plane and the ratio on the next line
        match = re.fullmatch(r"Antenna violation detected at plane (\S+)( contact)?", line)
        if not match or cell is None:
            raise AntennaError(f"unparsed violation line: {line}")
        ratio_line = checked[index] if index < len(checked) else ""
        ratio = re.fullmatch(r"Effective antenna ratio (\S+) > limit (\S+)", ratio_line)
        if not ratio:
            raise AntennaError(f"no ratio after: {line}")
        try:
            value, limit = float(ratio.group(1)), float(ratio.group(2))
        except ValueError:
            raise AntennaError(f"ratio is not a number: {ratio_line}") from None
        if not value > limit > 0:
            raise AntennaError(f"ratio is not over its limit: {ratio_line}")
        index += 1
        violations.append({"cell": cell, "plane": match.group(1) + (match.group(2) or ""),
                           "ratio": value, "limit": limit})
        cell = None

    # Cross-check the count against the feedback areas
    feedback = re.findall(r"^antenna: feedback (\S+)$", "\n".join(checked), re.MULTILINE)
    if len(feedback) != 1 or not feedback[0].isdigit():
        raise AntennaError("no feedback count, or more than one")
    if (int(feedback[0]) > 0) != bool(violations):
        raise AntennaError(f"{len(violations)} violations against {feedback[0]} feedback areas")
    if "antenna: done" not in checked:
        raise AntennaError("no 'antenna: done' in the output")
    return violations


def count_mos_cells(folder):
    """Cells of the extraction that hold a MOS device, so that there are gates to check."""
    count = 0
    for path in sorted(folder.glob("*.ext")):
        text = path.read_text()
        if re.search(r"^device \S+ (" + "|".join(MOS) + ")", text, re.MULTILINE):
            count += 1
    return count


def run(gds, folder):
    """Run Magic on one GDS in its own folder and return the violations."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"missing layout {gds}")
    if not os.environ.get("PDK_ROOT"):
        raise AntennaError("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"missing Magic start-up file {rcfile}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Run Magic and keep its whole output
    print(f"antenna: checking {gds} in {folder}", flush=True)
    start = time.monotonic()
    environment = dict(os.environ, ANTENNA_GDS=str(gds))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    with open(folder / "magic.log", "w") as log:
        process = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                 stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "magic.log").read_text()
    print(f"antenna: Magic finished in {time.monotonic() - start:.0f} s", flush=True)
    if process.returncode != 0:
        raise AntennaError(f"Magic exited with status {process.returncode}, see {folder / 'magic.log'}")

    violations = parse_report(text)
    if count_mos_cells(folder) == 0:
        raise AntennaError("the extraction holds no MOS device, so no gate was checked")
    return violations


def run_fault(patch, folder):
    """Apply a planted layout fault to a copy, redraw it, and check the copy."""
    if not Path(patch).is_file():
        raise AntennaError(f"missing patch {patch}")
    if folder.exists():
        shutil.rmtree(folder)
    tree = folder / "tree"
    shutil.copytree(ROOT / "layout", tree / "layout")

    # Apply the patch and redraw
    print(f"antenna: applying {patch} in {tree}", flush=True)
    for command in (["patch", "-p1", "--batch", "--forward", "-i", str(Path(patch).resolve())],
                    [sys.executable, str(LAYOUT_SCRIPT)]):
        result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
        if result.returncode != 0:
            raise AntennaError(f"{' '.join(command[:2])} failed: {result.stdout}{result.stderr}")
    return run(tree / "build" / "legs.gds", folder / "magic")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Antenna check of the drawn legs in Magic")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=None)
    parser.add_argument("--fault", nargs="?", const=str(FAULT_PATCH), default=None,
                        help="check a copy with this patch applied, which must show a violation")
    options = parser.parse_args(argv)

    try:
        if options.fault:
            violations = run_fault(options.fault, Path(options.out or FAULT_FOLDER).resolve())
        else:
            violations = run(options.gds, Path(options.out or FOLDER).resolve())
    except AntennaError as error:
        print(f"antenna: error: {error}", flush=True)
        return 2

    for violation in violations:
        print(f"antenna: {violation['cell']} at {violation['plane']}, "
              f"ratio {violation['ratio']:g} over {violation['limit']:g}")
    print(f"antenna_violations = {len(violations)}")
    if options.fault:
        caught = len(violations) > 0
        print(f"antenna: planted fault {'caught' if caught else 'missed'}")
        return 0 if caught else 1
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
