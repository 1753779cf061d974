import klayout.db as db
import pytest

from sg13analog.layout import diff_pair, guard_ring, new_layout, via_stack
from sg13analog.layout import kit

PAIR = dict(device="sg13_lv_nmos", w=0.5, l=0.13, fingers=8, dummies=1)


def flat(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def refused(match, **changes):
    layout = new_layout()
    with pytest.raises(ValueError, match=match):
        diff_pair(layout, **{**PAIR, **changes})
    assert layout.cells() == 0, "shapes were drawn before the refusal"


# finger width limits
def test_finger_width_at_limit_is_drawn():
    layout = new_layout()
    pair = diff_pair(layout, **{**PAIR, "w": 0.30})
    assert not flat(pair.cell, "Cont").is_empty()


def test_finger_width_below_limit_is_refused():
    refused("0.3 um", w=0.29)


def test_finger_width_off_grid_is_refused():
    refused("10 nm grid", w=0.305)


@pytest.mark.parametrize("size", [{"w": 0.0}, {"w": -1.0}, {"l": 0.0}, {"l": -0.5}])
def test_zero_or_negative_size_is_refused(size):
    refused("positive", **size)


def test_length_below_kit_minimum_is_refused():
    refused("0.13 um", l=0.12)


# finger pattern
@pytest.mark.parametrize("fingers", [4, 12, 6])
def test_finger_count_outside_pattern_is_refused(fingers):
    refused("multiple of 8", fingers=fingers)


@pytest.mark.parametrize("fingers", [0, -8])
def test_finger_count_not_positive_is_refused(fingers):
    refused("positive whole number", fingers=fingers)


def test_sixteen_fingers_are_drawn():
    layout = new_layout()
    pair = diff_pair(layout, **{**PAIR, "fingers": 16, "dummies": 2})
    assert len(pair.devices) == 2


@pytest.mark.parametrize("width, match", [(0.29, "0.3 um"), (0.305, "10 nm grid")])
def test_pair_ring_width_is_refused_before_drawing(width, match):
    refused(match, ring_width=width)


def test_pair_ring_width_at_limit_is_drawn():
    layout = new_layout()
    pair = diff_pair(layout, **{**PAIR, "ring_width": 0.30})
    assert "B" in pair.ports


def test_zero_dummies_is_refused():
    refused("dummies", dummies=0)


def test_unknown_device_type_is_refused():
    refused("unknown device type", device="sg13_hv_nmos")


# kit
def test_unset_pdk_root_is_refused(monkeypatch):
    layout = new_layout()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        diff_pair(layout, **PAIR)
    assert layout.cells() == 0


def test_pdk_root_pointing_at_nothing_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "missing"))
    with pytest.raises(ValueError, match="no ihp-sg13g2 kit"):
        new_layout()


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        new_layout(kit="nokit")


# geometry
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_halves_are_images_under_half_turn(device):
    layout = new_layout()
    pair = diff_pair(layout, **{**PAIR, "device": device})
    turn = db.Trans(db.Trans.R180, 0, 0)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD"):
        region = flat(pair.cell, name)
        assert (region ^ region.transformed(turn)).is_empty(), name
    assert pair.ports["GB"].box == pair.ports["GA"].box.transformed(turn)
    assert pair.ports["DB"].box == pair.ports["DA"].box.transformed(turn)


def test_common_centroid_of_each_device():
    layout = new_layout()
    pair = diff_pair(layout, **PAIR)
    poly = flat(pair.cell, "GatPoly")
    gates = db.Region(pair.cell.begin_shapes_rec(kit.layer(layout, "Activ"))).merged() & poly
    assert gates.count() == 2 * (8 + 2)


def test_schematic_leaves_dummies_out():
    layout = new_layout()
    pair = diff_pair(layout, **{**PAIR, "fingers": 16})
    assert pair.devices == [
        "XMA DA GA S B sg13_lv_nmos w=8.0u l=0.13u ng=16 m=1",
        "XMB DB GB S B sg13_lv_nmos w=8.0u l=0.13u ng=16 m=1",
    ]
    assert pair.port_order == ["GA", "GB", "DA", "DB", "S", "B"]


# guard ring
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_contacted(kind):
    layout = new_layout()
    ring = guard_ring(layout, kind, (0, 0, 10, 6), 0.30)
    activ = flat(ring.cell, "Activ")
    assert activ.count() == 1 and not activ.holes().is_empty()
    assert (flat(ring.cell, "Metal1") ^ activ).is_empty()
    contacts = flat(ring.cell, "Cont")
    for side in (db.Box(-300, -300, 0, 6300), db.Box(10000, -300, 10300, 6300),
                 db.Box(-300, -300, 10300, 0), db.Box(-300, 6000, 10300, 6300)):
        assert not (contacts & db.Region(side)).is_empty()


def test_ring_width_below_limit_is_refused():
    layout = new_layout()
    with pytest.raises(ValueError, match="0.3 um"):
        guard_ring(layout, "ptap", (0, 0, 10, 6), 0.29)
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, inner", [("xtap", (0, 0, 10, 6)), ("ptap", (10, 0, 0, 6))])
def test_ring_bad_input_is_refused(kind, inner):
    with pytest.raises(ValueError):
        guard_ring(new_layout(), kind, inner, 0.5)


def test_ntap_ring_sits_in_nwell():
    layout = new_layout()
    ring = guard_ring(layout, "ntap", (0, 0, 10, 6), 0.5)
    well = flat(ring.cell, "NWell")
    assert (flat(ring.cell, "Activ") - well).is_empty()
    assert well.bbox() == db.Box(-740, -740, 10740, 6740)


# helpers
def test_via_stack_lands_on_every_metal():
    layout = new_layout()
    cell = layout.create_cell("stack")
    via_stack(cell, 1.0, 1.0, 1, 5)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert flat(cell, name).bbox() == db.Box(810, 810, 1190, 1190), name
    for name in ("Via1", "Via2", "Via3", "Via4"):
        assert flat(cell, name).count() == 1, name


@pytest.mark.parametrize("bottom, top", [(2, 2), (3, 2), (0, 2), (1, 6)])
def test_via_stack_outside_the_metals_is_refused(bottom, top):
    cell = new_layout().create_cell("stack")
    with pytest.raises(ValueError, match="no via stack"):
        via_stack(cell, 0, 0, bottom, top)
