#!/usr/bin/env python3
# ============================================================================
# gmid.py   gm/ID sizing tables from the kit's device models
# ============================================================================
"""Write gm/ID tables for the 1.8 V transistors at one corner.

Usage: python3 tools/gmid.py [--corner tt] [--temp 27] [--out build/gmid]

Each table row holds, for a device of 1 um width at one length and gate
voltage: ID/W, gm/ID, gm/gds, fT and the gate voltage. The drain sits at
VDD/2 and the source at the rail, so the figures suit a saturated device.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.8, 1.0, 2.0]
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
VDD = 1.8
WIDTH = 1.0


def deck(kind, model, length, corner, temp, raw):
    source = "0" if kind == "nfet" else "vdd"
    bulk = source
    return f"""gm/ID sweep {kind} L={length}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
vdd vdd 0 {VDD}
vd d 0 {VDD / 2}
vg g 0 0
xm d g {source} {bulk} {model} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save @m.xm.m{model}[id] @m.xm.m{model}[gm] @m.xm.m{model}[gds] @m.xm.m{model}[cgg]
dc vg 0 {VDD} 0.01
wrdata {raw} @m.xm.m{model}[id] @m.xm.m{model}[gm] @m.xm.m{model}[gds] @m.xm.m{model}[cgg]
.endc
.end
"""


def sweep(kind, length, corner, temp, folder):
    model = DEVICES[kind]
    raw = folder / f"{kind}_{length}.dat"
    path = folder / f"{kind}_{length}.sp"
    path.write_text(deck(kind, model, length, corner, temp, raw))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not raw.exists():
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for line in raw.read_text().split("\n"):
        words = line.split()
        if len(words) < 8:
            continue
        vg, drain, gm, gds, cgg = (float(words[i]) for i in (0, 1, 3, 5, 7))
        drain = abs(drain)
        vgs = vg if kind == "nfet" else VDD - vg
        if drain < 1e-12 or gm <= 0:
            continue
        rows.append({
            "l_um": length,
            "vgs_v": round(vgs, 4),
            "id_per_w_ua": drain / WIDTH * 1e6,
            "gm_id": gm / drain,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_ghz": gm / (2 * 3.14159265 * cgg) / 1e9 if cgg > 0 else 0.0,
        })
    if not rows:
        sys.exit(f"no usable points in {raw}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/gmid")
    options = parser.parse_args()

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for kind in DEVICES:
            rows = [row for length in LENGTHS for row in sweep(kind, length, options.corner, options.temp, Path(scratch))]
            target = out / f"{kind}_{options.corner}.csv"
            with target.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"{target}: {len(rows)} points")


if __name__ == "__main__":
    main()
