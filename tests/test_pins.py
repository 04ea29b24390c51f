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


def test_track_found_only_over_the_metal(template):
    # tracks lie at 0.24 + 0.48 k
    assert tracks(metal((0.135, 1.0, 0.345, 2.0)), 1.44, template) == [0.24]
    assert tracks(metal((0.14, 1.0, 0.35, 2.0)), 1.44, template) == []
    bar = metal((0.095, 1.0, 0.865, 1.21))
    assert tracks(bar, 1.44, template) == [0.24, 0.72]


def test_required_tracks(template):
    assert required_tracks(1.44, template) == 2
    assert required_tracks(0.96, template) == 1


def _drawing(nets, width=2.4):
    cell = SimpleNamespace(name="cell", inputs=("A", "B"), outputs=())
    return SimpleNamespace(cell=cell, nets={n: {"metal1": m} for n, m in nets.items()}, width=width)


def test_shortfalls_in_both_orders(template):
    reached = metal((0.095, 1.0, 0.865, 1.21))
    missed = metal((1.0, 1.0, 1.21, 2.0))
    assert set(shortfalls(_drawing({"A": reached, "B": missed}), template)) == {"B"}
    assert set(shortfalls(_drawing({"A": missed, "B": reached}), template)) == {"A"}


def test_missing_pin_metal_fails(template):
    with pytest.raises(ValueError, match="pin B"):
        access(_drawing({"A": metal((0.095, 1.0, 0.865, 1.21))}), template)
