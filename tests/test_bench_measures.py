# ============================================================================
# test_bench_measures.py  Bench read-outs on signals with known answers
# ============================================================================
# The .control block of each bench runs unchanged on a netlist of sources
# that give its nodes known edges and levels.

import re
import subprocess

import pytest

import casedeck

EDGE = 0.1e-9


def control_of(bench):
    """The bench's control sections, with the run blocks that it includes from benches/lib."""
    text = (casedeck.ROOT / "benches" / f"{bench}.sp").read_text()
    control = text[text.index(".control"):text.rindex(".endc") + len(".endc")]
    return re.sub(r"(?m)^\.include (lib/\S+)$",
                  lambda match: (casedeck.ROOT / "benches" / match[1]).read_text(), control)


def echoed(text):
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def waveform(start, events):
    """PWL text of a node that starts at a level and steps at the given times."""
    points, level = [(0.0, start)], start
    for time, value in sorted(events):
        points += [(time, level), (time + EDGE, value)]
        level = value
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def run_readout(bench, netlist, folder):
    """Run the bench's read-out on a netlist; raise where ngspice or a measure fails."""
    lines = [f"{bench} read-out on known signals"] + netlist + [control_of(bench), ".end"]
    deck = folder / f"{bench}_known.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    failed = re.findall(r"(?im)^\s*(?:meas\w*\s+)?(\w+)\s*(?:=\s*)?failed", log)
    if done.returncode or failed or re.search(r"(?m)^Error", log):
        raise RuntimeError(f"read-out failed: {failed}\n{log[-1500:]}")
    return echoed(log)


def simulate(bench, nodes, stop, folder):
    """Run the bench's read-out on sources that drive the named nodes."""
    netlist = [f"V{name} {name} 0 {text}" for name, text in nodes.items()]
    return run_readout(bench, netlist + [f".tran 1n {stop:.6g}"], folder)


def port_stub(instance, ports, port, current):
    """A block whose named port sinks a known current (negative: sources it), with a probe on it."""
    names = [port if number == ports.index(port) else f"p{number}" for number in range(len(ports))]
    ground = next(name for name in names if name != port)
    return [f".subckt {instance}_stub {' '.join(names)}", f"Iport {port} {ground} {current}", f".ends",
            f"V{instance}_{port} {instance}_{port} 0 0.5",
            f"{instance} {' '.join(f'{instance}_{port}' if name == port else '0' for name in names)} {instance}_stub",
            f".probe i({instance},{ports.index(port) + 1})"]


CORE_PORTS = ["vddd", "vss", "vsense", "va", "vb", "vped", "iramp", "trk_a", "bot_a", "trk_b", "bot_b", "ped", "ramp"]
COMP_PORTS = ["vdda", "vddd", "vss", "inp", "inn", "icomp", "out"]


# ----------------------------------------------------------------------------
# inl: end-point line through five raw conversions
# ----------------------------------------------------------------------------

def inl_nodes(counts, droops_mv, v1=0.6, period=5.5e-6):
    bot_a, bot_b, ramp, cmp, vsense = [], [], [], [], []
    for k, (count, droop) in enumerate(zip(counts, droops_mv)):
        start = k * period
        bot_a += [(start + 100e-9, 0.0), (start + 4.92e-6, 1.2)]
        bot_b += [(start + 1.74e-6, 0.0), (start + 1.77e-6, 1.2)]
        ramp += [(start + 2.41e-6, 1.2), (start + 4.91e-6, 0.0)]
        cmp += [(start + 2.0e-6, 1.2), (start + 2.41e-6 + count * 10e-9, 0.0)]
        vsense += [(start + 1.0e-6, v1 - droop / 1000), (start + 2.0e-6, v1)]
    return {"bot_a": waveform(1.2, bot_a), "bot_b": waveform(1.2, bot_b), "ramp": waveform(0.0, ramp),
            "cmp": waveform(0.0, cmp), "vsense": waveform(v1, vsense)}


