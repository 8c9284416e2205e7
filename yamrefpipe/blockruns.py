# ============================================================================
# blockruns.py   short block runs read by the behavioural model
# ============================================================================
"""Usage: python3 -m yamrefpipe.blockruns [--out DIR]

Fills the decks of benches/model with the kit header and netlist that
signoff names ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), runs each in turn with
one ngspice thread in DIR (default $SIGNOFF_DIR), and writes what they
measured to DIR/blocks.txt. Any simulation error, missing or unreadable
figure stops the run with a non-zero exit.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from .waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# ngspice settings of signoff's own decks. The kit's subcircuits expand five
# times faster with them than without.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# ----------------------------------------------------------------------------
# Timing and stimuli
# ----------------------------------------------------------------------------

PERIOD = 200e-9
FIRST_EDGE = 10e-9
STARTUP = 2
EVEN_OFFSET = 100e-9
LEVEL_EDGE = -50e-9
DECISION_EDGE = 60e-9
EDGE = 1e-9
THRESHOLD = 0.15
SETTLE_STEP_MIN = 0.1

# input and forced decision of each transfer point, three a decision, the output
# at -0.6, -0.3, 0, +0.3 and +0.6 V
TRANSFER = [(-0.60, -1), (-0.30, -1), (-0.15, -1), (-0.15, 0), (0.00, 0), (0.15, 0),
            (0.15, 1), (0.30, 1), (0.60, 1)]

# five levels a comparator segment
RESIDUE_LEVELS = [-0.600, -0.495, -0.390, -0.285, -0.180, -0.120, -0.060, 0.000,
                  0.060, 0.120, 0.180, 0.285, 0.390, 0.495, 0.600]

SINE_AMPLITUDE = 0.5348
SINE_FREQUENCY = 5e6 * 3 / 16
SINE_SAMPLES = 16
SAMPLE_INSTANT = 101e-9

STAGE_CELLS = {"1": "mdac1", "2": "mdac2", "be": "mdacbe"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUMMING = {"sump": "p", "sumn": "n"}
PLATE_KINDS = (("c2", {"fbp", "fbn"}), ("c1", {"inp", "inn"}), ("cd", {"refp", "refn"}))
NOISE_GAIN = 2.0

# A failed gmin step is no error while source stepping or a later method
# still finds the operating point; a transient one is.
ERROR_PATTERNS = [r"\berror\b", r"\bmeas\b.*failed", r"solution failed", r"not available", r"no such",
                  r"timestep too small", r"aborted", r"singular", r"transient op", r"doanalyses"]


class BlockRunError(MeasurementError):
    """A block run failed or printed something that cannot be read."""


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

Element = namedtuple("Element", "name kind nets model params")
Subckt = namedtuple("Subckt", "ports elements")
Leaf = namedtuple("Leaf", "path kind nets model params")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BlockRunError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockRunError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Subcircuits of a netlist by name. Of two definitions ngspice keeps the first."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], Subckt(ports, []))
        elif words[0] == ".ends":
            if current is None:
                raise BlockRunError(".ends without .subckt")
            subckts.setdefault(*current)
            current = None
        elif current is not None and words[0][0] in "xc":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if words[0][0] == "x":
                element = Element(words[0], "x", tuple(nodes[:-1]), nodes[-1], params)
            else:
                if len(nodes) != 3:
                    raise BlockRunError(f"unreadable capacitor {line!r}")
                element = Element(words[0], "c", tuple(nodes[:2]), None, {"c": nodes[2]})
            current[1].elements.append(element)
    if current is not None:
        raise BlockRunError(f"subcircuit {current[0]} has no .ends")
    return subckts


def flatten(subckts, cell, path=(), mapping=None):
    """Leaf devices of a cell with their nets named as ngspice names them inside it."""
    if cell not in subckts:
        raise BlockRunError(f"the netlist has no subcircuit {cell}")
    subckt = subckts[cell]
    mapping = mapping or {port: port for port in subckt.ports}

    def net(name):
        if name in mapping:
            return mapping[name]
        return name if name == "0" else ".".join(path + (name,))

    for element in subckt.elements:
        nets = tuple(net(name) for name in element.nets)
        if element.kind == "x" and element.model in subckts:
            inner = subckts[element.model]
            if len(inner.ports) != len(nets):
                raise BlockRunError(f"{element.name} has {len(nets)} nets for {len(inner.ports)} ports")
            yield from flatten(subckts, element.model, path + (element.name,),
                               dict(zip(inner.ports, nets)))
        else:
            yield Leaf(path + (element.name,), element.kind, nets, element.model, element.params)


def is_mosfet(leaf):
    return leaf.kind == "x" and re.match(r"sky130_fd_pr__[np]fet", leaf.model or "") is not None


def channels_of(leaves):
    """Nets joined by a MOSFET channel, net -> set of nets."""
    channels = {}
    for leaf in leaves:
        if is_mosfet(leaf):
            drain, _, source, _ = leaf.nets
            channels.setdefault(drain, set()).add(source)
            channels.setdefault(source, set()).add(drain)
    return channels


def summing_network(subckts, cell):
    """MIM capacitors, parasitic capacitors and input devices on the summing nodes.

    C1 and C2 are told apart by their bottom plates: a channel from the
    plate to fbp or fbn (the feedback switch) makes it C2, one to inp or inn
    (the sampling switch) C1, and one only to refp or refn a dither
    capacitor. The parasitic capacitors come from the netlist's C elements.
    """
    leaves = list(flatten(subckts, cell))
    channels = channels_of(leaves)

    mims, plates = [], {}
    for leaf in leaves:
        if leaf.kind != "x" or leaf.model != MIM:
            continue
        top, bottom = leaf.nets
        if top not in SUMMING and bottom in SUMMING:
            top, bottom = bottom, top
        if top not in SUMMING:
            continue
        if bottom in SUMMING:
            raise BlockRunError(f"{'.'.join(leaf.path)} joins both summing nodes")
        if float(leaf.params.get("m", leaf.params.get("mult", "1"))) != 1:
            raise BlockRunError(f"{'.'.join(leaf.path)} is a multiple capacitor")
        neighbours = channels.get(bottom, set())
        kind = next((kind for kind, nets in PLATE_KINDS if neighbours & nets), None)
        if kind is None:
            raise BlockRunError(f"the bottom plate {bottom} of {'.'.join(leaf.path)} reaches no input, "
                                "feedback or reference switch")
        plates[bottom] = (kind, SUMMING[top])
        mims.append({"name": "_".join(leaf.path), "path": leaf.path, "kind": kind, "side": SUMMING[top],
                     "plate": bottom, "w": spice_value(leaf.params["w"]), "l": spice_value(leaf.params["l"])})

    parasitics = []
    for leaf in leaves:
        if leaf.kind != "c" or not set(leaf.nets) & set(SUMMING):
            continue
        value = spice_value(leaf.params["c"])
        for node, other in (leaf.nets, leaf.nets[::-1]):
            if node in SUMMING:
                parasitics.append((SUMMING[node], other, value))

    inputs = [{"path": leaf.path, "model": leaf.model, "side": SUMMING[leaf.nets[1]]}
              for leaf in leaves if is_mosfet(leaf) and leaf.nets[1] in SUMMING]
    for side in "pn":
        for kind in ("c1", "c2"):
            if not any(mim["kind"] == kind and mim["side"] == side for mim in mims):
                raise BlockRunError(f"{cell} has no {kind.upper()} on side {side}")
        if not any(device["side"] == side for device in inputs):
            raise BlockRunError(f"{cell} has no amplifier input on side {side}")
    return {"mims": mims, "plates": plates, "parasitics": parasitics, "inputs": inputs}


def capacitor_sides(network, values):
    """C1, C2, dither and other summing-node capacitance of each side.

    A parasitic capacitor to the other side's summing node or plate carries
    the opposite signal, so in the differential mode it counts twice to
    ground and, for a plate, negatively on that plate's kind.
    """
    totals = {side: {"c1": 0.0, "c2": 0.0, "cd": 0.0, "cpar": 0.0} for side in "pn"}
    for mim in network["mims"]:
        if mim["name"] not in values:
            raise BlockRunError(f"no capacitance for {mim['name']}")
        totals[mim["side"]][mim["kind"]] += values[mim["name"]]
    for side, other, value in network["parasitics"]:
        if other in SUMMING:
            totals[side]["cpar"] += 2 * value
        elif other in network["plates"]:
            kind, plate_side = network["plates"][other]
            if plate_side == side:
                totals[side][kind] += value
            else:
                totals[side][kind] -= value
                totals[side]["cpar"] += 2 * value
        else:
            totals[side]["cpar"] += value
    return totals


def capacitor_totals(network, values):
    """The capacitances of one side, the mean of both sides."""
    sides = capacitor_sides(network, values)
    return {kind: (sides["p"][kind] + sides["n"][kind]) / 2 for kind in sides["p"]}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, values, common=None):
    """The deck with every @NAME@ replaced; each name must be given, and each of values used."""
    common = common or {}
    wanted = set(re.findall(r"@([A-Z0-9_]+)@", template))
    missing, unused = wanted - set(values) - set(common), set(values) - wanted
    if missing or unused:
        raise BlockRunError(f"deck placeholders missing {sorted(missing)}, values unused {sorted(unused)}")
    merged = {**common, **values}
    return re.sub(r"@([A-Z0-9_]+)@", lambda match: str(merged[match.group(1)]), template)


def pwl(name, plus, minus, times_values):
    points = " ".join(f"{t * 1e9:.3f}n {v}" for t, v in times_values)
    return f"{name} {plus} {minus} pwl({points})"


def steps(values, first_edge):
    """Points of a wave that holds values[k] from first_edge + k periods on."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        edge = first_edge + k * PERIOD
        points += [(edge, values[k - 1]), (edge + EDGE, values[k])]
    return points


