# ============================================================================
# ron.py  on-resistance of sg13_lv transmission gates
# ============================================================================

import sys

from sizing import measure
from sizing.simulate import CORNERS, TABLE_DIR, diffusion, read_wrdata, run_deck, \
    write_csv, wrdata_line

VIN_LOW = 0.45
VIN_HIGH = 0.80
VIN_STEP = 0.025
PROBE = 0.005
RON_LIMIT_KOHM = 12.0

# L, W_n, W_p (um)
SIZES = [(length, wn, wp) for length in (0.13, 0.5) for wn in (1, 2, 4) for wp in (wn, 2 * wn)]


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


if __name__ == "__main__":
    table, worst = build()
    print(table)
    print(report(worst))
    sys.exit(0)
