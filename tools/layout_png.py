#!/usr/bin/env python3
# ============================================================================
# layout_png.py   doc/mdac1_layout.png from build/layout/mdac1.gds
# ============================================================================
"""Render the stage-1 MDAC layout to a picture for the documents.

Usage: python3 tools/layout_png.py       (or: klayout -zz -r tools/layout_png.py)

Run python3 layout/mdac1.py first. Under plain Python the script hands
itself to KLayout in batch mode.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
GDS    = ROOT / "build/layout/mdac1.gds"
PNG    = ROOT / "doc/mdac1_layout.png"
LYP    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH  = 1000
HEIGHT = 850

try:
    import pya
except ImportError:
    sys.exit(subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve())]).returncode)

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run python3 layout/mdac1.py first")

view = pya.LayoutView()
view.load_layout(str(GDS), 0)
if LYP.exists():
    view.load_layer_props(str(LYP))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Plain fills and no text keep the file small.
for node in view.each_layer():
    node.dither_pattern = 1
view.save_image(str(PNG), WIDTH, HEIGHT)
print(f"{PNG}  {PNG.stat().st_size // 1024} KB")
