# ============================================================================
# model_blocks.py  Block runs that give the channel model's parameters
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CLOCK_PERIOD = 10e-9
RTL = ["rtl/gadroop_sync.sv", "rtl/gadroop_counter.sv", "rtl/gadroop_seq.sv", "rtl/gadroop_logic.sv",
       "model/gadroop_channel.sv", "model/gadroop_sensor.sv"]

# node A levels of the slope window in steps.sp
SLOPE_HIGH = 0.61
SLOPE_LOW = 0.59

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|[Tt]imestep too small|aborted|failed!|"
                           r"no such vector|is not available|Unable to open|Undefined parameter")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def channel_top():
    """The channel's top subcircuit from the design, without its cell includes."""
    text = (ROOT / "spice" / "gadroop.spice").read_text()
    match = re.search(r"(?ms)^\.subckt gadroop .*?^\.ends gadroop\b", text)
    if not match:
        raise BenchError("spice/gadroop.spice holds no subcircuit gadroop")
    return match[0]


def set_params(text, values):
    """The deck with each named .param default replaced by the given value."""
    for name, value in values.items():
        pattern = rf"(?im)^(\.param\b.*?[ \t]{re.escape(name)}\s*=\s*)(\S+)"
        if len(re.findall(pattern, text)) != 1:
            raise BenchError(f"the deck sets no single default for {name}")
        text = re.sub(pattern, lambda match: f"{match[1]}{value:.9g}", text)
    return text


def write_deck(template, folder, header, netlist, values=None):
    """Write a template deck into its own run folder with the run's header, cells and values."""
    text = (HERE / template).read_text()
    text = text.replace(".include header.spice", f'.include "{header}"')
    text = text.replace(".include cells.spice", f'.include "{netlist}"')
    text = text.replace(".include channel.spice", channel_top())
    text = set_params(text, values or {})
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / template
    deck.write_text(text)
    return deck


def run_ngspice(deck):
    """Run a deck in its folder and return its log; any error or failed measure raises."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "run.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if SPICE_FAILURE.search(line)]
    if done.returncode or failures:
        reason = failures[0] if failures else f"exit {done.returncode}"
        raise BenchError(f"{deck.parent.name}/{deck.name}: {reason}")
    return log


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def printed(text, names):
    """{name: [values in order]} of the 'name = number' lines for the given names."""
    figures = {name: [] for name in names}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match and match[1] in figures:
            if not re.fullmatch(NUMBER, match[2]):
                raise BenchError(f"cannot read {match[1]} in '{line.strip()}'")
            figures[match[1]].append(float(match[2]))
    missing = [name for name, values in figures.items() if not values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return figures


def single(text, names):
    """{name: value} where each name is printed exactly once."""
    figures = printed(text, names)
    repeated = [name for name, values in figures.items() if len(values) != 1]
    if repeated:
        raise BenchError(f"{', '.join(repeated)} printed more than once")
    return {name: values[0] for name, values in figures.items()}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def step_parameters(log):
    """Ramp slope, pedestal on A and step left on B from the steps deck."""
    figures = single(log, ["sampled_first", "sampled_second", "node_a_start", "node_b_start",
                           "slope_high_at", "slope_low_at"])
    elapsed = figures["slope_low_at"] - figures["slope_high_at"]
    if elapsed <= 0:
        raise BenchError("node A did not fall through the slope window")
    return {"SLOPE": (SLOPE_HIGH - SLOPE_LOW) / elapsed,
            "PEDESTAL": figures["node_a_start"] - figures["sampled_first"],
            "INJECT_B": figures["node_b_start"] - figures["sampled_second"]}


def comparator_parameters(log):
    """Offset and both delays from the comparator deck."""
    figures = single(log, ["comparator_offset", "crossing_down", "output_fall", "crossing_up", "output_rise"])
    fall = figures["output_fall"] - figures["crossing_down"]
    rise = figures["output_rise"] - figures["crossing_up"]
    if fall <= 0 or rise <= 0:
        raise BenchError("the comparator output moved before its input crossed the trip point")
    return {"OFFSET": figures["comparator_offset"], "DELAY_FALL": fall, "DELAY_RISE": rise}


def block_parameters(folder, header, netlist):
    """Every model parameter at the run's corner, from the steps and comparator decks."""
    steps = step_parameters(run_ngspice(write_deck("steps.sp", folder / "steps", header, netlist)))
    measured = {"slope": steps["SLOPE"], "pedestal": steps["PEDESTAL"]}
    comparator = comparator_parameters(run_ngspice(write_deck("comp.sp", folder / "comp", header, netlist, measured)))

    # Held-node drift is left at zero. The hold bench puts it under 0.06 LSB
    # over a 41 us window at every corner, and a conversion holds node A for
    # about a tenth of that.
    return {"SLOPE": steps["SLOPE"], "PEDESTAL": steps["PEDESTAL"], "INJECT_A": 0.0,
            "INJECT_B": steps["INJECT_B"], "DRIFT_A": 0.0, "DRIFT_B": 0.0, **comparator}


def parameter_figures(parameters):
    """The parameters as printed figures, in the units that the datasheet uses."""
    return {"slope_v_per_us": parameters["SLOPE"] * 1e-6,
            "gain_cpm": 1e-3 / (parameters["SLOPE"] * CLOCK_PERIOD),
            "pedestal_mv": parameters["PEDESTAL"] * 1e3,
            "inject_b_mv": parameters["INJECT_B"] * 1e3,
            "offset_mv": parameters["OFFSET"] * 1e3,
            "delay_fall_ns": parameters["DELAY_FALL"] * 1e9,
            "delay_rise_ns": parameters["DELAY_RISE"] * 1e9}


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run_icarus(top, sources, folder, values, plusargs=()):
    """Compile a testbench top with -P values and run it; return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{top}.vvp"
    words = ["iverilog", "-g2012", "-o", str(compiled), "-s", top]
    words += [f"-P{top}.{name}={value:.9g}" for name, value in values.items()]
    words += [str(ROOT / source) for source in RTL + sources]
    done = subprocess.run(words, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp failed in {folder.name}: exit {done.returncode}")
    return done.stdout


def run_environment():
    """The run folder, header and netlist that signoff gives a command."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff sim") from None
