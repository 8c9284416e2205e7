# ============================================================================
# ctrlbench.py   controller vector and reset benches in Icarus
# ============================================================================
"""Usage: python3 -m yamrefpipe.ctrlbench [--dir DIR] [--vectors FILE] [--rtl FILE]

Writes the vectors into DIR (default $SIGNOFF_DIR, else build/ctrl), runs
benches/ctrl_tb.sv and benches/ctrl_reset_tb.sv in Icarus, and prints
'failures = N' and 'unknown_outputs = N'. --vectors runs a given vector file
instead, --rtl another copy of the controller. Exits non-zero when a bench
cannot be built or run, or prints anything it does not expect.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import ctrlvectors

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "yamrefpipe_ctrl.sv"
VECTOR_BENCH = ROOT / "benches" / "ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "ctrl_reset_tb.sv"

MISMATCH = re.compile(r"ctrl_tb mismatch clock \d+ (rise|fall) \w+ got [0-9a-fA-FxXzZ]+ expected [0-9a-fA-FxXzZ]+")
CHECKED = re.compile(r"ctrl_tb checked (\d+) clocks, (\d+) mismatches")
UNKNOWN = re.compile(r"ctrl_reset_tb checked (\d+) times, (\d+) unknown output bits")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(RuntimeError):
    """A bench could not be built, run or read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def execute(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(bench, rtl, folder, plusargs=()):
    """Compile one bench with the controller and run it. Returns its output lines."""
    image = folder / f"{bench.stem}.vvp"
    execute([tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(rtl)], f"iverilog of {bench.name}")
    output = execute([tool("vvp"), "-n", str(image), *plusargs], f"vvp of {bench.name}")
    (folder / f"{bench.stem}.log").write_text(output)
    return output.splitlines()


def read_summary(lines, summary, bench):
    """The one summary match of a bench's output, every other line being expected."""
    found = []
    for line in lines:
        if not line.strip() or FINISH.fullmatch(line) or MISMATCH.fullmatch(line):
            continue
        match = summary.fullmatch(line)
        if match is None:
            raise BenchError(f"{bench}: unexpected output '{line}'")
        found.append(match)
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} summary lines, not one")
    return found[0]


def run(folder, vectors=None, rtl=RTL):
    """Failures of the vector bench and unknown output bits of the reset bench."""
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl)
    if not rtl.exists():
        raise BenchError(f"{rtl}: no such file")
    if vectors is None:
        vectors, count = ctrlvectors.generate(folder)
    else:
        vectors = Path(vectors)
        if not vectors.exists():
            raise BenchError(f"{vectors}: no such file")
        count = len(vectors.read_text().splitlines())
    if count == 0:
        raise BenchError(f"{vectors}: no vectors")

    lines = simulate(VECTOR_BENCH, rtl, folder, [f"+vectors={vectors.resolve()}"])
    for line in lines:
        if line.startswith("ctrl_tb error"):
            raise BenchError(line)
        if MISMATCH.fullmatch(line):
            print(line)
    checked = read_summary(lines, CHECKED, "ctrl_tb")
    if int(checked.group(1)) != count:
        raise BenchError(f"ctrl_tb checked {checked.group(1)} clocks of {count}")
    print(f"* ctrl_tb checked {count} clocks")

    lines = simulate(RESET_BENCH, rtl, folder)
    unknown = read_summary(lines, UNKNOWN, "ctrl_reset_tb")
    if int(unknown.group(1)) == 0:
        raise BenchError("ctrl_reset_tb checked nothing")
    return int(checked.group(2)), int(unknown.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller benches in Icarus")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or "build/ctrl")
    parser.add_argument("--vectors")
    parser.add_argument("--rtl", default=str(RTL))
    options = parser.parse_args(argv)
    try:
        failures, unknown = run(Path(options.dir), options.vectors, options.rtl)
    except (BenchError, ctrlvectors.SequenceError, OSError) as error:
        print(f"ctrlbench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
