"""Corners and ngspice runs shared by the table scripts."""

import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("tt", 27.0, 1.8),
    "ss_hot": Corner("ss", 125.0, 1.62),
    "ff_cold": Corner("ff", -40.0, 1.98),
    "ss_cold": Corner("ss", -40.0, 1.62),
}


class SimulationError(RuntimeError):
    pass


def corner(name):
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def library_line(name):
    if not LIBRARY.is_file():
        raise SimulationError(f"SKY130 library not found at {LIBRARY}")
    return f".lib {LIBRARY} {corner(name).process}"


def junctions(width):
    """Drain and source areas of a single-finger device, 0.29 um of diffusion either side."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def control(saves, analysis):
    """Closing lines of a deck: one single-threaded analysis whose saved vectors go to out.raw."""
    return [".control",
            "set num_threads=1",
            "set filetype=ascii",
            "save " + " ".join(saves),
            analysis,
            "write out.raw",
            ".endc",
            ".end"]


def simulate(deck, label):
    """Run a deck that writes out.raw in its working folder and return its vectors by name."""
    with tempfile.TemporaryDirectory(prefix=f"tables_{label}_") as work:
        work = Path(work)
        (work / "deck.cir").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work,
                                capture_output=True, text=True, timeout=900)
        log = result.stdout + result.stderr
        raw = work / "out.raw"

        # ngspice exits 0 after many deck errors, so the log is read as well
        errors = [line for line in log.splitlines()
                  if line.lstrip().lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
        if result.returncode != 0 or errors or not raw.is_file():
            tail = "\n".join(log.splitlines()[-30:])
            raise SimulationError(f"ngspice failed on {label} (exit {result.returncode}):\n{tail}")
        return read_raw(raw)


def read_raw(path):
    lines = Path(path).read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if "real" not in header.get("Flags", ""):
        raise SimulationError(f"{path}: expected a real ASCII raw file")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])

    names = [lines[index + 1 + k].split()[1] for k in range(count)]
    index += 1 + count
    if lines[index].strip() != "Values:":
        raise SimulationError(f"{path}: no Values section")

    # each point is its index and first value on one line, then one value a line
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    values = np.array(numbers).reshape(points, count)
    return {plain(name): values[:, k] for k, name in enumerate(names)}


def plain(name):
    """Vector name without the i() or v() that ngspice puts around some device parameters."""
    name = name.lower()
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name