def decision_levels(decisions):
    """Levels of dp, dz and dn for each decision, as expressions of vdd."""
    for decision in decisions:
        if decision not in (-1, 0, 1):
            raise BlockRunError(f"decision {decision} is not -1, 0 or +1")
    return {pin: [("{vdd}" if decision == value else 0) for decision in decisions]
            for pin, value in (("dp", 1), ("dz", 0), ("dn", -1))}


def transfer_stimulus(levels, decisions, even=False):
    """Input sources through 50 ohm a side and forced decisions, one conversion a period."""
    offset = EVEN_OFFSET if even else 0.0
    inputs = steps(list(levels), FIRST_EDGE + LEVEL_EDGE + offset)
    lines = [pwl("vinp", "inpd", "0", [(t, f"{{0.9+({v:+.5f})/2}}") for t, v in inputs]),
             pwl("vinn", "innd", "0", [(t, f"{{0.9-({v:+.5f})/2}}") for t, v in inputs]),
             "rinp inpd inp 50",
             "rinn innd inn 50"]
    for pin, values in decision_levels(decisions).items():
        lines.append(pwl(f"v{pin}", f"{pin}d", "0", steps(values, FIRST_EDGE + DECISION_EDGE + offset)))
        lines.append(f"r{pin} {pin}d {pin} 1k")
    return "\n".join(lines)


