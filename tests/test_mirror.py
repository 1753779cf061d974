import klayout.db as db
import pytest

from sg13analog.layout import cascode_mirror, kit, mirror, new_layout
from sg13analog.layout.mirror import arrangement

SIMPLE = dict(device="sg13_lv_nmos", w=1.0, l=1.0, fingers=4, ratios=[1, 4])
CASCODE = dict(device="sg13_lv_nmos", w=1.0, l=1.0, fingers=4, ratios=[2], lc=0.5)


def flat(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def refused(function, base, match, **changes):
    layout = new_layout()
    with pytest.raises(ValueError, match=match):
        function(layout, **{**base, **changes})
    assert layout.cells() == 0, "shapes were drawn before the refusal"


def drawn(function, base, **changes):
    layout = new_layout()
    primitive = function(layout, **{**base, **changes})
    # the cell lives only as long as its layout
    primitive.layout = layout
    return primitive


BOTH = [(mirror, SIMPLE), (cascode_mirror, CASCODE)]


# sizes against the PCell limits
@pytest.mark.parametrize("function, base", BOTH)
@pytest.mark.parametrize("w", [0.30, 10.0])
def test_finger_width_at_limits_is_drawn(function, base, w):
    assert drawn(function, base, w=w).devices


@pytest.mark.parametrize("function, base", BOTH)
@pytest.mark.parametrize("w, match", [(0.29, "below 0.3 um"), (10.01, "above the PCell's 10.0 um"),
                                      (0.305, "10 nm grid"), (0.0, "positive"), (-1.0, "positive")])
def test_finger_width_past_limits_is_refused(function, base, w, match):
    refused(function, base, match, w=w)


@pytest.mark.parametrize("function, base", BOTH)
@pytest.mark.parametrize("l, match", [(0.12, "below 0.13 um"), (10.01, "above the PCell's 10.0 um"),
                                      (0.135, "10 nm grid")])
def test_length_past_limits_is_refused(function, base, l, match):
    refused(function, base, match, l=l)


@pytest.mark.parametrize("l", [0.13, 10.0])
def test_length_at_limits_is_drawn(l):
    assert drawn(mirror, SIMPLE, l=l).devices


@pytest.mark.parametrize("lc, match", [(0.12, "cascode length 0.12 um is below"),
                                       (10.01, "cascode length 10.01 um is above")])
def test_cascode_length_past_limits_is_refused(lc, match):
    refused(cascode_mirror, CASCODE, match, lc=lc)


@pytest.mark.parametrize("lc", [0.13, 10.0])
def test_cascode_length_at_limits_is_drawn(lc):
    assert drawn(cascode_mirror, CASCODE, lc=lc).devices


def test_gate_count_at_pcell_limit_is_drawn():
    # 2 input fingers and 96 output fingers, one dummy at each end: 100 gates
    layout = new_layout()
    primitive = mirror(layout, **{**SIMPLE, "fingers": 2, "ratios": [48]})
    activ = flat(primitive.cell, "Activ") & flat(primitive.cell, "GatPoly")
    assert activ.count() == 100


def test_gate_count_past_pcell_limit_is_refused():
    refused(mirror, SIMPLE, "102 gates, above the PCell's 100", fingers=2, ratios=[48], dummies=2)


# ratios
@pytest.mark.parametrize("function, base", BOTH)
@pytest.mark.parametrize("ratios", [[2.5], [1, 1.5], [4, 0.999]])
def test_ratio_not_whole_is_refused(function, base, ratios):
    refused(function, base, "is not a whole number", ratios=ratios)


@pytest.mark.parametrize("ratios, match", [([0], "below 1"), ([-2], "below 1"), ([], "one or more"),
                                           (4, "one or more"), (["4"], "not a whole number")])
def test_ratio_outside_range_is_refused(ratios, match):
    refused(mirror, SIMPLE, match, ratios=ratios)


def test_whole_float_ratio_is_drawn():
    primitive = drawn(mirror, SIMPLE, ratios=[1.0, 4.0])
    assert primitive.port_order == ["IN", "OUT1", "OUT2", "S", "B"]


@pytest.mark.parametrize("function, base", BOTH)
def test_ratio_with_two_odd_devices_is_refused(function, base):
    # 2 input fingers give one finger pair to IN, one to OUT1 and four to OUT2
    refused(function, base, r"odd number of finger pairs to IN, OUT1.*use 4 input fingers", fingers=2, ratios=[1, 4])


@pytest.mark.parametrize("function, base", BOTH)
def test_ratio_with_one_odd_device_is_drawn(function, base):
    # one pair to IN, two to OUT1: IN takes the centre
    assert drawn(function, base, fingers=2, ratios=[2]).devices


@pytest.mark.parametrize("fingers, match", [(3, "even number"), (0, "positive whole"), (-4, "positive whole"),
                                            (4.0, "positive whole")])
def test_bad_input_fingers_are_refused(fingers, match):
    refused(mirror, SIMPLE, match, fingers=fingers)


@pytest.mark.parametrize("function, base", BOTH)
def test_zero_dummies_is_refused(function, base):
    refused(function, base, "dummies", dummies=0)


@pytest.mark.parametrize("function, base", BOTH)
def test_unknown_device_is_refused(function, base):
    refused(function, base, "unknown device type", device="sg13_hv_nmos")


@pytest.mark.parametrize("function, base", BOTH)
def test_bad_ring_width_is_refused(function, base):
    refused(function, base, "0.3 um", ring_width=0.29)


def test_unset_pdk_root_is_refused(monkeypatch):
    layout = new_layout()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        mirror(layout, **SIMPLE)
    assert layout.cells() == 0


# arrangement
@pytest.mark.parametrize("units", [[2, 2, 8], [1, 2], [2, 4, 6, 2], [3, 2, 4], [2, 6]])
def test_arrangement_is_symmetric_and_complete(units):
    order = arrangement(units)
    assert order == order[::-1]
    assert [order.count(index) for index in range(len(units))] == units


def test_arrangement_interleaves_the_devices():
    order = arrangement([2, 2, 8])
    half = order[: len(order) // 2]
    assert half.count(2) == 4
    # no more than two units of the large output side by side
    assert all(half[index:index + 3] != [2, 2, 2] for index in range(len(half) - 2))


# geometry
def via_x_on(cell, track_box):
    """Centres of the Via1 cuts that land on a Metal2 track."""
    track = db.Region(track_box)
    cuts = flat(cell, "Via1") & track
    return sorted(shape.bbox().center().x for shape in cuts.each())


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_every_output_shares_the_centroid(device):
    primitive = drawn(mirror, SIMPLE, device=device)
    row = primitive.cell.bbox()

    # the input's track is the one under the lower end of its bar
    y_in = primitive.ports["IN"].box.bottom + 145
    tracks = {"IN": db.Box(row.left, y_in - 120, row.right, y_in + 120)}
    tracks.update({net: primitive.ports[net].box for net in ("OUT1", "OUT2")})

    for net, count in (("IN", 2), ("OUT1", 2), ("OUT2", 8)):
        xs = via_x_on(primitive.cell, tracks[net])
        assert len(xs) == count, net
        assert sum(xs) / len(xs) == pytest.approx(row.center().x, abs=1), net

    # source strips are shared between units, and each row end adds its dummies' strips
    assert len(via_x_on(primitive.cell, primitive.ports["S"].box)) == 12 + 1 + 2


def test_cascode_outputs_share_the_centroid():
    primitive = drawn(cascode_mirror, CASCODE)
    xs = via_x_on(primitive.cell, primitive.ports["OUT1"].box)
    assert len(xs) == 4
    assert sum(xs) / len(xs) == pytest.approx(primitive.cell.bbox().center().x, abs=1)


@pytest.mark.parametrize("function, base, kind", [
    (mirror, SIMPLE, "nmos"), (cascode_mirror, CASCODE, "nmos"),
    (mirror, {**SIMPLE, "device": "sg13_lv_pmos"}, "pmos"), (cascode_mirror, {**CASCODE, "device": "sg13_lv_pmos"}, "pmos"),
])
def test_ring_is_of_the_substrate_type(function, base, kind):
    primitive = drawn(function, base)
    well = flat(primitive.cell, "NWell")
    ring = flat(primitive.cell, "Activ").holes()
    assert not ring.is_empty()
    if kind == "pmos":
        # one well holds the devices, and the ring lies in its own well around it
        assert not well.is_empty()
        assert (flat(primitive.cell, "GatPoly") - well).is_empty()
    else:
        assert well.is_empty()
        assert not flat(primitive.cell, "pSD").is_empty()


def test_simple_schematic():
    primitive = drawn(mirror, SIMPLE)
    assert primitive.devices == [
        "XMIN IN IN S B sg13_lv_nmos w=4.0u l=1.0u ng=4 m=1",
        "XM1 OUT1 IN S B sg13_lv_nmos w=4.0u l=1.0u ng=4 m=1",
        "XM2 OUT2 IN S B sg13_lv_nmos w=16.0u l=1.0u ng=16 m=1",
    ]
    assert primitive.port_order == ["IN", "OUT1", "OUT2", "S", "B"]
    assert set(primitive.ports) == set(primitive.port_order)


def test_cascode_schematic():
    primitive = drawn(cascode_mirror, CASCODE)
    assert primitive.devices == [
        "XMIN X0 IN S B sg13_lv_nmos w=4.0u l=1.0u ng=4 m=1",
        "XCIN IN BC X0 B sg13_lv_nmos w=4.0u l=0.5u ng=4 m=1",
        "XM1 X1 IN S B sg13_lv_nmos w=8.0u l=1.0u ng=8 m=1",
        "XC1 OUT1 BC X1 B sg13_lv_nmos w=8.0u l=0.5u ng=8 m=1",
    ]
    assert primitive.port_order == ["IN", "OUT1", "BC", "S", "B"]
    assert set(primitive.ports) == set(primitive.port_order)


def test_cascode_rows_hold_dummies_at_both_ends():
    primitive = drawn(cascode_mirror, CASCODE)
    gates = flat(primitive.cell, "Activ") & flat(primitive.cell, "GatPoly")
    # mirror row: 12 fingers and 2 dummies, cascode row: 12 fingers and 2 dummies
    assert gates.count() == 28


@pytest.mark.parametrize("function, base", BOTH)
def test_pmos_wells_are_one_without_a_ring(function, base):
    primitive = drawn(function, {**base, "device": "sg13_lv_pmos"}, ring=False)
    assert flat(primitive.cell, "NWell").count() == 1
    assert "B" not in primitive.ports
