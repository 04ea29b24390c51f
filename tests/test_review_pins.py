from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from snarl.goals import GoalError, goal_width, kit_lef, kit_sizes
from snarl.layout import synthesise, to_box
from snarl.netlist import read_cell, read_library
from snarl.pins import shortfalls
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template():
    return load_template()


def metal(*boxes):
    return db.Region([to_box(b) for b in boxes])


# kit LEF input

@pytest.mark.parametrize("size", ["-1.44", "0", "nan", "inf"])
def test_size_that_is_no_length_fails(tmp_path, size):
    path = tmp_path / "kit.lef"
    path.write_text(f"MACRO sg13g2_inv_1\n  SIZE {size} BY 3.78 ;\nEND sg13g2_inv_1\n")
    with pytest.raises(GoalError):
        kit_sizes(path)


def test_negative_goal_width_is_refused(tmp_path, template):
    path = tmp_path / "kit.lef"
    path.write_text("MACRO sg13g2_inv_1\n  SIZE -1.44 BY 3.78 ;\nEND sg13g2_inv_1\n")
    cell = SimpleNamespace(name="snarl_inv_1", counterpart=("sg13g2_inv_1",))
    with pytest.raises(GoalError):
        goal_width(cell, kit_sizes(path), template)


@pytest.mark.parametrize("text, message", [
    ("MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n"
     "MACRO sg13g2_buf_1\n  SIZE 1.92 BY 3.78 ;\n", "sg13g2_buf_1 has no END"),
    ("MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n"
     "MACRO sg13g2_inv_1\n  SIZE 9.60 BY 3.78 ;\nEND sg13g2_inv_1\n", "defined twice"),
])
def test_truncated_or_repeated_macro_fails(tmp_path, text, message):
    path = tmp_path / "kit.lef"
    path.write_text(text)
    with pytest.raises(GoalError, match=message):
        kit_sizes(path)


# pin counter at its limits

PAD_A = (0.095, 1.125, 0.385, 1.335)     # track 0.24
PAD_B = (1.055, 1.125, 1.345, 1.335)     # track 1.20


def test_shortfalls_with_need_zero_asks_only_the_own_track(template):
    # 2.40 um holds five tracks, so two pins are asked two tracks each by default
    cell = SimpleNamespace(name="cell", inputs=("A",), outputs=("B",))
    drawing = SimpleNamespace(cell=cell, width=2.4,
                              nets={"A": {"metal1": metal(PAD_A)}, "B": {"metal1": metal(PAD_B)}})
    assert shortfalls(drawing, template, need=0) == {}


@pytest.mark.parametrize("width, expected", [(0.24, ()), (0.72, (0.24,))])
def test_no_track_on_the_cell_edge(template, width, expected):
    assert template.metal2_tracks(width) == expected


# library cell against the rule

@pytest.mark.xfail(strict=True, reason="snarl_buf_1 is drawn 1.92 um wide with four tracks "
                   "for two pins, so the rule asks two tracks per pin, yet each pin gets one")
def test_buf_1_gives_every_pin_two_tracks(template):
    library = read_library(ROOT / "cells" / "library.toml")
    cell = read_cell("snarl_buf_1", cells_dir=ROOT / "cells", library=library, limits=template)
    drawing = synthesise(cell, template,
                         max_width=goal_width(cell, kit_sizes(kit_lef()), template))
    assert len(template.metal2_tracks(drawing.width)) >= 4
    assert drawing.pin_shortfall == {}
