"""The top level's wire loads against the floor plan's table."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def floorplan_loads():
    """Wire and load of each row of the first table in doc/floorplan_table.rst."""
    text = (ROOT / "doc" / "floorplan_table.rst").read_text()
    first = text.split(".. list-table::")[1]
    rows = re.findall(r"\* - (\w+)\n\s+- (\w+)\n\s+- ([\d.]+)\n\s+- (\d+)", first)
    return {wire: int(load) for wire, driver, length, load in rows}


def netlist_loads(path, prefix, ground):
    pattern = rf"^{prefix}(\w+) \1 {ground} (\d+)f$"
    return {net: int(load) for net, load in re.findall(pattern, path.read_text(), re.MULTILINE)}


def test_table_lists_every_wire():
    assert set(floorplan_loads()) == {"vbp", "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p1g", "p1gb", "p2g", "p2gb",
                                      "g5", "g5b"}


def test_top_level_carries_the_floorplan_loads():
    assert netlist_loads(ROOT / "cells" / "mobsca.spice", "cw_", "vss") == floorplan_loads()


def test_clkgen_bench_carries_the_same_clock_loads():
    clocks = {net: load for net, load in floorplan_loads().items() if net != "vbp"}
    assert netlist_loads(ROOT / "benches" / "clkgen.sp", "c", "0") == clocks
