# ============================================================================
# waves.py   reading ngspice tables written by the testbenches
# ============================================================================

import os
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A measurement could not be made from what the simulation wrote."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def read_scalars(path):
    """Name and value pairs, one a line, as the decks echo them."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        try:
            values[words[0].lower()] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}: {words[0]} has no number") from None
    return values


def column(table, name):
    if name.lower() not in table:
        raise MeasurementError(f"the table has no column {name}")
    return table[name.lower()]


def run_folder(parser, argv=None):
    """Options of a bench script and the run folder, from --dir or $SIGNOFF_DIR."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not options.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    return options, Path(options.dir)
