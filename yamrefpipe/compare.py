# ============================================================================
# compare.py   raw decisions of two whole-converter runs
# ============================================================================
"""Usage: python3 -m yamrefpipe.compare RUN RUN [--first N]

Reads adc.txt (and supply.txt for the supply) from two run folders of the
adc bench, takes every raw bit at the clock edge that captures it, and
prints how many decisions of samples N and later differ, with the first of
them. Exits non-zero when a run cannot be read or the two runs hold
different clock edges.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import capture
from .post import raw_waves
from .waves import MeasurementError, column, read_scalars, read_table

SHOWN = 10


def captured_decisions(folder):
    """Raw bits at their capture edges, as an array of edges by bits, and the edge times."""
    table = read_table(Path(folder) / "adc.txt")
    vdd = read_scalars(Path(folder) / "supply.txt")["vdd"]
    time, clock = column(table, "time"), column(table, "v(clk)")
    rising, falling = capture.clock_edges(time, clock, vdd / 2)
    bits = np.zeros((len(rising), capture.RAW_BITS), dtype=int)
    for bit, wave in raw_waves(table).items():
        stage = capture.STAGES + 1 if bit < capture.FLASH_BITS else (20 - bit) // 2
        edges = falling if stage <= capture.STAGES and capture.stage_edge(stage) == "falling" else rising
        bits[:, bit] = capture.levels_at(time, wave, edges, vdd / 2)
    return bits, rising


def sample_of(edge, bit):
    """The sample whose decision raw bit 'bit' holds at capture edge 'edge'."""
    if bit < capture.FLASH_BITS:
        return edge - 5
    stage = (20 - bit) // 2
    return edge - (stage + 1) // 2


def differences(first, second, first_sample=0):
    """(edge index, bit) of every decision of sample first_sample or later that differs."""
    bits_a, edges_a = first
    bits_b, edges_b = second
    if bits_a.shape != bits_b.shape or np.max(np.abs(edges_a - edges_b)) > 1e-9:
        raise MeasurementError("the two runs do not hold the same clock edges")
    places = [tuple(int(x) for x in place) for place in np.argwhere(bits_a != bits_b)]
    return [(edge, bit) for edge, bit in places if sample_of(edge, bit) >= first_sample]


def main(argv=None):
    parser = argparse.ArgumentParser(description="raw decisions of two adc runs")
    parser.add_argument("runs", nargs=2)
    parser.add_argument("--first", type=int, default=0, help="first sample compared")
    options = parser.parse_args(argv)
    try:
        found = differences(*(captured_decisions(run) for run in options.runs), options.first)
    except (MeasurementError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for edge, bit in found[:SHOWN]:
        print(f"* edge {edge} raw bit {bit} differs")
    print(f"differing_decisions = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
