# ============================================================================
# stress.py   largest device voltages of the bootstrapped switches
# ============================================================================
"""Usage: python3 -m yamrefpipe.stress [--dir DIR]

Reads the node tables that the stress deck wrote in DIR (default
$SIGNOFF_DIR), takes every 1.8 V FET of each bootsw instance in mdac1 from
the cells' netlists, and prints the largest |VGS|, |VGD| and |VDS| over the
run. Exits non-zero when a figure cannot be made.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .waves import MeasurementError, read_table, run_folder

ROOT = Path(__file__).resolve().parents[1]

# The kit documents its 1.8 V FETs for |VGS| and |VDS| of 0 to 1.95 V.
RATING = 1.95
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
GROUND = "0"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(path, name):
    """Ports and body lines of one subcircuit."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no such file")
    body, ports = None, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, body = [w.lower() for w in words[2:] if "=" not in w], []
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(words)
    raise MeasurementError(f"{path}: no whole subcircuit {name}")


def fets(path, name):
    """(device, drain, gate, source) of every 1.8 V FET in a subcircuit."""
    _, body = subckt(path, name)
    devices = []
    for words in body:
        models = [w for w in words if w.lower() in FETS]
        if not models:
            continue
        if words.index(models[0]) != 5:
            raise MeasurementError(f"{name}: {words[0]} does not have four terminals")
        devices.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower()))
    if not devices:
        raise MeasurementError(f"{name}: no 1.8 V FET")
    return devices


def instances(path, parent, cell):
    """{instance: {port of cell: net of parent}} for each instance of cell in parent."""
    found = {}
    for words in subckt(path, parent)[1]:
        if words[0][0].lower() == "x" and [w for w in words if "=" not in w][-1].lower() == cell:
            found[words[0].lower()] = [w.lower() for w in words[1:] if "=" not in w][:-1]
    if not found:
        raise MeasurementError(f"{parent} holds no {cell}")
    return found


def port_map(ports, nets, where):
    if len(ports) != len(nets):
        raise MeasurementError(f"{where}: {len(nets)} nets for {len(ports)} ports")
    return dict(zip(ports, nets))


# ----------------------------------------------------------------------------
# Voltages
# ----------------------------------------------------------------------------

def largest(waves, devices):
    """{device: (|VGS|, |VGD|, |VDS|)} at their largest over the run.

    waves maps each terminal net of every device to its voltage samples.
    """
    worst = {}
    for name, drain, gate, source in devices:
        for net in (drain, gate, source):
            if net not in waves:
                raise MeasurementError(f"{name}: no voltage for net {net}")
        vd, vg, vs = (np.asarray(waves[net], dtype=float) for net in (drain, gate, source))
        worst[name] = (float(np.max(np.abs(vg - vs))), float(np.max(np.abs(vg - vd))),
                       float(np.max(np.abs(vd - vs))))
    return worst


def summary(worst, rating=RATING):
    """Largest of each voltage over all devices, and the devices beyond the rating."""
    if not worst:
        raise MeasurementError("no device to judge")
    values = np.array(list(worst.values()))
    return {
        "vgs_v": float(values[:, 0].max()),
        "vgd_v": float(values[:, 1].max()),
        "vds_v": float(values[:, 2].max()),
        "device_v": float(values.max()),
        "devices_over": int(np.count_nonzero(values.max(axis=1) > rating)),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench_waves(folder, deck, mdac, boot):
    """Voltages of every bootsw net, by instance, from the stress deck's tables."""
    table = read_table(folder / "nodes.txt")
    time = table["time"]
    boot_ports, _ = subckt(boot, "bootsw")
    mdac_ports, _ = subckt(mdac, "mdac1")
    bench_nets = None
    for words in (line.split() for line in logical_lines(Path(deck).read_text())):
        if words[0].lower() == "xmdac1":
            bench_nets = port_map(mdac_ports, [w.lower() for w in words[1:-1]], "xmdac1")
    if bench_nets is None:
        raise MeasurementError(f"{deck}: no xmdac1")

    per_instance = {}
    for name, nets in instances(mdac, "mdac1", "bootsw").items():
        inner = read_table(folder / f"nodes_{name}.txt")
        if inner["time"].shape != time.shape or not np.allclose(inner["time"], time):
            raise MeasurementError(f"nodes_{name}.txt is not on the time points of nodes.txt")
        waves = {}
        for port, net in port_map(boot_ports, nets, name).items():
            outer = bench_nets.get(net)
            if outer == GROUND:
                waves[port] = np.zeros_like(time)
            else:
                column = f"v({outer})" if outer else f"v(xmdac1.{net})"
                if column in table:
                    waves[port] = table[column]
        # an extracted netlist is flat, so x1.net reads x1_net there
        for column, values in inner.items():
            for prefix in (f"v(xmdac1.{name}.", f"v(xmdac1.{name}_"):
                if column.startswith(prefix) and column.endswith(")"):
                    waves[column[len(prefix):-1]] = values
        per_instance[name] = waves
    return per_instance


def stress_bench(folder, deck=ROOT / "benches/stress.sp", mdac=ROOT / "cells/mdac1.sp",
                 boot=ROOT / "cells/bootsw.sp"):
    devices = fets(boot, "bootsw")
    worst = {}
    for name, waves in bench_waves(folder, deck, mdac, boot).items():
        for device, values in largest(waves, devices).items():
            worst[f"{name}.{device}"] = values
    return summary(worst), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="device voltages of the bootstrapped switches")
    _, folder = run_folder(parser, argv)
    try:
        figures, worst = stress_bench(folder)
    except (MeasurementError, KeyError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    lines = [f"{'device':24s} {'vgs':>6s} {'vgd':>6s} {'vds':>6s}"]
    for device, values in sorted(worst.items(), key=lambda item: -max(item[1])):
        lines.append(f"{device:24s} " + " ".join(f"{v:6.3f}" for v in values))
    (folder / "stress_devices.txt").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