def subadc_decision(level):
    return 1 if level > THRESHOLD else -1 if level < -THRESHOLD else 0


def sine_stimulus():
    """A -1 dBFS sine through 50 ohm a side, with the decisions the sub-ADC would force."""
    conversions = STARTUP + SINE_SAMPLES
    instants = [FIRST_EDGE + k * PERIOD + SAMPLE_INSTANT for k in range(conversions)]
    decisions = [subadc_decision(SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_FREQUENCY * t))
                 for t in instants]
    half = SINE_AMPLITUDE / 2
    lines = [f"vinp inpd 0 sin(0.9 {half:.5f} {SINE_FREQUENCY:.6g})",
             f"vinn innd 0 sin(0.9 {-half:.5f} {SINE_FREQUENCY:.6g})",
             "rinp inpd inp 50",
             "rinn innd inn 50"]
    for pin, values in decision_levels(decisions).items():
        lines.append(pwl(f"v{pin}", f"{pin}d", "0", steps(values, FIRST_EDGE + DECISION_EDGE)))
        lines.append(f"r{pin} {pin}d {pin} 1k")
    return "\n".join(lines), conversions


def stop_time(conversions, even=False):
    return f"{(conversions * PERIOD + 20e-9 + (EVEN_OFFSET if even else 0.0)) * 1e9:.0f}n"


