from pathlib import Path
import re
from types import SimpleNamespace

import klayout.db as db
import pytest

from snarl.layout import to_box
from snarl.pins import access, landing, required_tracks, shortfalls, tracks
from snarl.template import load_template


@pytest.fixture(scope="module")
def template():
    return load_template()


def metal(*boxes):
    return db.Region([to_box(b) for b in boxes])


def test_strip_just_wide_enough_takes_a_via(template):
    assert not landing(metal((1.0, 0.33, 1.21, 0.97)), template).is_empty()
    assert landing(metal((1.0, 0.33, 1.205, 0.97)), template).is_empty()


def test_via_needs_its_endcap_length(template):
    assert not landing(metal((1.0, 1.0, 1.21, 1.29)), template).is_empty()
    assert landing(metal((1.0, 1.0, 1.205, 1.285)), template).is_empty()


def test_pad_at_a_track_is_reached_only_at_full_width(template):
    # a horizontal pad 0.29 x 0.21 centred on the track at 0.72
    assert tracks(metal((0.575, 1.125, 0.865, 1.335)), 1.44, template) == [0.72]
    assert tracks(metal((0.575, 1.125, 0.860, 1.335)), 1.44, template) == []
    assert tracks(metal((0.575, 1.130, 0.865, 1.335)), 1.44, template) == []


def test_pad_off_the_track_is_not_reached(template):
    assert tracks(metal((0.58, 1.125, 0.87, 1.335)), 1.44, template) == []


def test_track_found_only_over_the_metal(template):
    # tracks lie at 0.24 + 0.48 k
    assert tracks(metal((0.135, 1.0, 0.345, 2.0)), 1.44, template) == [0.24]
    assert tracks(metal((0.14, 1.0, 0.35, 2.0)), 1.44, template) == []
    bar = metal((0.095, 1.0, 0.865, 1.21))
    assert tracks(bar, 1.44, template) == [0.24, 0.72]


def test_track_count_of_a_width(template):
    assert template.metal2_tracks(0.48) == (0.24,)
    assert template.metal2_tracks(1.44) == (0.24, 0.72, 1.2)
    assert len(template.metal2_tracks(5.28)) == 11
    assert template.metal2_tracks(0.2) == ()


def test_second_track_at_twice_the_pins(template):
    # 1.92 um holds four tracks, 2.40 um five
    assert required_tracks(1.92, 2, template) == 2
    assert required_tracks(1.92, 3, template) == 1
    assert required_tracks(2.40, 3, template) == 1
    assert required_tracks(2.88, 3, template) == 2


def _drawing(nets, width=2.4, metal2=None):
    names = tuple(nets)
    cell = SimpleNamespace(name="cell", inputs=names[:-1], outputs=names[-1:])
    layers_of = {n: {"metal1": m} for n, m in nets.items()}
    if metal2 is not None:
        layers_of.setdefault("inner", {})["metal2"] = metal2
    return SimpleNamespace(cell=cell, nets=layers_of, width=width)


PAD_A = (0.095, 1.125, 0.385, 1.335)     # track 0.24
PAD_B = (0.575, 1.125, 0.865, 1.335)     # track 0.72
PAD_B_HIGH = (0.575, 2.125, 0.865, 2.335)


def test_one_track_to_two_pins_is_own_to_neither(template):
    drawing = _drawing({"A": metal(PAD_A, PAD_B), "B": metal(PAD_B_HIGH)})
    reach = access(drawing, template)
    assert reach["A"] == ([0.24, 0.72], [0.24])
    assert reach["B"] == ([0.72], [])
    assert set(shortfalls(drawing, template)) == {"B"}


def test_shortfalls_in_both_orders(template):
    reached = metal(PAD_A)
    missed = metal((1.0, 1.0, 1.21, 2.0))
    assert set(shortfalls(_drawing({"A": reached, "B": missed}, 1.44), template)) == {"B"}
    assert set(shortfalls(_drawing({"A": missed, "B": reached}, 1.44), template)) == {"A"}


def test_second_track_asked_on_a_wide_cell(template):
    # 2.40 um holds five tracks, so two pins need two each
    nets = {"A": metal(PAD_A, PAD_B), "B": metal((1.055, 1.125, 1.345, 1.335))}
    assert set(shortfalls(_drawing(nets, width=2.4), template)) == {"B"}
    nets["B"] = metal((1.055, 1.125, 1.825, 1.335))
    assert shortfalls(_drawing(nets, width=2.4), template) == {}


