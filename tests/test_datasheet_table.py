# ============================================================================
# test_datasheet_table.py   worst corner and margin of the datasheet table
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "tools" / "datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_follows_the_limit(values):
    assert table.worst({"max": 5}, values) == 3.0
    assert table.worst({"min": 0}, values) == 1.0


def test_margin_has_sign():
    assert table.margin({"max": 1.0}, 0.4) == pytest.approx(0.6)
    assert table.margin({"min": 56}, 45.0) == pytest.approx(-11.0)


def test_seeds_are_read_per_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt sample 1,59.1,dB,schematic\n"
                    "sndr,tt sample 2,47.3,dB,schematic\nsndr,ff_hot,59.2,dB,schematic\n")
    values = table.values_of(path)
    assert [v for v, _ in values["sndr"]["tt"]] == [59.1, 47.3]
    assert table.worst({"min": 56}, [v for v, _ in values["sndr"]["tt"]]) == 47.3


def test_missing_values_fail(tmp_path, capsys):
    assert table.main([str(tmp_path)]) == 1
