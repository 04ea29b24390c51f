"""Area goals of our cells: the summed area of their kit counterparts, read from the kit's LEF."""

import math
import os
from pathlib import Path
import re

KIT = "ihp-sg13g2"
MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class GoalError(ValueError):
    pass


def kit_lef(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GoalError("PDK_ROOT is not set, so the kit's cell LEF cannot be found")
    return Path(pdk_root) / KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def kit_sizes(path):
    """Width and height in um of every macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise GoalError(f"kit LEF {path} is missing")
    text = path.read_text()
    sizes = {}
    for name, body in MACRO.findall(text):
        if name in sizes:
            raise GoalError(f"{path}: macro {name} is defined twice")
        match = SIZE.search(body)
        if match is None:
            raise GoalError(f"{path}: macro {name} has no SIZE")
        try:
            size = (float(match.group(1)), float(match.group(2)))
        except ValueError:
            size = (math.nan, math.nan)
        if not all(math.isfinite(value) and value > 0 for value in size):
            raise GoalError(f"{path}: macro {name} has SIZE {match.group(1)} BY "
                            f"{match.group(2)}, which is not a length above 0")
        sizes[name] = size
    opened = re.findall(r"^MACRO\s+(\S+)", text, re.M)
    unclosed = [name for name in opened if name not in sizes]
    if unclosed:
        raise GoalError(f"{path}: macro {unclosed[0]} has no END line")
    if not sizes:
        raise GoalError(f"{path} holds no macro")
    return sizes


def goal_area(cell, sizes):
    """Summed area of the cell's counterparts in um2, or None for a cell without one."""
    if not cell.counterpart:
        return None
    missing = [name for name in cell.counterpart if name not in sizes]
    if missing:
        raise GoalError(f"cell {cell.name}: counterpart {missing[0]} is not in the kit's LEF")
    return sum(sizes[name][0] * sizes[name][1] for name in cell.counterpart)


def goal_width(cell, sizes, template):
    """Widest cell of our row height that stays within the area goal, or None."""
    area = goal_area(cell, sizes)
    return None if area is None else area / template.height