@pytest.mark.parametrize("error", [1.5, -1.5])
def test_inl_finds_the_largest_deviation_either_sign(tmp_path, error):
    droops = [4, 12, 20, 28, 36]
    deviations = [0, 0.25 * error / abs(error), error, -0.5 * error / abs(error), 0]
    counts = [60 + 4 * droop + deviation for droop, deviation in zip(droops, deviations)]
    figures = simulate("inl", inl_nodes(counts, droops), 27.5e-6, tmp_path)
    assert figures["gain_cpm"] == pytest.approx(4.0, abs=0.01)
    assert figures["inl_lsb"] == pytest.approx(1.5, abs=0.02)


def test_inl_gain_follows_the_slope(tmp_path):
    droops = [4, 12, 20, 28, 36]
    counts = [30 + 2 * droop for droop in droops]
    figures = simulate("inl", inl_nodes(counts, droops), 27.5e-6, tmp_path)
    assert figures["gain_cpm"] == pytest.approx(2.0, abs=0.01)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=0.02)


def test_inl_fails_without_a_comparator_edge(tmp_path):
    droops = [4, 12, 20, 28, 36]
    nodes = inl_nodes([60 + 4 * droop for droop in droops], droops)
    nodes["cmp"] = "dc 0"
    with pytest.raises(RuntimeError):
        simulate("inl", nodes, 27.5e-6, tmp_path)


# ----------------------------------------------------------------------------
# psrr: worst pairing of measurement and zero shifts, and each own pairing
# ----------------------------------------------------------------------------

def psrr_nodes(counts, v1=0.6, droop_mv=20.0, period=10.3e-6, flags=(0, 0, 0), readings=(80, 80, 80)):
    ramp, cmp, bot_a, bot_b, vsense, done = [], [], [], [], [], []
    for conversion, count in enumerate(counts):
        edge = 1.0e-6 + conversion * period / 2
        ramp += [(edge, 1.2), (edge + 3e-6, 0.0)]
        cmp += [(edge - 0.5e-6, 1.2), (edge + count * 10e-9, 0.0)]
    for measurement in range(3):
        start = 0.5e-6 + measurement * period
        for offset in (0.0, 3.9e-6):
            bot_a += [(start + offset, 0.0), (start + offset + 50e-9, 1.2)]
        for offset in (0.2e-6, 3.0e-6, 3.9e-6, 7.0e-6):
            bot_b += [(start + offset, 0.0), (start + offset + 50e-9, 1.2)]
        vsense += [(start + 0.1e-6, v1 - droop_mv / 1000), (start + 0.5e-6, v1)]
        done += [(start + 8.0e-6, 1.2), (start + 8.01e-6, 0.0)]
    flag_code = [(0.5e-6 + k * period + 7.9e-6, value) for k, value in enumerate(flags)]
    droop_code = [(0.5e-6 + k * period + 7.9e-6, value) for k, value in enumerate(readings)]
    return {"ramp": waveform(0.0, ramp), "cmp": waveform(0.0, cmp), "bot_a": waveform(1.2, bot_a),
            "bot_b": waveform(1.2, bot_b), "vsense": waveform(v1, vsense), "done": waveform(0.0, done),
            "droop_code": waveform(0.0, droop_code), "flag_code": waveform(0.0, flag_code)}


