# ============================================================================
# blocktable.py   block-run tables written for the model tests
# ============================================================================

from yamrefpipe.model import FULL_SCALE as VREF
from yamrefpipe.model import ideal_blocks
from yamrefpipe.model import ideal_references as references


def write_blocks(path, blocks):
    lines = []
    for key, value in blocks.items():
        words = [str(value)] if isinstance(value, (str, int, float)) else [repr(float(v)) for v in value]
        lines.append(f"{key} {' '.join(words)}")
    path.write_text("\n".join(lines) + "\n")
    return path


__all__ = ["VREF", "ideal_blocks", "references", "write_blocks"]
