"""The analog core's supply split by block, so that a deck can read each block's current on its own source."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import BenchError  # noqa: E402

SHARES = ["drivers", "comparator", "bias", "sample", "dac"]
CELLS = {"funcal_comp": "comparator", "funcal_bias": "bias", "funcal_sample": "sample", "funcal_dac": "dac"}


def share_of(words):
    cell = words[-1].lower()
    if words[0][0].lower() == "x" and cell.startswith("sky130_fd_sc_hd__"):
        return "drivers"
    if words[0][0].lower() == "x":
        return CELLS.get(cell)
    return None


def split_supply(lines, supply="vdd"):
    """The element lines with each share's supply node renamed supply_share, and the share names.

    Every element on the supply must fall in a share, and every share must hold an element on the supply."""
    result, seen = [], set()
    for line in lines:
        words = line.split()
        nodes = [word.lower() for word in words[1:]]
        if supply not in nodes:
            result.append(line)
            continue
        share = share_of(words)
        if share is None:
            raise BenchError(f"{words[0]} is on {supply} but in no share")
        seen.add(share)
        result.append(" ".join(f"{supply}_{share}" if word.lower() == supply else word for word in words))
    if missing := [share for share in SHARES if share not in seen]:
        raise BenchError(f"no element on {supply} for {', '.join(missing)}")
    return result, list(SHARES)
