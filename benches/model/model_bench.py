# ============================================================================
# model_bench.py  Channel model against the transistors, five droops
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor

import model_blocks as blocks
from model_blocks import BenchError

V1_LEVELS = (0.45, 0.8)
DROOPS_MV = (4, 12, 20, 28, 36)
WORKERS = 2

CONVERSION_NAMES = ["conversion", "ramp_edge", "comparator_fall", "sampled_first", "sampled_second"]
MODEL_NAMES = ["measure_ramp_ns", "measure_fall_ns", "zero_ramp_ns", "zero_fall_ns", "droop_code", "flags"]


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def transistor_readings(log, conversions=1 + len(DROOPS_MV)):
    """(V1, V2, reading) of each droop conversion, less the zero conversion that comes first."""
    figures = blocks.printed(log, CONVERSION_NAMES)
    if figures["conversion"] != [float(number) for number in range(1, conversions + 1)]:
        raise BenchError(f"expected conversions 1 to {conversions}, read {figures['conversion']}")
    if any(len(values) != conversions for values in figures.values()):
        raise BenchError("a conversion is missing one of its figures")
    counts = [(fall - edge) / blocks.CLOCK_PERIOD
              for edge, fall in zip(figures["ramp_edge"], figures["comparator_fall"])]
    if min(counts) <= 0:
        raise BenchError("a comparator fall comes before its ramp edge")
    return [(first, second, count - counts[0])
            for first, second, count in list(zip(figures["sampled_first"], figures["sampled_second"], counts))[1:]]


def model_reading(output):
    """Unrounded reading (measurement less zero count) and droop code of one model conversion."""
    figures = blocks.single(output, MODEL_NAMES)
    if figures["flags"] != 0:
        raise BenchError(f"the model conversion is flagged ({figures['flags']:.0f})")
    period_ns = blocks.CLOCK_PERIOD * 1e9
    measure = (figures["measure_fall_ns"] - figures["measure_ramp_ns"]) / period_ns
    zero = (figures["zero_fall_ns"] - figures["zero_ramp_ns"]) / period_ns
    if measure <= 0 or zero <= 0:
        raise BenchError("a model comparator fall comes before its ramp edge")
    return measure - zero, int(figures["droop_code"])


def largest_error(model, transistor):
    """Largest |model - transistor| over paired readings, and its index."""
    if len(model) != len(transistor) or not model:
        raise BenchError(f"{len(model)} model readings against {len(transistor)} transistor readings")
    errors = [abs(left - right) for left, right in zip(model, transistor)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def label(v1, droop_mv):
    return f"v{round(v1 * 100):03d}_d{droop_mv:02d}"


def simulate(folder, header, netlist):
    """Model parameters and transistor readings, at most two ngspice runs at a time."""
    def readings(v1):
        run_folder = folder / f"readings_v{round(v1 * 100):03d}"
        deck = blocks.write_deck("readings.sp", run_folder, header, netlist, {"v1": v1})
        return transistor_readings(blocks.run_ngspice(deck))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parameters = pool.submit(blocks.block_parameters, folder, header, netlist)
        transistor = {v1: pool.submit(readings, v1) for v1 in V1_LEVELS}
        return parameters.result(), {v1: future.result() for v1, future in transistor.items()}


def model_readings(folder, parameters, v1, v2):
    output = blocks.run_icarus("gadroop_model_tb", ["benches/model/gadroop_model_tb.sv"], folder,
                               {**parameters, "V1": v1, "V2": v2})
    return model_reading(output)


def main():
    folder, header, netlist = blocks.run_environment()
    parameters, transistor = simulate(folder, header, netlist)

    rows = []
    for v1, conversions in transistor.items():
        for droop_mv, (first, second, reading) in zip(DROOPS_MV, conversions):
            name = label(v1, droop_mv)
            model, code = model_readings(folder / "model" / name, parameters, first, second)
            rows.append((name, (first - second) * 1e3, reading, model, code))
    error, worst = largest_error([row[3] for row in rows], [row[2] for row in rows])

    for name, value in blocks.parameter_figures(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, droop, reading, model, code in rows:
        print(f"droop_mv_{name} = {droop:.5f}")
        print(f"transistor_{name} = {reading:.4f}")
        print(f"model_{name} = {model:.4f}")
        print(f"error_{name} = {model - reading:+.4f}")
        print(f"code_{name} = {code}")
    print(f"largest error at {rows[worst][0]}")
    print(f"max_error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
