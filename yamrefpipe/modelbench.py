# ============================================================================
# modelbench.py   model bench: block runs, calibration, figures
# ============================================================================
"""Usage: python3 -m yamrefpipe.modelbench [--blocks FILE] [--dir DIR]

Runs the block decks of one corner and seed (or reads a block table),
calibrates the model as the controller does, and prints its figures as
'name = value'. Exits non-zero when a figure cannot be made.
"""

import argparse
import os
import sys
from pathlib import Path

from . import model
from .waves import MeasurementError


def figures(blocks, seed):
    """Every printed figure of one block run, in print order."""
    converter = model.build(blocks, seed=seed)
    result = model.calibrate(converter)
    trim1, trim2 = result.trim1, result.trim2
    out = {}

    out["sndr_db"], _ = model.sndr(converter, trim1, trim2)
    out["inl_lsb"], out["dnl_lsb"], _ = model.inl_dnl(model.transitions(converter, trim1, trim2))
    out["conversions"] = result.conversions
    out["sndr_before_db"], _ = model.sndr(converter, model.TRIM_MID, model.TRIM_MID)
    out["inl_before_lsb"], _, _ = model.inl_dnl(model.transitions(converter, model.TRIM_MID, model.TRIM_MID))
    converter.noise = False
    out["sndr_noiseless_db"], _ = model.sndr(converter, trim1, trim2)
    out["sndr_before_noiseless_db"], _ = model.sndr(converter, model.TRIM_MID, model.TRIM_MID)
    converter.noise = True

    out["trim1_code"], out["trim2_code"] = trim1, trim2
    out["trim_limit"] = int(result.trim_limit)
    for stage in (1, 2):
        untrimmed = model.step_error_lsb(converter, stage, model.TRIM_MID, model.TRIM_MID)
        out[f"step{stage}_untrimmed_pct"] = abs(100 * untrimmed / model.WEIGHTS[stage - 1])
    out["step1_error_lsb"] = model.step_error_lsb(converter, 1, trim1, trim2)
    out["step2_error_lsb"] = model.step_error_lsb(converter, 2, trim1, trim2)
    for stage in (1, 2):
        out[f"trim_step{stage}_pct"] = model.trim_step_pct(converter, stage)
    budget = model.noise_budget(blocks)
    out["noise_input_uv"] = 1e6 * budget["input_total"]
    a2, a3, _ = converter.distortion
    out["sampling_hd3_db"] = model.hd3_db(a3)
    out["stage1_gain"] = converter.stages[0].gain(0.0)
    if seed is None:
        out["gain_error_pct"] = abs(model.gain_error_pct(converter, blocks))
    return out


def seed_of(text):
    text = (text or "").strip().lower()
    if text in ("", "none"):
        return None
    try:
        return int(text)
    except ValueError:
        raise MeasurementError(f"seed '{text}' is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--blocks", type=Path, help="a block table, instead of running the decks")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/model")))
    args = parser.parse_args(argv)
    try:
        if args.blocks is None:
            from . import blockruns
            args.dir.mkdir(parents=True, exist_ok=True)
            path = blockruns.run(args.dir)
        else:
            path = args.blocks
        blocks = model.read_blocks(path)
        for name, value in figures(blocks, seed_of(blocks["seed"])).items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except (MeasurementError, OSError, RuntimeError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