@pytest.mark.parametrize("shifts, worst", [
    (([0.3, -0.1], [-0.2, 0.4]), 0.5),      # worst in the first pairing
    (([0.1, -0.3], [0.2, 0.0]), -0.5),      # worst in the last pairing, negative
])
def test_psrr_takes_the_worst_pairing(tmp_path, shifts, worst):
    measure, zero = shifts
    base_measure, base_zero = 150.0, 70.0
    counts = [base_measure, base_zero,
              base_measure + measure[0], base_zero + zero[0],
              base_measure + measure[1], base_zero + zero[1]]
    figures = simulate("psrr", psrr_nodes(counts), 30e-6, tmp_path)
    assert figures["shift_lsb"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("first, second", [((0.5, 0.1), (-0.2, 0.3)), ((-0.2, 0.3), (0.5, 0.1))])
def test_psrr_gives_each_measurement_against_its_own_zero(tmp_path, first, second):
    counts = [150.0, 70.0, 150.0 + first[0], 70.0 + first[1], 150.0 + second[0], 70.0 + second[1]]
    figures = simulate("psrr", psrr_nodes(counts), 30e-6, tmp_path)
    assert figures["reading_shift_1_lsb"] == pytest.approx(first[0] - first[1], abs=0.01)
    assert figures["reading_shift_2_lsb"] == pytest.approx(second[0] - second[1], abs=0.01)
    assert figures["shift_lsb"] == pytest.approx(-0.2 - 0.3, abs=0.01)


@pytest.mark.parametrize("flags", [(2, 0, 0), (0, 1, 0), (0, 0, 4)])
def test_psrr_gives_no_shift_when_a_measurement_is_void(tmp_path, flags):
    figures = simulate("psrr", psrr_nodes([150, 70, 150, 70, 150, 70], flags=flags), 30e-6, tmp_path)
    assert "shift_lsb" not in figures
    assert "reading_shift_1_lsb" not in figures and "reading_shift_2_lsb" not in figures
    assert figures["flags_any"] == sum(flags)


def test_psrr_fails_without_the_last_ramp(tmp_path):
    nodes = psrr_nodes([150, 70, 150, 70, 150, 70])
    nodes["ramp"] = waveform(0.0, [(1.0e-6, 1.2), (4.0e-6, 0.0)])
    with pytest.raises(RuntimeError):
        simulate("psrr", nodes, 30e-6, tmp_path)


# ----------------------------------------------------------------------------
# order: registered step, void when either reading is flagged
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("readings, flags, step", [((72, 80), (0, 0), 8), ((80, 72), (0, 0), -8), ((80, 0), (0, 2), None)])
def test_order_step_and_void(tmp_path, readings, flags, step):
    nodes = psrr_nodes([150, 70, 158, 70, 150, 70], flags=flags + (0,), readings=readings + (0,))
    figures = simulate("order", nodes, 30e-6, tmp_path)
    assert figures["step_analog"] == pytest.approx(8.0, abs=0.01)
    if step is None:
        assert "step_counts" not in figures
    else:
        assert figures["step_counts"] == step


# ----------------------------------------------------------------------------
# offset_reading: worst unflagged shift, flagged readings counted, rise times
# ----------------------------------------------------------------------------
# A conversion is (count, rise): count is its ramp in clock periods, or None
# when it clipped in its pedestal state; rise is the cmp rise after the ped
# edge in ns, 0 for cmp already high, or None for no rise in the state. A
# measurement is (measure, zero, reading, flags), with zero None when the
# measurement clipped and so had no zero conversion.

OFFSET_PERIOD = 10.3e-6
PEDESTAL = 640e-9


def offset_nodes(measurements, v1=0.6, droop_mv=20.0):
    start, bot_a, bot_b, vsense, ped, ramp, cmp, done, codes, flag_codes = ([] for _ in range(10))
    for number, (measure, zero, reading, flags) in enumerate(measurements):
        begin = 0.5e-6 + number * OFFSET_PERIOD
        start += [(begin, 1.2), (begin + 30e-9, 0.0)]
        bot_a += [(begin + 50e-9, 0.0), (begin + 5.0e-6, 1.2)]
        bot_b += [(begin + 2.5e-6, 0.0), (begin + 2.7e-6, 1.2)]
        vsense += [(begin + 0.1e-6, v1 - droop_mv / 1000), (begin + 2.6e-6, v1)]
        edge = begin + 2.7e-6
        for conversion in (measure, zero):
            if conversion is None:
                break
            count, rise = conversion
            ped.append((edge, 1.2))
            if rise == 0:
                cmp.append((edge - 300e-9, 1.2))
            elif rise is not None:
                cmp.append((edge + rise * 1e-9, 1.2))
            if count is None:
                off = edge + PEDESTAL
            else:
                ramp += [(edge + PEDESTAL, 1.2), (edge + PEDESTAL + (count + 1) * 10e-9, 0.0)]
                cmp.append((edge + PEDESTAL + count * 10e-9, 0.0))
                off = edge + PEDESTAL + (count + 1) * 10e-9
            ped.append((off, 0.0))
            if rise is not None and count is None:
                cmp.append((off + 20e-9, 0.0))
            edge = off + 1.33e-6
        done += [(begin + 8.8e-6, 1.2), (begin + 8.81e-6, 0.0)]
        codes.append((begin + 8.7e-6, reading))
        flag_codes.append((begin + 8.7e-6, flags))
    return {"start": waveform(0.0, start), "bot_a": waveform(1.2, bot_a), "bot_b": waveform(1.2, bot_b),
            "vsense": waveform(v1, vsense), "ped": waveform(0.0, ped), "ramp": waveform(0.0, ramp),
            "cmp": waveform(0.0, cmp), "done": waveform(0.0, done), "droop_code": waveform(0.0, codes),
            "flag_code": waveform(0.0, flag_codes)}


def clean(measure, zero, reading, zero_rise=120):
    return ((measure, 0), (zero, zero_rise), reading, 0)


def run_offset(measurements, folder):
    return simulate("offset_reading", offset_nodes(measurements), 31e-6, folder)


@pytest.mark.parametrize("positive, negative, readings, worst_lsb, worst_counts", [
    ((0.3, -0.1), (-0.2, 0.1), (80, 81, 78), 0.4, -2),     # unrounded worst with the positive offset
    ((0.1, 0.3), (-0.5, 0.1), (80, 82, 79), -0.6, 2),      # unrounded worst with the negative offset
])
def test_offset_reading_takes_the_worst_sign(tmp_path, positive, negative, readings, worst_lsb, worst_counts):
    figures = run_offset([clean(150.0, 70.0, readings[0]),
                          clean(150.0 + positive[0], 70.0 + positive[1], readings[1]),
                          clean(150.0 + negative[0], 70.0 + negative[1], readings[2])], tmp_path)
    assert figures["shift_positive_lsb"] == pytest.approx(positive[0] - positive[1], abs=0.01)
    assert figures["shift_negative_lsb"] == pytest.approx(negative[0] - negative[1], abs=0.01)
    assert figures["shift_lsb"] == pytest.approx(worst_lsb, abs=0.01)
    assert figures["shift_positive_counts"] == readings[1] - readings[0]
    assert figures["shift_negative_counts"] == readings[2] - readings[0]
    assert figures["shift_counts"] == worst_counts
    assert figures["zero_positive"] == pytest.approx(70.0 + positive[1], abs=0.01)
    assert figures["flagged_readings"] == 0
    assert figures["droop_mv"] == pytest.approx(20.0, abs=0.01)


def test_offset_reading_gives_the_rise_of_each_pedestal(tmp_path):
    figures = run_offset([clean(150, 70, 80, zero_rise=95), clean(150, 70, 80, zero_rise=240),
                          ((150, 310), (70, 0), 80, 0)], tmp_path)
    assert figures["rise_clean_measure_ns"] == 0
    assert figures["rise_clean_zero_ns"] == pytest.approx(95, abs=0.5)
    assert figures["rise_positive_zero_ns"] == pytest.approx(240, abs=0.5)
    assert figures["rise_negative_measure_ns"] == pytest.approx(310, abs=0.5)
    assert figures["rise_negative_zero_ns"] == 0


# A clipped zero conversion in the first offset reading, then in the last
@pytest.mark.parametrize("void, kept", [("positive", "negative"), ("negative", "positive")])
def test_offset_reading_leaves_out_a_clipped_zero_conversion(tmp_path, void, kept):
    measurements = {"clean": clean(150, 70, 80), "positive": clean(150.5, 70, 81), "negative": clean(149.5, 70, 79)}
    measurements[void] = ((150, 0), (None, None), 0, 2)
    figures = run_offset(list(measurements.values()), tmp_path)
    assert f"shift_{void}_lsb" not in figures and f"rise_{void}_zero_ns" not in figures
    assert figures[f"shift_{kept}_lsb"] == pytest.approx(0.5 if kept == "positive" else -0.5, abs=0.01)
    assert figures["shift_lsb"] == figures[f"shift_{kept}_lsb"]
    assert figures["flagged_readings"] == 1
    assert figures[f"flags_{void}"] == 2


# A measurement that clips has no zero conversion, and a late rise still
# shows as one after the pedestal state.
def test_offset_reading_counts_a_clipped_measurement(tmp_path):
    figures = run_offset([clean(150, 70, 80), ((None, 700), None, 0, 2), ((None, None), None, 0, 2)], tmp_path)
    assert figures["flagged_readings"] == 2
    assert figures["shift_lsb"] == 0 and figures["shift_counts"] == 0
    assert "rise_positive_measure_ns" not in figures and "rise_positive_zero_ns" not in figures
    assert "rise_negative_zero_ns" not in figures


def test_offset_reading_gives_no_shift_when_the_clean_reading_is_void(tmp_path):
    figures = run_offset([((150, 0), (None, None), 0, 2), clean(150, 70, 80), clean(150, 70, 80)], tmp_path)
    assert "shift_lsb" not in figures and "shift_counts" not in figures
    assert figures["flags_clean"] == 2


def test_offset_reading_fails_without_the_last_ramp(tmp_path):
    nodes = offset_nodes([clean(150, 70, 80), clean(150, 70, 80), clean(150, 70, 80)])
    nodes["ramp"] = waveform(0.0, [(3.34e-6, 1.2), (4.85e-6, 0.0)])
    with pytest.raises(RuntimeError):
        simulate("offset_reading", nodes, 31e-6, tmp_path)


def test_offset_reading_fails_without_the_pedestal(tmp_path):
    nodes = offset_nodes([clean(150, 70, 80), clean(150, 70, 80), clean(150, 70, 80)])
    nodes["ped"] = "dc 0"
    with pytest.raises(RuntimeError):
        simulate("offset_reading", nodes, 31e-6, tmp_path)


# ----------------------------------------------------------------------------
# residual: no value when a flag voids the reading
# ----------------------------------------------------------------------------

def residual_nodes(flags, reading):
    return {"ramp": waveform(0.0, [(4.0e-6, 1.2), (5.0e-6, 0.0), (7.0e-6, 1.2), (8.0e-6, 0.0)]),
            "cmp": waveform(0.0, [(3.5e-6, 1.2), (4.62e-6, 0.0), (6.5e-6, 1.2), (7.61e-6, 0.0)]),
            "bot_a": waveform(1.2, [(1.0e-6, 0.0)]), "bot_b": waveform(1.2, [(3.0e-6, 0.0)]),
            "vsense": "dc 0.6", "done": waveform(0.0, [(9.0e-6, 1.2), (9.01e-6, 0.0)]),
            "droop_code": f"dc {reading}", "flag_code": f"dc {flags}"}


def test_residual_prints_the_reading_and_the_unrounded_figure(tmp_path):
    figures = simulate("residual", residual_nodes(0, -1), 10e-6, tmp_path)
    assert figures["residual_lsb"] == -1
    assert figures["residual_analog_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["zero_count"] == pytest.approx(61.0, abs=0.01)


@pytest.mark.parametrize("flags", [1, 2, 4])
def test_residual_prints_no_value_under_a_flag(tmp_path, flags):
    figures = simulate("residual", residual_nodes(flags, 0), 10e-6, tmp_path)
    assert "residual_lsb" not in figures
    assert figures["flags"] == flags


def test_residual_survives_a_clip_without_ramps(tmp_path):
    nodes = residual_nodes(2, 0)
    nodes["ramp"] = "dc 0"
    figures = simulate("residual", nodes, 10e-6, tmp_path)
    assert figures["flags"] == 2
    assert "residual_lsb" not in figures and "residual_analog_lsb" not in figures


def test_residual_fails_without_ramps_when_unflagged(tmp_path):
    nodes = residual_nodes(0, 0)
    nodes["ramp"] = "dc 0"
    with pytest.raises(RuntimeError):
        simulate("residual", nodes, 10e-6, tmp_path)


# ----------------------------------------------------------------------------
# ramp: sink current over node A
# ----------------------------------------------------------------------------

def ramp_netlist(sink, iramp=1e-6):
    # the default reltol lets each sweep point settle 0.2 nA off
    return (["Vforce va 0 0.82", f"Bsink va 0 I = {sink}", ".options reltol=1e-6"]
            + port_stub("xcore", CORE_PORTS, "iramp", iramp))


@pytest.mark.parametrize("sink, error_pct", [
    ("200n + 1n * (0.82 - v(va)) / 0.42", 0.5),                                           # worst at 0.40 V
    ("200n - 2n * exp(-(v(va) - 0.61) * (v(va) - 0.61) / 9e-4) + 0.5n * (0.82 - v(va)) / 0.42", 0.875),  # at 0.61 V
])
def test_ramp_takes_the_largest_change_from_the_top(tmp_path, sink, error_pct):
    figures = run_readout("ramp", ramp_netlist(sink), tmp_path)
    assert figures["current_error_pct"] == pytest.approx(error_pct, abs=0.005)
    assert figures["i_sink_na"] == pytest.approx(200.0, abs=0.01)
    assert figures["i_iramp_na"] == pytest.approx(1000.0, abs=0.01)


def test_ramp_reads_the_currents_with_their_sign(tmp_path):
    figures = run_readout("ramp", ramp_netlist("400n", iramp=0.5e-6), tmp_path)
    assert figures["current_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["i_sink_na"] == pytest.approx(400.0, abs=0.01)
    assert figures["i_iramp_na"] == pytest.approx(500.0, abs=0.01)


@pytest.mark.parametrize("drop", ["Vforce", ".probe"])
def test_ramp_fails_without_an_input(tmp_path, drop):
    netlist = [line for line in ramp_netlist("200n") if not line.startswith(drop)]
    if drop == "Vforce":
        netlist.append("Vother va 0 0.82")
    with pytest.raises(RuntimeError):
        run_readout("ramp", netlist, tmp_path)


# ----------------------------------------------------------------------------
# bias: outputs over the last microsecond
# ----------------------------------------------------------------------------

def bias_netlist(iramp=1e-6, icomp=5e-6, load_ohm=206.25e3):
    # vped settles at 16.2 mV only after 0.5 us, so a mean taken too early reads low
    return (["Vvped vped 0 pwl(0 0 0.5u 0 0.6u 16.2m)", "Vbias vdda_bias 0 3.3", f"Rbias vdda_bias 0 {load_ohm}",
             ".tran 10n 2u"]
            + port_stub("xcore", CORE_PORTS, "iramp", iramp)
            + port_stub("xcomp", COMP_PORTS, "icomp", -icomp))


def test_bias_reads_each_output(tmp_path):
    figures = run_readout("bias", bias_netlist(), tmp_path)
    assert figures["iramp_na"] == pytest.approx(1000.0, abs=0.01)
    assert figures["icomp_ua"] == pytest.approx(5.0, abs=1e-4)
    assert figures["vped_mv"] == pytest.approx(16.2, abs=0.01)
    assert figures["idda_ua"] == pytest.approx(16.0, abs=1e-3)


def test_bias_keeps_the_outputs_apart(tmp_path):
    figures = run_readout("bias", bias_netlist(iramp=2e-6, icomp=2.5e-6, load_ohm=412.5e3), tmp_path)
    assert figures["iramp_na"] == pytest.approx(2000.0, abs=0.01)
    assert figures["icomp_ua"] == pytest.approx(2.5, abs=1e-4)
    assert figures["idda_ua"] == pytest.approx(8.0, abs=1e-3)


def test_bias_fails_without_the_comparator_port(tmp_path):
    netlist = [line for line in bias_netlist() if not line.startswith(".probe i(xcomp")]
    with pytest.raises(RuntimeError):
        run_readout("bias", netlist, tmp_path)


# ----------------------------------------------------------------------------
# Output decoding of the channel harness
# ----------------------------------------------------------------------------

def decoder_lines():
    text = (casedeck.ROOT / "benches" / "lib" / "channel_harness.inc").read_text().replace("\n+", " ")
    return [line for line in text.splitlines() if re.match(r"B(droop|energy|flags)\b", line)]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@pytest.mark.parametrize("droop, energy, flags", [(80, 48000, 0), (-8, -6400, 0), (0, 0, 6), (1023, 1046529, 1), (0, 0, 8)])
def test_decoder_reads_twos_complement(tmp_path, droop, energy, flags):
    lines = ["decoder on known bits"]
    lines += [f"Vd{bit} d{bit} 0 {1.2 * level}" for bit, level in enumerate(bits(droop & 0x7FF, 11))]
    lines += [f"Ve{bit} e{bit} 0 {1.2 * level}" for bit, level in enumerate(bits(energy & 0x1FFFFF, 21))]
    lines += [f"Vflag_{name} {name} 0 {1.2 * ((flags >> bit) & 1)}" for bit, name in enumerate(["overrange", "clip", "timeout", "abort"])]
    lines += decoder_lines()
    lines += [".control", "op", "let droop = v(droop_code)", "let energy = v(energy_code)", "let flags = v(flag_code)",
              "print droop energy flags", ".endc", ".end"]
    (tmp_path / "decoder.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "decoder.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = echoed(done.stdout)
    assert (figures["droop"], figures["energy"], figures["flags"]) == (droop, energy, flags), done.stdout[-1500:]


# ----------------------------------------------------------------------------
# hold: drift of node A between a short and a long hold
# ----------------------------------------------------------------------------

def hold_nodes(step_uv, hold_long=10e-6, pedestal=16.2e-3, v1=0.6):
    """Two holds of 0.5 us and hold_long, each ending in a 0.4 us pedestal state."""
    open_1, open_2 = 0.31e-6, 2.51e-6
    shut_1, shut_2 = open_1 + 0.5e-6, open_2 + hold_long
    trk_a = waveform(1.2, [(open_1, 0.0), (shut_1 + 0.41e-6, 1.2), (open_2, 0.0)])
    ped = waveform(0.0, [(shut_1, 1.2), (shut_1 + 0.4e-6, 0.0), (shut_2, 1.2), (shut_2 + 0.4e-6, 0.0)])
    # node A wanders while it floats, so a read outside the pedestal states shows
    va = waveform(v1, [(open_1, v1 - 4e-3), (shut_1, v1 + pedestal), (shut_1 + 0.41e-6, v1),
                       (open_2, v1 + 7e-3), (shut_2, v1 + pedestal + step_uv * 1e-6)])
    return {"trk_a": trk_a, "ped": ped, "va": va, "vsense": f"dc {v1}"}, shut_2 + 0.6e-6


@pytest.mark.parametrize("step_uv", [20.0, -20.0])
def test_hold_reads_a_known_drift_with_its_sign(tmp_path, step_uv):
    nodes, stop = hold_nodes(step_uv)
    figures = simulate("hold", nodes, stop, tmp_path)
    rate = step_uv * 1e-6 / 9.5e-6
    assert figures["hold_long_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["leak_a_pa"] == pytest.approx(1e12 * 8.15e-12 * rate, rel=0.01)
    assert figures["drift_long_lsb"] == pytest.approx(rate * 40.95e-6 / 0.25e-3, rel=0.01)


def test_hold_drift_is_taken_against_the_hold_time(tmp_path):
    nodes, stop = hold_nodes(20.0, hold_long=20e-6)
    figures = simulate("hold", nodes, stop, tmp_path)
    assert figures["drift_long_lsb"] == pytest.approx(20e-6 / 19.5e-6 * 40.95e-6 / 0.25e-3, rel=0.01)


def test_hold_fails_without_the_second_pedestal(tmp_path):
    nodes, stop = hold_nodes(20.0)
    nodes["ped"] = waveform(0.0, [(0.81e-6, 1.2), (1.21e-6, 0.0)])
    with pytest.raises(RuntimeError):
        simulate("hold", nodes, stop, tmp_path)


def test_hold_fails_without_a_tracking_edge(tmp_path):
    nodes, stop = hold_nodes(20.0)
    nodes["trk_a"] = "dc 1.2"
    with pytest.raises(RuntimeError):
        simulate("hold", nodes, stop, tmp_path)
