# ============================================================================
# casedeck.py  Runs a listed test case through signoff sim
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gadroop.toml"


def read_case(path):
    """The case file's settings as a dict of strings."""
    settings = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read '{line}'")
        settings[match[1]] = match[2]
    for key in ("bench", "corner"):
        if key not in settings:
            raise ValueError(f"{path}: no {key}")
    return settings


def parameters(case):
    """The deck parameters that the case sets."""
    return {key: value for key, value in case.items()
            if key not in ("bench", "corner") and not key.startswith("expect_")}


def command(case, folder):
    words = ["signoff", "sim", CONFIG, case["bench"], "--corner", case["corner"],
             "--samples", "0", "-j", "1", "--out", str(folder)]
    for key, value in parameters(case).items():
        words += ["--at", f"{key}={value}"]
    return words


def read_figures(text, case):
    """The figures of the case's one run, from the line that signoff sim prints for it."""
    head = f"{case['bench']} {case['corner']}"
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(head)}[ :]", line)]
    if len(lines) != 1:
        raise ValueError(f"expected one line for '{head}', found {len(lines)}")
    conditions, _, listing = lines[0].partition(": ")
    # a long listing ends in "and N more", which signoff leaves out
    listing = re.sub(r" and \d+ more$", "", listing.rstrip())
    for key, value in parameters(case).items():
        if f" {key}={value}" not in f" {conditions} ":
            raise ValueError(f"run '{conditions}' does not carry {key}={value}")
    figures = {}
    for item in listing.split(", "):
        match = re.fullmatch(r"([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", item.strip())
        if not match:
            raise ValueError(f"cannot read '{item}' in: {lines[0]}")
        figures[match[1]] = float(match[2])
    return figures


def run(case, folder):
    """Simulate the case and return its figures and the whole output."""
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on the path")
    done = subprocess.run(command(case, folder), cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    # Exit 1 only says that a row missed, which a listed case may expect.
    if done.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim failed ({done.returncode}):\n{output[-2000:]}")
    return read_figures(output, case), output
