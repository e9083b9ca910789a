# ============================================================================
# sweep_bench.py  Tracking sweep on the model at one corner
# ============================================================================

import csv
import re
import sys

import model_blocks as blocks
from model_blocks import BenchError

STEP_MV = 50
START_MV = 800
SOURCES = ["benches/model/gadroop_load_domain.sv", "benches/model/gadroop_sweep_tb.sv"]
FIELDS = ["supply_mv", "energy_code", "droop_code", "flags", "true_energy_fj"]


# ----------------------------------------------------------------------------
# Trajectory
# ----------------------------------------------------------------------------

def read_trajectory(output):
    """The loop's steps, its settled supply and the load's minimum, in mV."""
    steps = []
    for line in output.splitlines():
        if not line.startswith("step "):
            continue
        pairs = dict(re.findall(rf"(\w+)=({blocks.NUMBER})(?=\s|$)", line))
        if sorted(pairs) != sorted(FIELDS):
            raise BenchError(f"cannot read the step '{line.strip()}'")
        steps.append({name: float(pairs[name]) for name in FIELDS})
    if not steps:
        raise BenchError("the sweep printed no step")
    ends = blocks.single(output, ["settled_mv", "minimum_mv"])

    supplies = [step["supply_mv"] for step in steps]
    if supplies != [START_MV - STEP_MV * index for index in range(len(steps))]:
        raise BenchError(f"the loop's supplies {supplies} are not 50 mV steps down from {START_MV} mV")
    if ends["settled_mv"] not in supplies:
        raise BenchError(f"the loop settled at {ends['settled_mv']} mV, which it never read")
    return steps, ends["settled_mv"], ends["minimum_mv"]


def error_steps(settled_mv, minimum_mv):
    """Distance of the settled supply from the load's minimum, in loop steps."""
    return (settled_mv - minimum_mv) / STEP_MV


def write_trajectory(steps, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["supply_v", "energy_code", "droop_code", "flags", "true_energy_fj"])
        for step in steps:
            writer.writerow([f"{step['supply_mv'] / 1e3:.3f}", int(step["energy_code"]), int(step["droop_code"]),
                             int(step["flags"]), f"{step['true_energy_fj']:.4f}"])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    folder, header, netlist = blocks.run_environment()
    parameters = blocks.block_parameters(folder, header, netlist)
    output = blocks.run_icarus("gadroop_sweep_tb", SOURCES, folder / "sweep", parameters)
    steps, settled_mv, minimum_mv = read_trajectory(output)
    write_trajectory(steps, folder / "sweep.csv")

    for name, value in blocks.parameter_figures(parameters).items():
        print(f"{name} = {value:.6g}")
    flagged = sum(1 for step in steps if step["flags"])
    error = error_steps(settled_mv, minimum_mv)
    print(f"readings = {len(steps)}")
    print(f"flagged_readings = {flagged}")
    print(f"settled_v = {settled_mv / 1e3:.3f}")
    print(f"minimum_v = {minimum_mv / 1e3:.4f}")
    print(f"error_steps = {error:.3f}")

    # The loop must settle within one step of the minimum, on unflagged readings.
    if abs(error) > 1 or flagged:
        print(f"sweep: settled {error:+.2f} steps from the minimum with {flagged} flagged readings", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as failure:
        print(f"sweep bench: {failure}", file=sys.stderr)
        sys.exit(1)
