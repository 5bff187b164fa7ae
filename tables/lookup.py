"""Reading and interpolating the gm/ID and inverter tables in build/tables."""

import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent.parent / "build" / "tables"

GMID_COLUMNS = ("l_um", "w_um", "vds", "vgs", "id", "gm", "gds", "cgg", "cgs", "cgd", "vth", "vdsat",
                "gmid", "id_w", "gm_gds", "cgg_gm", "ft")
INVERTER_COLUMNS = ("size", "wn_um", "wp_um", "l_um", "vdd", "load",
                    "delay_fall", "delay_rise", "edge_fall", "edge_rise")
DERIVED = ("gmid", "id_w", "gm_gds", "cgg_gm", "ft")


class TableError(ValueError):
    pass


def derive(id, gm, gds, cgg, width_um):
    """gm/ID (1/V), ID/W (A/m, the same number as uA/um), gm/gds, Cgg/gm (s) and fT (Hz)."""
    return {
        "gmid": gm / id,
        "id_w": id / (width_um * 1e-6),
        "gm_gds": gm / gds,
        "cgg_gm": cgg / gm,
        "ft": gm / (2 * math.pi * cgg),
    }


def read_table(path, columns):
    """Read a CSV with '#' comment lines into float arrays, checking the header and every number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found (make tables builds it)")

    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            header = fields
            missing = [name for name in columns if name not in header]
            if missing:
                raise TableError(f"{path}: missing column {', '.join(missing)}")
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = []
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} = {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} = {field!r} is not finite")
            row.append(value)
        rows.append(row)

    if header is None or not rows:
        raise TableError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def write_table(path, comment, columns, lines):
    """Write a CSV under one '#' comment line, through a partial file so a stopped run leaves none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text("\n".join([f"# {comment}", ",".join(columns), *lines]) + "\n")
    partial.replace(path)


def gmid_path(device, corner, folder=None):
    return Path(folder or FOLDER) / f"gmid_{device}_{corner}.csv"


def inverter_path(corner, folder=None):
    return Path(folder or FOLDER) / f"inverter_{corner}.csv"


def read_gmid(path):
    table = read_table(path, GMID_COLUMNS)

    for name in ("id", "gm", "gds", "cgg", "w_um"):
        bad = np.flatnonzero(table[name] <= 0)
        if bad.size:
            raise TableError(f"{path}: {name} is not positive in data row {bad[0] + 1}")

    # The derived columns are recomputed and compared, which catches raw columns that were
    # swapped or scaled after the table was written.
    fresh = derive(table["id"], table["gm"], table["gds"], table["cgg"], table["w_um"])
    for name in DERIVED:
        error = np.abs(fresh[name] - table[name]) / np.abs(fresh[name])
        bad = np.flatnonzero(error > 1e-4)
        if bad.size:
            raise TableError(f"{path}: column {name} disagrees with the raw columns in data row {bad[0] + 1}")
    return table


def select(values, wanted, what, unit, path):
    choices = np.unique(values)
    match = choices[np.isclose(choices, wanted, rtol=0, atol=1e-6)]
    if match.size != 1:
        listed = ", ".join(f"{value:g}" for value in choices)
        raise TableError(f"{path}: {what} = {wanted:g} {unit} is not in the table ({listed})")
    return np.isclose(values, match[0], rtol=0, atol=1e-6)


def bracket(gmid, wanted):
    """Highest row k with WANTED between gm/ID of rows k and k + 1, or None."""
    for k in range(len(gmid) - 2, -1, -1):
        if min(gmid[k], gmid[k + 1]) <= wanted <= max(gmid[k], gmid[k + 1]):
            return k
    return None


def lookup(device, corner, l, gmid, vds=0.3, folder=None):
    """Operating point of DEVICE at length l (um) and gm/ID (1/V), linear between two table rows.

    Returns id_w (A/m), gm_gds, cgg_gm (s), ft (Hz), vdsat (V), vgs (V), vth (V) and cgs_cgg.
    """
    path = gmid_path(device, corner, folder)
    table = read_gmid(path)
    rows = select(table["l_um"], l, "L", "um", path) & select(table["vds"], vds, "VDS", "V", path)
    if rows.sum() < 2:
        raise TableError(f"{path}: L = {l:g} um at VDS = {vds:g} V is not in the table")

    order = np.argsort(table["vgs"][rows], kind="stable")
    part = {name: values[rows][order] for name, values in table.items()}
    if np.any(np.diff(part["vgs"]) <= 0):
        raise TableError(f"{path}: repeated VGS at L = {l:g} um, VDS = {vds:g} V")

    # The PMOS models have a hump in weak inversion, so one gm/ID can appear at several VGS.
    # We take the highest, which is the one nearest strong inversion.
    k = bracket(part["gmid"], gmid)
    if k is None:
        raise TableError(f"{path}: gm/ID = {gmid:g} is off the table at L = {l:g} um, VDS = {vds:g} V "
                         f"({part['gmid'].min():.3g} to {part['gmid'].max():.3g})")
    low, high = part["gmid"][k], part["gmid"][k + 1]
    fraction = 0.0 if high == low else (gmid - low) / (high - low)
    part["cgs_cgg"] = part["cgs"] / part["cgg"]

    point = {}
    for name in ("id_w", "gm_gds", "cgg_gm", "ft", "vdsat", "vgs", "vth", "cgs_cgg"):
        start, end = part[name][k], part[name][k + 1]
        point[name] = float(start + fraction * (end - start))
    return point


def inverter_delay(corner, load, size=1, folder=None):
    """Delays and 10-90 % output edges (s) of the 1x or 4x inverter at a load (F), linear in load."""
    path = inverter_path(corner, folder)
    table = read_table(path, INVERTER_COLUMNS)
    rows = select(table["size"], size, "size", "x", path)

    order = np.argsort(table["load"][rows], kind="stable")
    loads = table["load"][rows][order]
    if np.any(np.diff(loads) <= 0):
        raise TableError(f"{path}: repeated load for size {size:g}x")
    if not loads[0] <= load <= loads[-1]:
        raise TableError(f"{path}: load {load * 1e15:g} fF is off the table "
                         f"({loads[0] * 1e15:g} to {loads[-1] * 1e15:g} fF)")

    return {name: float(np.interp(load, loads, table[name][rows][order]))
            for name in ("delay_fall", "delay_rise", "edge_fall", "edge_rise")}