def held_expression(network, values, side, cin):
    """Charge held on one side's summing node, over its C1 + C2, as the input voltage it stands for.

    Every capacitor on the node counts: each plate and the other summing
    node by its own voltage, the rest (other parasitics and the amplifier
    input, cin) as if to a quiet node. The sign makes a positive input read
    positive.
    """
    summing = next(node for node, name in SUMMING.items() if name == side)
    weights, total = {}, cin
    for mim in network["mims"]:
        if mim["side"] == side:
            weights[mim["plate"]] = weights.get(mim["plate"], 0.0) + values[mim["name"]]
            total += values[mim["name"]]
    for capacitor_side, other, value in network["parasitics"]:
        if capacitor_side == side:
            total += value
            if other in network["plates"] or other in SUMMING:
                weights[other] = weights.get(other, 0.0) + value
    sides = capacitor_sides(network, values)
    signal = sides[side]["c1"] + sides[side]["c2"]
    terms = [f"{weight / signal:.6g}*v(xdut.{node})" for node, weight in sorted(weights.items())]
    return f"{' + '.join(terms)} - {total / signal:.6g}*v(xdut.{summing})"


def ota_net(subckts, cell, name):
    """Name of an inner net of the cell's amplifier, from the extraction or the schematic."""
    nets = {net for leaf in flatten(subckts, cell) for net in leaf.nets}
    found = [net for net in (f"xota_{name}", f"xota.{name}") if net in nets]
    if len(found) != 1:
        raise BlockRunError(f"{cell} has no single amplifier net {name}")
    return found[0]


def bootstrap_helpers(subckts, network, cell="mdac1"):
    """Bench-only paths that hold each bootstrap capacitor at vdd while its switch is on.

    A bootstrap capacitor is a MIM capacitor off the summing nodes with one
    plate switched to vdda (the charge device) and the other to the stage
    input (the boost device).
    """
    leaves = list(flatten(subckts, cell))
    channels = channels_of(leaves)
    lines = []
    for leaf in leaves:
        if leaf.kind != "x" or leaf.model != MIM or set(leaf.nets) & set(SUMMING):
            continue
        for top, bottom in (leaf.nets, leaf.nets[::-1]):
            if "vdda" in channels.get(top, set()) and channels.get(bottom, set()) & {"inp", "inn"}:
                index = len(lines) // 2
                lines.append(f"bboot{index} boot{index} 0 v = v(xdut.{bottom}) + {{vdd}}")
                lines.append(f"rboot{index} boot{index} xdut.{top} 1e10 noisy=0")
                break
    switched = {mim["plate"] for mim in network["mims"] if mim["kind"] in ("c1", "c2")}
    if len(lines) // 2 != len(switched):
        raise BlockRunError(f"{cell}: {len(lines) // 2} bootstrap capacitors for {len(switched)} "
                            "sampled plates")
    return "\n".join(lines)


