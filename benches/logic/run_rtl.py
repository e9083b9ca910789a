#!/usr/bin/env python3
# ============================================================================
# run_rtl.py
# Compile and run an Icarus bench, print its figure
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

AROUND_MODEL = [
    "rtl/gadroop_sync.sv",
    "rtl/gadroop_counter.sv",
    "rtl/gadroop_seq.sv",
    "rtl/gadroop_logic.sv",
    "model/gadroop_channel.sv",
    "model/gadroop_sensor.sv",
    "benches/logic/gadroop_domain.sv",
    "benches/logic/gadroop_logic_bench.sv",
]

# Bench: top module, its file, and the figure that it prints
BENCHES = {
    "logic": ("gadroop_logic_tb", "benches/logic/gadroop_logic_tb.sv", "failures"),
    "reset": ("gadroop_reset_tb", "benches/logic/gadroop_reset_tb.sv", "unknown_outputs"),
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def read_figure(text, name):
    """The count of the one line 'NAME = N' that the bench prints last."""
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(name)}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
    if not match:
        raise BenchError(f"cannot read '{lines[0].strip()}'")
    return int(match[1])


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run_bench(top, sources, name, folder):
    """Compile the sources with top, run it in folder, and return (figure, log)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
                               *[str(source) for source in sources]],
                              cwd=ROOT, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"compile of {top} failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    with log.open("a") as handle:
        handle.write(text)
    if ran.returncode:
        raise BenchError(f"run of {top} ended with status {ran.returncode}; see {log}")
    return read_figure(text, name), text


def main(arguments, benches=BENCHES):
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: run_rtl.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    top, top_file, name = benches[arguments[0]]
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "benches" / arguments[0]

    try:
        figure, text = run_bench(top, [*AROUND_MODEL, top_file], name, folder)
    except BenchError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.lstrip().startswith("failure:"):
            print(line)
    print(f"{name} = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
