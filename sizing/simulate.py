# ============================================================================
# simulate.py  ngspice batch runs and output parsing
# ============================================================================

import os
import pathlib
import re
import subprocess

import numpy as np

# Without PDK_ROOT the model paths are relative, and ngspice stops on them.
PDK_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI_DIR = PDK_MODELS.parent / "osdi"
DEFAULT_WORK = pathlib.Path(os.environ.get("GADROOP_SIZING_WORK", "/tmp/work_sizing"))
TABLE_DIR = pathlib.Path(__file__).resolve().parent / "tables"

SPICEINIT = "\n".join([
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    f"osdi {OSDI_DIR}/psp103.osdi",
    f"osdi {OSDI_DIR}/r3_cmc.osdi",
    f"osdi {OSDI_DIR}/mosvar.osdi",
    "",
])


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

class Corner:
    def __init__(self, name, mos, res, cap, temp, vddd, vdd):
        self.name = name
        self.mos = mos
        self.res = res
        self.cap = cap
        self.temp = temp
        self.vddd = vddd
        self.vdd = vdd

    def lib_lines(self):
        return "\n".join([
            f".lib {PDK_MODELS}/cornerMOSlv.lib mos_{self.mos}",
            f".lib {PDK_MODELS}/cornerMOShv.lib mos_{self.mos}",
            f".lib {PDK_MODELS}/cornerRES.lib res_{self.res}",
            f".lib {PDK_MODELS}/cornerCAP.lib cap_{self.cap}",
            f".temp {self.temp}",
        ])


CORNERS = [
    Corner("tt",      "tt", "typ", "typ",  27, 1.20, 3.3),
    Corner("ss_cold", "ss", "wcs", "wcs", -40, 1.08, 3.0),
    Corner("ff_hot",  "ff", "bcs", "bcs",  85, 1.32, 3.6),
]


def diffusion(width_um, fingers=1):
    """Junction area and perimeter terms for a MOS of total width width_um."""
    finger = width_um / fingers
    area = finger * 0.34 * (fingers + 1) / 2
    perimeter = 2 * (finger + 0.34) * (fingers + 1) / 2
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

class SimulationError(RuntimeError):
    pass


ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|no such vector|could not find|"
                           r"unknown subckt|timestep too small|singular matrix",
                           re.IGNORECASE | re.MULTILINE)


def run_deck(name, deck, work=DEFAULT_WORK):
    """Run one deck in batch mode in its own folder and return that folder."""
    folder = pathlib.Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    for stale in folder.glob("*.dat"):
        stale.unlink()

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    check_log(log, result.returncode, name)
    return folder


def check_log(log, returncode, name="ngspice"):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    match = ERROR_PATTERN.search(log)
    if match:
        line = log[match.start():].splitlines()[0].strip()
        raise SimulationError(f"{name}: ngspice reported '{line}'")


# ----------------------------------------------------------------------------
# Reading wrdata output
# ----------------------------------------------------------------------------

def read_wrdata(path, names, min_rows=2):
    """Parse a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested vector names, the
    scale under the key "scale". Any missing, ragged or non-finite data raises
    SimulationError, because a half-written table must never reach a CSV.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no ngspice output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty ngspice output")

    header = [word.lower() for word in lines[0]]
    if len(header) != len(names) + 1:
        raise SimulationError(f"{path}: header {header} does not match {names}")
    for expected, found in zip(names, header[1:]):
        if expected.lower() != found:
            raise SimulationError(f"{path}: expected vector {expected}, found {found}")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise SimulationError(f"{path}: {len(rows)} rows, at least {min_rows} expected")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SimulationError(f"{path}: garbled number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")

    table = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    return table


def wrdata_line(path, names):
    return ("set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
            f"wrdata {path} {' '.join(names)}")


def write_csv(path, script, columns, rows, formats):
    """Write a table whose first line says which script generated it."""
    lines = [f"# generated by {script}; do not edit", ",".join(columns)]
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else format(value, form)
                              for value, form in zip(row, formats)))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
