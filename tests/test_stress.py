# ============================================================================
# test_stress.py   device voltages of the bootstrapped switches
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from yamrefpipe import stress
from yamrefpipe.waves import MeasurementError

CASES = Path(__file__).parent / "cases" / "stress"


def test_fets_of_a_cell():
    devices = stress.fets(CASES / "cells.sp", "pair")
    assert devices == [("xmn", "d1", "a", "vss"), ("xmp", "d1", "b", "c")]


@pytest.mark.parametrize("name", ["garbled", "broken", "absent"])
def test_garbled_cell_fails(name):
    with pytest.raises(MeasurementError):
        stress.fets(CASES / "cells.sp", name)


def test_missing_netlist_fails():
    with pytest.raises(MeasurementError):
        stress.fets(CASES / "none.sp", "pair")


def test_instances():
    found = stress.instances(CASES / "cells.sp", "holder", "pair")
    assert found == {"xp1": ["in1", "mid1", "vdda", "vssa"], "xp2": ["in2", "mid2", "vdda", "vssa"]}


def test_known_voltages():
    waves = {"d": [0.0, 1.0, 2.0], "g": [0.0, 2.1, 0.5], "s": [0.0, 0.0, 0.0]}
    worst = stress.largest(waves, [("m1", "d", "g", "s")])
    assert worst["m1"] == pytest.approx((2.1, 1.5, 2.0))


def test_missing_net_fails():
    with pytest.raises(MeasurementError):
        stress.largest({"d": [0.0], "g": [1.0]}, [("m1", "d", "g", "s")])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    items = [("a", (1.0, 2.0, 0.5)), ("b", (2.2, 0.3, 0.1)), ("c", (0.4, 0.2, 1.9))]
    figures = stress.summary(dict(items[::order]))
    assert figures["vgs_v"] == pytest.approx(2.2)
    assert figures["vgd_v"] == pytest.approx(2.0)
    assert figures["vds_v"] == pytest.approx(1.9)
    assert figures["device_v"] == pytest.approx(2.2)
    assert figures["devices_over"] == 2


def test_nothing_to_judge_fails():
    with pytest.raises(MeasurementError):
        stress.summary({})


def write(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("separator", ["_", "."])
def test_bench_from_tables(tmp_path, separator):
    write(tmp_path / "nodes.txt", ["v(inp)", "v(xmdac1.n1)"], [[0, 1.0, 0.2], [1e-9, 1.0, 0.2]])
    write(tmp_path / "nodes_xb1.txt", [f"v(xmdac1.xb1{separator}g)"], [[0, 3.0], [1e-9, 0.0]])
    figures, worst = stress.stress_bench(tmp_path, CASES / "deck.sp", CASES / "mdac.sp", CASES / "boot.sp")
    assert worst["xb1.xm1"] == pytest.approx((2.0, 2.8, 0.8))
    assert worst["xb1.xm2"] == pytest.approx((3.0, 0.0, 3.0))
    assert figures["device_v"] == pytest.approx(3.0)
    assert figures["devices_over"] == 2


def test_bench_missing_table_fails(tmp_path):
    write(tmp_path / "nodes.txt", ["v(inp)", "v(xmdac1.n1)"], [[0, 1.0, 0.2], [1e-9, 1.0, 0.2]])
    with pytest.raises(MeasurementError):
        stress.stress_bench(tmp_path, CASES / "deck.sp", CASES / "mdac.sp", CASES / "boot.sp")


def test_bench_missing_node_fails(tmp_path):
    write(tmp_path / "nodes.txt", ["v(inp)"], [[0, 1.0], [1e-9, 1.0]])
    write(tmp_path / "nodes_xb1.txt", ["v(xmdac1.xb1_g)"], [[0, 3.0], [1e-9, 0.0]])
    with pytest.raises(MeasurementError):
        stress.stress_bench(tmp_path, CASES / "deck.sp", CASES / "mdac.sp", CASES / "boot.sp")
