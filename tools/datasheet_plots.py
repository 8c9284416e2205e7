#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py   generates the datasheet's model plots
# ============================================================================
"""Usage: python3 tools/datasheet_plots.py [RUNS] [--out doc]

Generates doc/residue.png, doc/inl.png, doc/spectrum.png and
doc/convergence.png from the block tables (blocks.txt) that the model
bench's runs left under RUNS (default build/signoff/yamrefpipe/spec, which
leaves out the planted-fault runs beside it). The residue plot uses the
nominal tt run's extracted stage-1 transient; the others use the corner
and seed with the lowest SNDR after calibration.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yamrefpipe import model  # noqa: E402
from yamrefpipe.modelbench import seed_of  # noqa: E402

SIZE = (6.0, 3.2)
DPI = 80


def label(blocks):
    seed = blocks["seed"]
    return f"{blocks['corner']}, " + ("nominal" if seed_of(seed) is None else f"seed {seed}")


def evaluate(path):
    blocks = model.read_blocks(path)
    converter = model.build(blocks, seed=seed_of(blocks["seed"]))
    result = model.calibrate(converter)
    sndr, spectrum = model.sndr(converter, result.trim1, result.trim2)
    return {"path": path, "blocks": blocks, "converter": converter, "result": result,
            "sndr": sndr, "spectrum": spectrum}


def residue_plot(run, out):
    blocks = run["blocks"]
    vin, decision = np.asarray(blocks["res1_vin"]), np.asarray(blocks["res1_d"]).round().astype(int)
    vout = np.asarray(blocks["res1_vout"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for d in sorted(set(decision.tolist())):
        chosen = decision == d
        line = np.polyval(np.polyfit(vin[chosen], vout[chosen], 1), vin[chosen])
        upper.plot(vin[chosen], vout[chosen], "o-", label=f"D = {d:+d}")
        lower.plot(vin[chosen], 1e3 * (vout[chosen] - line), "o-")
    upper.set_ylabel("residue (V)")
    upper.legend(fontsize=8)
    upper.set_title(f"Stage-1 residue, extracted mdac1 ({label(blocks)})", fontsize=9)
    lower.set_ylabel("from segment line (mV)")
    lower.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(out / "residue.png", dpi=DPI)
    plt.close(figure)


def inl_plot(run, out):
    converter, result = run["converter"], run["result"]
    figure, axes = plt.subplots(figsize=SIZE)
    for trims, name in (((model.TRIM_MID, model.TRIM_MID), "trims at mid-code"),
                        ((result.trim1, result.trim2), f"calibrated ({result.trim1}, {result.trim2})")):
        peak, _, inl = model.inl_dnl(model.transitions(converter, *trims))
        axes.plot(inl, lw=0.8, label=f"{name}, {peak:.2f} LSB")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.legend(fontsize=8)
    axes.set_title(f"INL of the model ({label(run['blocks'])})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "inl.png", dpi=DPI)
    plt.close(figure)


def spectrum_plot(run, out):
    spectrum = run["spectrum"]
    power = 10 * np.log10(np.maximum(spectrum / np.max(spectrum), 1e-16)) + model.AMPLITUDE_DBFS
    frequency = np.arange(len(spectrum)) * model.SAMPLE_RATE / model.FFT_POINTS / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], power[1:], lw=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model spectrum after calibration, SNDR {run['sndr']:.1f} dB ({label(run['blocks'])})",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=DPI)
    plt.close(figure)


def convergence_plot(run, out):
    history = np.array(run["result"].history, dtype=float)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(history[:, 0], history[:, 1], where="post", label="stage-1 trim code")
    axes.step(history[:, 0], history[:, 2], where="post", label="stage-2 trim code")
    axes.set_xlabel("idle conversions")
    axes.set_ylabel("trim code")
    twin = axes.twinx()
    twin.semilogy(history[:, 0], history[:, 3], "k.", ms=3, label="INL")
    twin.axhline(model.INL_LIMIT, color="k", lw=0.5, ls="--")
    twin.set_ylabel("INL (LSB)")
    axes.legend(fontsize=8, loc="center right")
    axes.set_title(f"Calibration in the model ({label(run['blocks'])})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "convergence.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="?", type=Path, default=Path("build/signoff/yamrefpipe/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    paths = sorted(args.runs.rglob("blocks.txt"))
    if not paths:
        print(f"datasheet_plots: no blocks.txt under {args.runs}", file=sys.stderr)
        return 1
    runs = [evaluate(path) for path in paths]
    nominal = [run for run in runs if run["blocks"]["corner"] == "tt" and seed_of(run["blocks"]["seed"]) is None]
    if not nominal:
        print("datasheet_plots: no nominal tt run", file=sys.stderr)
        return 1
    worst = min(runs, key=lambda run: run["sndr"])
    args.out.mkdir(parents=True, exist_ok=True)
    residue_plot(nominal[0], args.out)
    inl_plot(worst, args.out)
    spectrum_plot(worst, args.out)
    convergence_plot(worst, args.out)
    for run in runs:
        print(f"{label(run['blocks'])}: SNDR {run['sndr']:.2f} dB, trims {run['result'].trim1} {run['result'].trim2}")
    print(f"worst: {label(worst['blocks'])} from {worst['path']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