def test_metal2_above_and_below_blocks_the_track(template):
    pin = {"A": metal((0.575, 1.125, 0.865, 1.335)), "B": metal(PAD_A)}
    above = metal((0.62, 2.2, 0.82, 2.6))
    below = metal((0.62, 0.2, 0.82, 0.6))
    assert access(_drawing(pin, metal2=above), template)["A"][0] == [0.72]
    assert access(_drawing(pin, metal2=below), template)["A"][0] == [0.72]
    assert access(_drawing(pin, metal2=above + below), template)["A"][0] == []


def test_metal2_just_past_its_space_leaves_the_track(template):
    pin = {"A": metal((0.575, 1.125, 0.865, 1.335)), "B": metal(PAD_A)}
    # a wire at 0.72 is 0.20 wide and keeps 0.21 from other Metal2
    clear = metal((1.03, 0.2, 1.23, 0.6), (1.03, 2.2, 1.23, 2.6))
    close = metal((1.025, 0.2, 1.23, 0.6), (1.025, 2.2, 1.23, 2.6))
    assert access(_drawing(pin, metal2=clear), template)["A"][0] == [0.72]
    assert access(_drawing(pin, metal2=close), template)["A"][0] == []


def test_missing_pin_metal_fails(template):
    drawing = _drawing({"A": metal(PAD_A), "B": metal(PAD_B)})
    del drawing.nets["B"]
    with pytest.raises(ValueError, match="pin B"):
        access(drawing, template)


def test_empty_pin_metal_fails(template):
    with pytest.raises(ValueError, match="pin B"):
        access(_drawing({"A": metal(PAD_A), "B": db.Region()}), template)


# committed LEF views, read back as a router reads them

ROOT = Path(__file__).resolve().parent.parent
ROW_CELLS = sorted(path.stem for path in (ROOT / "lef").glob("snarl_*.lef")
                   if path.stem not in ("snarl_site", "snarl_tap")
                   and not path.stem.startswith("snarl_fill"))
# cells listed in signoff/pending without a second track
SECOND_TRACK_MISSES = {"snarl_buf_1", "snarl_trc_1", "snarl_sdfrq_1"}


def read_lef(path):
    """Width, signal pin Metal1 and all Metal2 (OBS) of one LEF macro."""
    text = path.read_text()
    width = float(re.search(r"SIZE (\S+) BY", text).group(1))
    pins = {}
    for name, body in re.findall(r"  PIN (\S+)\n(.*?)  END \1\n", text, re.S):
        if "USE SIGNAL" in body:
            pins[name] = metal(*[tuple(map(float, rect)) for rect in
                                 re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)])
    metal2 = db.Region()
    obstruction = re.search(r"  OBS\n(.*?)  END\n", text, re.S)
    if obstruction:
        for layer, rects in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT .*\n)+)", obstruction.group(1)):
            if layer == "Metal2":
                metal2 += metal(*[tuple(map(float, rect)) for rect in
                                  re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", rects)])
    return width, pins, metal2


def lef_drawing(name):
    width, pins, metal2 = read_lef(ROOT / "lef" / f"{name}.lef")
    cell = SimpleNamespace(name=name, inputs=tuple(pins), outputs=())
    nets = {net: {"metal1": region} for net, region in pins.items()}
    nets["obstruction"] = {"metal2": metal2}
    return SimpleNamespace(cell=cell, nets=nets, width=width)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_committed_pins_have_tracks_of_their_own(template, name):
    drawing = lef_drawing(name)
    assert not shortfalls(drawing, template, need=1), name
    if name in SECOND_TRACK_MISSES:
        assert shortfalls(drawing, template), name
    else:
        assert not shortfalls(drawing, template), name


def test_lef_reader_finds_pins_and_obstruction():
    width, pins, metal2 = read_lef(ROOT / "lef" / "snarl_trc_1.lef")
    assert width == pytest.approx(5.76)
    assert set(pins) == {"X0", "X1", "Y0", "Y1", "Z0", "Z1"}
    assert not metal2.is_empty()


def test_build_prints_tracks_and_own_tracks_of_every_pin(tmp_path, capsys):
    from snarl.cli import main
    assert main(["build", "snarl_inv_1", "snarl_buf_1", "--out", str(tmp_path),
                 "--library", str(ROOT / "cells" / "library.toml"),
                 "--cells-dir", str(ROOT / "cells")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "snarl_inv_1: pins on 3 tracks, 1 asked per pin, one own; " \
           "tracks/own A 1/1, Y 1/1; all met" in lines
    assert "snarl_buf_1: pins on 4 tracks, 2 asked per pin, one own; " \
           "tracks/own A 1/1, X 1/1; short: A X" in lines
