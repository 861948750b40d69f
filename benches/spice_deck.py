import re
import subprocess
import time
from pathlib import Path

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_FILES = {"wur_bias.sp", "wur_detector.sp", "wur_fgamp.sp", "wur_trim.sp", "wur_comparator.sp", "wur_seqsupply.sp"}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
# ngspice reports these and carries on, so a run that shows one is void; a warning (a singular
# matrix at the first operating point try, before gmin stepping) is not
FAILURE = re.compile(r"\berror\b|timestep too small|aborted|unable to open input file", re.IGNORECASE)


class RunError(Exception):
    pass


# DECKS
def flatten(path, root, seen=()):
    """The file's lines with $ROOT replaced and every .include of the project read in place."""
    path = Path(path)
    if path in seen:
        raise RunError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).is_relative_to(root):
            included = Path(match.group(1))
            if included.name in CELL_FILES:
                raise RunError(f"{path} includes the cell file {included.name}, which the netlist gives")
            lines.append(f"* {included.relative_to(root)}")
            lines.extend(flatten(included, root, seen + (path,)))
        else:
            lines.append(line)
    return lines


def check_image_path(lines, root):
    """Refuses a co-simulated deck in a checkout whose path has capitals.

    ngspice lowercases every line of a deck, the d_cosim image path with it, so Icarus would be
    asked for a file that does not exist and the sequencer would run with no ports.
    """
    root = str(root)
    if root != root.lower() and any("d_cosim" in line.lower() for line in lines):
        raise RunError(f"the checkout path {root} has capital letters, which ngspice lowercases in the "
                       "d_cosim image path, so the sequencer would never run; check out under a "
                       "lowercase path")


# LOGS
def void_reason(log_text):
    """The first line of an ngspice log that voids the run, or None."""
    for line in log_text.splitlines():
        if FAILURE.search(line) and not line.lstrip().lower().startswith("warning"):
            return line.strip()
    return None


def run_ngspice(name, folder):
    """Runs run.sp in its folder into run.log and returns the seconds taken; a void run raises."""
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    failure = void_reason((folder / "run.log").read_text(errors="replace"))
    if result.returncode != 0 or failure:
        raise RunError(f"{name}: ngspice returned {result.returncode}"
                       + (f", '{failure}'" if failure else "") + f" (see {folder}/run.log)")
    return seconds
