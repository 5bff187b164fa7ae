#!/usr/bin/env python3
"""Writes a picture of a drawn cell, by default doc/core_layout.png from build/gds/core.gds (run with $PYTHON_EXE)."""

import argparse
import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds", nargs="?", default=ROOT / "build" / "gds" / "core.gds", type=Path)
parser.add_argument("png", nargs="?", default=ROOT / "doc" / "core_layout.png", type=Path)
parser.add_argument("--size", nargs=2, type=int, default=(1200, 420), metavar=("WIDTH", "HEIGHT"))
arguments = parser.parse_args()
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

view = pya.LayoutView()
view.load_layout(str(arguments.gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
view.save_image(str(arguments.png), *arguments.size)
print(f"wrote {arguments.png}")
