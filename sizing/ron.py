# ============================================================================
# ron.py  on-resistance of sg13_lv transmission gates
# ============================================================================

import sys
import tomllib

from sizing import measure
from sizing.simulate import CORNERS, TABLE_DIR, Corner, SimulationError, diffusion, \
    read_wrdata, run_deck, write_csv, wrdata_line

VIN_LOW = 0.45
VIN_HIGH = 0.80
VIN_STEP = 0.025
PROBE = 0.005
RON_LIMIT_KOHM = 12.0

# L, W_n, W_p (um)
SIZES = [(length, wn, wp) for length in (0.13, 0.5) for wn in (1, 2, 4) for wp in (wn, 2 * wn)]
SAMPLER = (0.5, 2, 2)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(corner, sizes=SIZES):
    lines = [f"Transmission gate R_on at {corner.name}", corner.lib_lines(),
             ".options reltol=1e-5 abstol=1e-15 vntol=1e-8",
             f"vddd vddd 0 {corner.vddd}",
             f"vin in 0 {VIN_LOW}"]
    saves, lets, names = [], [], []
    # PMOS well on the input node, as in the sampler
    for k, (length, wn, wp) in enumerate(sizes):
        for tag, offset in (("p", PROBE), ("m", -PROBE)):
            node = f"b{k}{tag}"
            lines += [
                f"v{k}{tag} {node} in {offset}",
                f"xn{k}{tag} in vddd {node} 0 sg13_lv_nmos w={wn}u l={length}u ng=1 {diffusion(wn)}",
                f"xp{k}{tag} in 0 {node} in sg13_lv_pmos w={wp}u l={length}u ng=1 {diffusion(wp)}",
            ]
            saves.append(f"i(v{k}{tag})")
            lets.append(f"let i{k}{tag} = -i(v{k}{tag})")
            names.append(f"i{k}{tag}")
    lines += [".control", "save " + " ".join(saves),
              f"dc vin {VIN_LOW} {VIN_HIGH + VIN_STEP / 2:.4f} {VIN_STEP}",
              *lets, wrdata_line("sweep.dat", names), ".endc", ".end", ""]
    return "\n".join(lines), names


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def tabulate(data, corner, sizes=SIZES):
    rows = []
    vin = data["scale"]
    for k, (length, wn, wp) in enumerate(sizes):
        ron = measure.resistance(-PROBE, data[f"i{k}m"], PROBE, data[f"i{k}p"])
        for v, r in zip(vin, ron):
            rows.append((corner.name, length, wn, wp, v, r / 1e3))
    return rows


def worst_by_size(rows):
    worst = {}
    for corner, length, wn, wp, _, ron in rows:
        key = (length, wn, wp)
        worst[key] = max(worst.get(key, 0.0), ron)
    return worst


def recommend(worst, limit=RON_LIMIT_KOHM):
    """Smallest gate area whose worst R_on meets the limit, or None."""
    passing = [key for key, ron in worst.items() if ron < limit]
    if not passing:
        return None
    return min(passing, key=lambda key: (key[0] * (key[1] + key[2]), key[0]))


def build(corners=CORNERS, table_dir=TABLE_DIR):
    rows = []
    points = int(round((VIN_HIGH - VIN_LOW) / VIN_STEP)) + 1
    for corner in corners:
        deck, names = build_deck(corner)
        folder = run_deck(f"ron_{corner.name}", deck)
        rows += tabulate(read_wrdata(folder / "sweep.dat", names, min_rows=points), corner)
    path = table_dir / "ron_lv_tgate.csv"
    write_csv(path, "sizing/ron.py",
              ["corner", "l_um", "wn_um", "wp_um", "vin_v", "ron_kohm"],
              rows, ["s", ".3g", ".3g", ".3g", ".3f", ".4g"])
    return path, worst_by_size(rows)


def report(worst):
    lines = ["worst R_on over corners and input (kOhm):"]
    for (length, wn, wp), ron in sorted(worst.items()):
        lines.append(f"  L={length:<5g} Wn/Wp={wn:g}/{wp:g}  {ron:8.2f}")
    choice = recommend(worst)
    if choice is None:
        lines.append(f"  no size meets {RON_LIMIT_KOHM:g} kOhm")
    else:
        lines.append("  smallest size under {:g} kOhm: L={:g} Wn/Wp={:g}/{:g}".format(
            RON_LIMIT_KOHM, *choice))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sampler gate at other corners
# ----------------------------------------------------------------------------

def corners_from_config(path):
    """Sizing corners from the [[corner]] entries of a signoff configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = []
    for entry in config.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], entry.get("res", "typ"),
                                  entry.get("cap", "typ"), entry["temp"],
                                  entry["params"]["vddd"], entry["vdd"]))
        except KeyError as error:
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} has no {error}") from None
    if not corners:
        raise SimulationError(f"{path}: no [[corner]] entries")
    return corners


def worst_by_corner(rows, size):
    """Highest R_on of one size at each corner, with the input voltage where it falls."""
    worst = {}
    for corner, length, wn, wp, vin, ron in rows:
        if (length, wn, wp) == size and (corner not in worst or ron > worst[corner][1]):
            worst[corner] = (vin, ron)
    if not worst:
        raise SimulationError(f"no rows of size {size}")
    return worst


def at_corners(corners, size=SAMPLER):
    rows = []
    points = int(round((VIN_HIGH - VIN_LOW) / VIN_STEP)) + 1
    for corner in corners:
        deck, names = build_deck(corner, [size])
        folder = run_deck(f"ron_{corner.name}", deck)
        rows += tabulate(read_wrdata(folder / "sweep.dat", names, min_rows=points), corner, [size])
    return worst_by_corner(rows, size)


def report_corners(worst, size=SAMPLER):
    lines = ["worst R_on of L={:g} Wn/Wp={:g}/{:g} over {:g} to {:g} V (kOhm):".format(
        *size, VIN_LOW, VIN_HIGH)]
    for corner, (vin, ron) in worst.items():
        verdict = "under" if ron < RON_LIMIT_KOHM else "OVER"
        lines.append(f"  {corner:<14} {ron:7.2f} at {vin:.3f} V  {verdict} {RON_LIMIT_KOHM:g}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--corners-of":
        print(report_corners(at_corners(corners_from_config(sys.argv[2]))))
        sys.exit(0)
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m sizing.ron [--corners-of CONFIG.toml]")
    table, worst = build()
    print(table)
    print(report(worst))
    sys.exit(0)
