"""ngspice runs of the project's command benches, and the figures that their decks print."""
import math
import re
import subprocess
from pathlib import Path

FAILURES = ("error", "timestep too small", "simulation(s) aborted", "could not be simulated",
            "no such vector", "is not available", "unable to open")


class SpiceError(RuntimeError):
    pass


def logical_lines(text):
    """Lines of SPICE text, stripped, with continuation lines joined to the line above."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def failure(log):
    """The first line of an ngspice log that tells of a failure, or None. The echoed title
    line is skipped, since titles such as 'error amplifier' name no failure."""
    for line in log.splitlines():
        if line.startswith("Circuit:"):
            continue
        lowered = line.lower()
        if any(word in lowered for word in FAILURES):
            return line.strip()
    return None


def run(deck, folder, name):
    """Writes NAME.sp in folder, runs ngspice in batch there, and returns its log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SpiceError(f"ngspice {path} exited with {result.returncode}; see {log}")
    found = failure(text)
    if found is not None:
        raise SpiceError(f"ngspice {path}: {found!r} in {log}")
    return text


def printed(text, name):
    """The value that a deck printed once as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SpiceError(f"{name} is printed {len(found)} times, not once")
    try:
        number = float(found[0])
    except ValueError:
        raise SpiceError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(number):
        raise SpiceError(f"{name} is {found[0]}")
    return number