def input_readout(networks):
    """Control lines that print the gate capacitance of every amplifier input device."""
    instances = {"1": "xs1", "2": "xs2", "be": "xs3"}
    lines = []
    for stage, network in networks.items():
        for device in network["inputs"]:
            name = ".".join((instances[stage],) + device["path"] + ("m" + device["model"],))
            key = f"cin{stage}_{'_'.join(device['path'])}"
            for quantity in ("cgg", "cgso", "cgdo"):
                lines.append(f"let {quantity} = @m.{name}[{quantity}]")
            lines.append(f'echo "{key} $&cgg $&cgso $&cgdo" >> noise.out')
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def log_errors(text):
    """Lines of an ngspice log that report an error or a failed measurement."""
    pattern = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)
    return [line.strip() for line in text.splitlines() if pattern.search(line)]


def run_deck(folder, name, text):
    """Runs one deck in folder with ngspice -b and returns its log."""
    deck, log, out = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.out"
    deck.write_text(text)
    if out.exists():
        out.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:5]) or f"exit status {result.returncode}"
        raise BlockRunError(f"{name}.sp: {shown} (see {log})")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: {seconds / 60:.2f} CPU minutes", file=sys.stderr)
    return text


def read_results(text, source="results"):
    """Name and values, one name a line, as the decks echo them."""
    results = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise BlockRunError(f"{source}: {words[0]} has no value")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockRunError(f"{source}: unreadable line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"{source}: {words[0]} is not finite")
        if words[0] in results:
            raise BlockRunError(f"{source}: {words[0]} is given twice")
        results[words[0]] = values
    return results


def need(results, key, count=1, source="results"):
    if key not in results:
        raise BlockRunError(f"{source}: no {key}")
    if len(results[key]) != count:
        raise BlockRunError(f"{source}: {key} has {len(results[key])} values, not {count}")
    return results[key] if count > 1 else results[key][0]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

COMPARATORS = [(f"thr{stage}_{side}", f"{stage}{side}") for stage in range(1, 9) for side in ("hi", "lo")]
FLASH = [("thrf_0", "f0"), ("thrf_1", "f1"), ("thrf_2", "f2")]


def threshold(thp, thn, vth):
    """Differential input at which a dual-input latch flips, to first order.

    The left branch holds the inp and thn devices, the right one inn and thp,
    so the currents balance at inp - inn = thp - thn plus the threshold
    difference of each pair: (Vth,inp - Vth,inn) + (Vth,thn - Vth,thp).
    """
    vth_inp, vth_inn, vth_thp, vth_thn = vth
    return (thp - thn) + (vth_inp - vth_inn) + (vth_thn - vth_thp)


def comparator_thresholds(refs, comps):
    """Thresholds of every comparator from its domain's taps and its input devices."""
    taps = {1: need(refs, "taps1", 2, "refs"), 2: need(refs, "taps2", 2, "refs")}
    tap2, tap3, tap4, tap5, tap6 = need(refs, "taps3", 5, "refs")
    taps.update({stage: (tap3, tap5) for stage in range(3, 9)})
    figures = {}
    for key, name in COMPARATORS:
        low, high = taps[int(name[0])]
        thp, thn = (high, low) if name.endswith("hi") else (low, high)
        figures[key] = threshold(thp, thn, need(comps, f"vth_{name}", 4, "comps"))
    flash_taps = {"f0": (tap2, tap6), "f1": (tap4, tap4), "f2": (tap6, tap2)}
    for key, name in FLASH:
        figures[key] = threshold(*flash_taps[name], need(comps, f"vth_{name}", 4, "comps"))
    return figures


def transfer_points(results, decisions, vdd, source):
    """Inputs, decisions, outputs, summing-node voltages and early outputs of the measured conversions."""
    count = int(need(results, "conversions", 1, source))
    rows = [need(results, f"point_{k}", 6, source) for k in range(STARTUP, count)]
    if len(rows) != len(decisions):
        raise BlockRunError(f"{source}: {len(rows)} conversions for {len(decisions)} decisions")
    points = {"vin": [], "d": [], "vout": [], "vx": [], "early": []}
    for row, wanted in zip(rows, decisions):
        vin, dp, dn, vout, vx, early = row
        high, low = dp > vdd / 2, dn > vdd / 2
        if high and low:
            raise BlockRunError(f"{source}: dp and dn are both high at input {vin:+.4f}")
        decision = int(high) - int(low)
        if decision != wanted:
            raise BlockRunError(f"{source}: decision {decision:+d} where {wanted:+d} was forced")
        for key, value in zip(("vin", "d", "vout", "vx", "early"), (vin, decision, vout, vx, early)):
            points[key].append(value)
    return points


def settling_error(outputs, early):
    """Worst |output 10 ns before the end - output at the end| over the step, as a fraction.

    Each amplification starts from zero differential output, so the step is
    the final output. Points whose step is under 0.1 V are left out.
    """
    errors = [abs(before - end) / abs(end) for end, before in zip(outputs, early)
              if abs(end) >= SETTLE_STEP_MIN]
    if not errors:
        raise BlockRunError("no output step of 0.1 V or more to judge settling")
    return max(errors)


def sine_points(results, source="sine"):
    count = int(need(results, "conversions", 1, source))
    rows = [need(results, f"sample_{k}", 2, source) for k in range(STARTUP, count)]
    if len(rows) != SINE_SAMPLES:
        raise BlockRunError(f"{source}: {len(rows)} samples, not {SINE_SAMPLES}")
    return [row[0] for row in rows], [row[1] for row in rows]


def input_capacitance(results, network, stage, source="noise"):
    """Gate capacitance of the amplifier inputs on one side, the mean of both sides."""
    total = {"p": 0.0, "n": 0.0}
    for device in network["inputs"]:
        cgg, cgso, cgdo = need(results, f"cin{stage}_{'_'.join(device['path'])}", 3, source)
        total[device["side"]] += cgg + cgso + cgdo
    return (total["p"] + total["n"]) / 2


# ----------------------------------------------------------------------------
# blocks.txt
# ----------------------------------------------------------------------------

COMMENTS = (
    "refN_CODE: refp - refn of domain N at trim code CODE, refbe: the back-end domain",
    "thr*: differential input of each comparator's threshold, its domain's taps at code 64 plus",
    "  the threshold-voltage differences of its two input pairs (strobe held low)",
    "stage*: 1 ns before the clock edge that ends amplification, references at 1.2, 0.6 and 0.9 V,",
    "  the load the next stage's C1 + C2 as capacitors",
    "  settle is the worst |v(end - 10 ns) - v(end)| / |v(end)| over outputs of 0.1 V or more",
    "c*: one side, the mean of both. C1, C2 and the dither capacitors include their plates'",
    "  parasitic capacitance to the summing node, cpar the rest, cin the amplifier input",
    "noise_ota*: output noise power from 1 kHz to 10 GHz over the nominal stage gain squared (4)",
    "noise_sample, sine_sampled: charge held on the summing nodes over C1 + C2, as an input voltage",
)


def format_values(values):
    if isinstance(values, (list, tuple)):
        return " ".join(format_values(value) for value in values)
    if isinstance(values, int):
        return str(values)
    return f"{values:.7g}"


def blocks_text(header, blocks, comments=()):
    lines = ["# yamrefpipe block runs, SI units (V, F, s, V^2)"]
    lines += [f"# {comment}" for comment in comments]
    lines += [f"{key} {value}" for key, value in header]
    lines += [f"{key} {format_values(value)}" for key, value in blocks]
    return "\n".join(lines) + "\n"


def read_blocks(text):
    """The figures of a blocks.txt, its corner and seed left out."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    return read_results("\n".join(line for line in lines if line.split()[0] not in ("corner", "seed")),
                        "blocks.txt")


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"{', '.join(missing)} not set")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": None if seed in ("", "none") else int(seed)}


def template(name):
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise BlockRunError(f"{path}: no such deck")
    return path.read_text()


def run(out_dir):
    """Runs every deck in out_dir and returns the path of blocks.txt."""
    folder = Path(out_dir)
    folder.mkdir(parents=True, exist_ok=True)
    env = environment()
    for path in (env["header"], env["netlist"]):
        if not path.exists():
            raise BlockRunError(f"{path}: no such file")
    (folder / ".spiceinit").write_text(SPICEINIT)
    common = {"HEADER": env["header"], "NETLIST": env["netlist"], "ROOT": ROOT}
    subckts = read_subckts(env["netlist"].read_text())
    networks = {stage: summing_network(subckts, cell) for stage, cell in STAGE_CELLS.items()}
    blocks = []

    def deck(name, source=None, **values):
        run_deck(folder, name, fill(template(source or name), values, common))
        out = folder / f"{name}.out"
        if not out.exists():
            raise BlockRunError(f"{name}.sp wrote no {out.name}")
        return read_results(out.read_text(), out.name)

    # capacitors, one instance a MIM capacitor of the summing nodes
    lines, names = [], []
    for stage, network in networks.items():
        for mim in network["mims"]:
            instance = f"xc{stage}_{mim['name']}"
            lines.append(f"{instance} top 0 {MIM} w={mim['w']:g} l={mim['l']:g}")
            names.append(instance[1:])
    caps = deck("caps", CAPACITORS="\n".join(lines), NAMES=" ".join(names))
    values = {}
    for stage, network in networks.items():
        values[stage] = {mim["name"]: need(caps, f"c{stage}_{mim['name']}", 1, "caps")
                         for mim in network["mims"]}

    # each stage's load, the next stage's C1 + C2 a side
    loads = {}
    for stage, following in (("1", "2"), ("2", "be"), ("be", "be")):
        totals = capacitor_totals(networks[following], values[following])
        loads[stage] = f"{totals['c1'] + totals['c2']:.6g}"

    # references and comparators
    refs = deck("refs")
    for domain in ("1", "2"):
        for code in (0, 64, 127):
            blocks.append((f"ref{domain}_{code}", need(refs, f"ref{domain}_{code}", 1, "refs")))
    blocks.append(("refbe", need(refs, "refbe", 1, "refs")))
    comps = deck("comps")
    blocks += list(comparator_thresholds(refs, comps).items())

    # amplifier noise and input capacitance, then the capacitors of each stage
    noise = deck("noise", READ_INPUTS=input_readout(networks), CMC1=ota_net(subckts, "mdac1", "cmc"),
                 VBREF1=ota_net(subckts, "mdac1", "vbref"), LOAD1=loads["1"], LOAD2=loads["2"],
                 LOADBE=loads["be"])
    inputs = {}
    for stage, network in networks.items():
        totals = capacitor_totals(network, values[stage])
        cin = input_capacitance(noise, network, stage)
        for kind in ("c1", "c2", "cd", "cpar"):
            blocks.append((f"{kind}_{stage}", totals[kind]))
        blocks.append((f"cin_{stage}", cin))
        inputs[stage] = cin
    for stage, name in (("1", "ota1"), ("2", "ota2"), ("be", "otabe")):
        blocks.append((f"noise_{name}_v2", need(noise, f"onoise_{stage}", 1, "noise") / NOISE_GAIN ** 2))

    # sampling noise and distortion of stage 1
    network, stage_values = networks["1"], values["1"]
    held = {f"HELD{side.upper()}": held_expression(network, stage_values, side, inputs["1"])
            for side in "pn"}
    amplifier = {"CMC": ota_net(subckts, "mdac1", "cmc"), "VBREF": ota_net(subckts, "mdac1", "vbref")}
    loaded = {**amplifier, "LOAD": loads["1"]}
    sample = deck("sample", BOOTSTRAP=bootstrap_helpers(subckts, network), **amplifier, **held)
    blocks.append(("noise_sample_v2", need(sample, "noise_sample", 1, "sample")))
    stimulus, conversions = sine_stimulus()
    sine = deck("sine", STIMULUS=stimulus, STOP=stop_time(conversions), CONVERSIONS=conversions,
                FIRST=STARTUP, **loaded, **held)
    ideal, sampled = sine_points(sine)
    blocks += [("sine_ideal", ideal), ("sine_sampled", sampled)]

    # stage transfers
    levels, decisions = [level for level, _ in TRANSFER], [decision for _, decision in TRANSFER]
    all_levels = [0.0] * STARTUP + levels
    all_decisions = [0] * STARTUP + decisions
    for stage, even in (("1", False), ("2", True), ("be", False)):
        extra = loaded if stage == "1" else {"LOAD": loads[stage]}
        results = deck(f"stage{stage}", STIMULUS=transfer_stimulus(all_levels, all_decisions, even),
                       STOP=stop_time(len(all_levels), even), CONVERSIONS=len(all_levels),
                       FIRST=STARTUP, OUT=f"stage{stage}.out", **extra)
        points = transfer_points(results, decisions, env["vdd"], f"stage{stage}.out")
        for key in ("vin", "d", "vout", "vx"):
            blocks.append((f"stage{stage}_{key}", points[key]))
        blocks.append((f"stage{stage}_settle", settling_error(points["vout"], points["early"])))

    # residue of the nominal run
    if env["seed"] is None:
        levels = [0.0] * STARTUP + RESIDUE_LEVELS
        decisions = [0] * STARTUP + [subadc_decision(level) for level in RESIDUE_LEVELS]
        results = deck("residue", "stage1", STIMULUS=transfer_stimulus(levels, decisions),
                       STOP=stop_time(len(levels)), CONVERSIONS=len(levels), FIRST=STARTUP,
                       OUT="residue.out", **loaded)
        points = transfer_points(results, decisions[STARTUP:], env["vdd"], "residue.out")
        blocks += [("res1_vin", points["vin"]), ("res1_d", points["d"]), ("res1_vout", points["vout"])]

    header = [("corner", env["corner"]), ("seed", "none" if env["seed"] is None else env["seed"]),
              ("temp", format_values(env["temp"])), ("vdd", format_values(env["vdd"]))]
    path = folder / "blocks.txt"
    path.write_text(blocks_text(header, blocks, COMMENTS))
    return path


NOMINAL_THRESHOLDS = {**{f"thr{stage}_{side}": (0.15 if side == "hi" else -0.15)
                         for stage in range(1, 9) for side in ("hi", "lo")},
                      "thrf_0": -0.3, "thrf_1": 0.0, "thrf_2": 0.3}


def summary(blocks):
    """A few figures of a run for signoff's table, in mV, uV and percent."""
    return {
        "ref1_64_mv": 1e3 * need(blocks, "ref1_64"),
        "ref2_64_mv": 1e3 * need(blocks, "ref2_64"),
        "refbe_mv": 1e3 * need(blocks, "refbe"),
        "comparator_offset_mv": 1e3 * max(abs(need(blocks, key) - nominal)
                                          for key, nominal in NOMINAL_THRESHOLDS.items()),
        "noise_sample_uv": 1e6 * math.sqrt(need(blocks, "noise_sample_v2")),
        "stage1_settle_pct": 100 * need(blocks, "stage1_settle"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.out:
        print("blockruns: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        path = run(args.out)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"blockruns: {error}", file=sys.stderr)
        return 1
    print(f"blocks written to {path}", file=sys.stderr)
    for name, value in summary(read_blocks(path.read_text())).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
