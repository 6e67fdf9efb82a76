# =============================================================================
# spice_run.py              ngspice batch runs and their printed values
# =============================================================================
import math
import re
import subprocess


class RunError(Exception):
    """A run whose output cannot be trusted."""


def simulate(folder, name, text):
    """Run one deck in the folder and return its log. A failed run raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise RunError(f"ngspice exited with {done.returncode} in {name}")
    if bad := re.findall(r"(?mi)^.*(error|timestep too small|aborted).*$", log):
        raise RunError(f"ngspice reported '{bad[0]}' in {name}")
    return log


def parse_values(text, names):
    """The last value printed as 'name = number' for each name. Missing or non-finite fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not matches:
            raise RunError(f"no value printed for {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise RunError(f"{name} is not a number: {matches[-1]!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {value}")
        found[name] = value
    return found
