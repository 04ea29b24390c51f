from pathlib import Path
import tomllib

import pytest

from snarl.goals import GoalError, goal_area, goal_width, kit_lef, kit_sizes
from snarl.netlist import read_cell, read_library
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sizes():
    return kit_sizes(kit_lef())


def test_goals_equal_the_specification(sizes):
    library = read_library(ROOT / "cells" / "library.toml")
    limits = tomllib.loads((ROOT / "signoff" / "snarl.limits.toml").read_text())
    stated = {goal["figure"].removesuffix(".area_um2"): goal["max"] for goal in limits["goal"]}
    compared = 0
    for name, entry in library["cell"].items():
        if entry["kind"] in ("tap", "fill") or name not in stated:
            continue
        cell = read_cell(name, cells_dir=ROOT / "cells", library=library)
        assert goal_area(cell, sizes) == pytest.approx(stated[name], abs=1e-6), name
        compared += 1
    assert compared >= 14


def test_inverter_width_by_hand(sizes):
    # sg13g2_inv_1 is 1.44 x 3.78 um, so our 3.36 um row may be 1.62 um wide
    cell = read_cell("snarl_inv_1", cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))
    assert goal_width(cell, sizes, load_template()) == pytest.approx(1.62)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(GoalError, match="missing"):
        kit_sizes(tmp_path / "none.lef")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GoalError, match="PDK_ROOT"):
        kit_lef()


@pytest.mark.parametrize("text, message", [
    ("MACRO a\n  CLASS CORE ;\nEND a\n", "no SIZE"),
    ("MACRO a\n  SIZE 1.x BY 3.78 ;\nEND a\n", "not a length"),
    ("VERSION 5.8 ;\n", "no macro"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    path = tmp_path / "kit.lef"
    path.write_text(text)
    with pytest.raises(GoalError, match=message):
        kit_sizes(path)


def test_unknown_counterpart_is_named():
    cell = type("Cell", (), {"name": "x", "counterpart": ("nokit_inv_1",)})()
    with pytest.raises(GoalError, match="nokit_inv_1"):
        goal_area(cell, {"sg13g2_inv_1": (1.44, 3.78)})


def test_cell_without_counterpart_has_no_goal():
    cell = type("Cell", (), {"name": "x", "counterpart": ()})()
    assert goal_area(cell, {}) is None
