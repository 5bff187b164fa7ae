#!/usr/bin/env python3
"""Writes doc/core_layout.png, a picture of the drawn core, from build/gds/core.gds (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
gds = ROOT / "build" / "gds" / "core.gds"
output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core_layout.png"
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

view = pya.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
view.save_image(str(output), 1200, 420)
print(f"wrote {output}")
