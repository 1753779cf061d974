import klayout.db as db
import pytest

from sg13analog.layout import kit, new_layout
from sg13analog.layout.draw import merged_boxes
from sg13analog.layout.ladder import EXTBLOCK, EXTBLOCK_SPACE, GAP, resistor_ladder, stripe_cut

BASE = dict(w=1.0, l=10.0, units=4)


def flat(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def refused(match, **changes):
    layout = new_layout()
    with pytest.raises(ValueError, match=match):
        resistor_ladder(layout, **{**BASE, **changes})
    assert layout.cells() == 0, "shapes were drawn before the refusal"


def drawn(**changes):
    layout = new_layout()
    primitive = resistor_ladder(layout, **{**BASE, **changes})
    # the cell lives only as long as its layout
    primitive.layout = layout
    return primitive


def units_in(primitive):
    """Resistor instances from left to right, each with its two contact boxes in the ladder's frame."""
    found = []
    for instance in primitive.cell.each_inst():
        if instance.cell.name.startswith(("rppd", "rhigh")):
            contacts = [item.transformed(instance.trans) for item in merged_boxes(instance.cell, "Metal1")]
            found.append((instance.trans.disp.x, contacts))
    return [contacts for _, contacts in sorted(found, key=lambda item: item[0])]


def net_of(primitive, port):
    metal = flat(primitive.cell, "Metal1")
    return metal.interacting(db.Region(primitive.ports[port].box))


# width and length against the PCell limits
@pytest.mark.parametrize("size", ["w", "l"])
@pytest.mark.parametrize("value", [0.5, 1000.0, 0.505])
def test_size_at_limits_is_drawn(size, value):
    assert len(drawn(units=2, **{size: value}).devices) == 2


@pytest.mark.parametrize("size, what", [("w", "width"), ("l", "length")])
@pytest.mark.parametrize("value, match", [(0.495, "below the PCell's 0.5 um"), (0.0, "below the PCell's 0.5 um"),
                                          (-1.0, "below the PCell's 0.5 um"),
                                          (1000.005, "above the PCell's 1000 um"), (0.502, "5 nm grid")])
def test_size_past_limits_is_refused(size, what, value, match):
    refused(f"{what} .*{match}", **{size: value})


@pytest.mark.parametrize("value", [True, "1.0", "1.0u", None, [1.0]])
@pytest.mark.parametrize("key", ["w", "l", "ps"])
def test_size_that_is_not_a_number_is_refused(key, value):
    refused("must be a number", **{key: value})


def test_integer_size_is_taken_in_um():
    primitive = drawn(w=1, l=10)
    assert primitive.devices[0] == "XR1 T0 T1 sub! rppd w=1.0u l=10.0u b=0 m=1"
    assert flat(primitive.cell, "Metal1").bbox().height() < 12000


# bends and stripe space
@pytest.mark.parametrize("b, ps, l", [(0, 0.18, 10.0), (1, 0.18, 10.0), (3, 0.18, 10.0),
                                      (99, 0.18, 1.0), (1, 9.99, 10.0), (3.0, 0.18, 10.0)])
def test_bends_within_limits_are_drawn(b, ps, l):
    assert drawn(units=2, b=b, ps=ps, l=l).devices


@pytest.mark.parametrize("b, match", [(101, "outside the PCell's 0 to 100"), (-1, "outside the PCell's 0 to 100"),
                                      (1.5, "not a whole number"), (True, "whole number"), ("1", "whole number"),
                                      (None, "whole number")])
def test_bends_past_limits_are_refused(b, match):
    refused(match, b=b)


@pytest.mark.parametrize("ps, match", [(0.175, "below the PCell's 0.18 um"), (9.995, "above the PCell's 9.99 um"),
                                       (0.182, "5 nm grid")])
def test_stripe_space_past_limits_is_refused(ps, match):
    refused(match, b=1, ps=ps)


@pytest.mark.parametrize("b, ps", [(0, 0.4), (0, 5.0), (1, 0.4), (1, 0.18)])
def test_straight_and_odd_bends_at_any_space_are_drawn(b, ps):
    assert drawn(units=2, b=b, ps=ps).devices


@pytest.mark.parametrize("b, ps", [(2, 0.4), (2, 9.99), (4, 0.7)])
def test_even_bends_at_wide_space_are_refused(b, ps):
    refused("draws an even b broken from 0.4 um", b=b, ps=ps)


@pytest.mark.parametrize("b, ps", [(2, 0.18), (2, 0.36), (4, 0.36), (100, 0.18), (2.0, 0.18)])
def test_even_bends_below_wide_space_are_drawn(b, ps):
    assert len(drawn(units=2, b=b, ps=ps).devices) == 2


@pytest.mark.parametrize("b, ps", [(3, 0.36), (3, 0.67), (5, 0.67), (1, 0.365), (1, 0.665)])
def test_space_outside_the_unfinished_range_is_drawn(b, ps):
    assert drawn(units=2, b=b, ps=ps).devices


@pytest.mark.parametrize("b, ps", [(3, 0.365), (3, 0.665), (5, 0.5), (2, 0.365), (2, 0.395)])
def test_space_inside_the_unfinished_range_is_refused(b, ps):
    refused("unfinished above 0.36 um and below 0.67 um", b=b, ps=ps)


def test_stripe_cut_follows_the_pcell():
    # inner stripes of the PCell drawn at w 1, b 2, ps 0.18 and at w 0.5, b 4: 9.195 and 0.215 um of 10 and 0.5
    assert stripe_cut(1.0, 2, 0.18) == pytest.approx(0.805)
    assert stripe_cut(0.5, 4, 0.18) == pytest.approx(0.285)
    assert stripe_cut(1.0, 1, 0.18) == 0
    assert stripe_cut(1.0, 3, 0.67) == 0


def test_length_that_keeps_the_inner_stripes_is_drawn():
    # three bends at w 1 and ps 0.18 lose 0.605 um of each inner stripe
    assert drawn(units=2, b=3, l=1.105).devices


def test_length_that_shortens_the_inner_stripes_too_far_is_refused():
    refused("l must be at least 1.105 um", b=3, l=1.1)


# units and taps
@pytest.mark.parametrize("units", [2, 3, 2.0])
def test_units_from_two_are_drawn(units):
    primitive = drawn(units=units)
    assert len(primitive.devices) == int(units)


@pytest.mark.parametrize("units, match", [(1, "below the 2"), (0, "below the 2"), (-3, "below the 2"),
                                          (2.5, "not a whole number"), (True, "whole number"), ("4", "whole number")])
def test_bad_units_are_refused(units, match):
    refused(match, units=units)


@pytest.mark.parametrize("taps", [[], [1], [3], [1, 3], [3.0]])
def test_taps_inside_the_ladder_are_drawn(taps):
    primitive = drawn(taps=taps)
    assert primitive.port_order == ["T0"] + [f"T{int(tap)}" for tap in taps] + ["T4"]


@pytest.mark.parametrize("taps", [[0], [4], [-1], [1, 5]])
def test_taps_outside_the_ladder_are_refused(taps):
    refused(r"outside the ladder's inner taps 1 to 3", taps=taps)


@pytest.mark.parametrize("taps, match", [([2, 2], "tap 2 is given twice"), ([1, 3, 1], "tap 1 is given twice"),
                                         ([1.5], "not a whole number"), ([True], "whole number"),
                                         (["1"], "whole number"), (2, "must be a list"), ("12", "must be a list")])
def test_bad_taps_are_refused(taps, match):
    refused(match, taps=taps)


def test_unset_pdk_root_is_refused(monkeypatch):
    layout = new_layout()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        resistor_ladder(layout, **BASE)
    assert layout.cells() == 0


# ports and schematic
def test_default_ports_are_every_inner_tap():
    primitive = drawn(units=8)
    assert primitive.port_order == [f"T{index}" for index in range(9)]
    assert set(primitive.ports) == set(primitive.port_order)
    assert all(port.layer == "Metal1" for port in primitive.ports.values())


@pytest.mark.parametrize("taps", [[3, 1], [1, 3]])
def test_taps_come_in_ascending_order(taps):
    primitive = drawn(taps=taps)
    assert primitive.port_order == ["T0", "T1", "T3", "T4"]
    assert set(primitive.ports) == set(primitive.port_order)


def test_schematic_with_taps_left_out():
    primitive = drawn(w=0.5, l=2.0, units=5, taps=[3])
    assert primitive.spice("lad").splitlines() == [
        ".subckt lad T0 T3 T5",
        "XR1 T0 J1 sub! rppd w=0.5u l=2.0u b=0 m=1",
        "XR2 J1 J2 sub! rppd w=0.5u l=2.0u b=0 m=1",
        "XR3 J2 T3 sub! rppd w=0.5u l=2.0u b=0 m=1",
        "XR4 T3 J4 sub! rppd w=0.5u l=2.0u b=0 m=1",
        "XR5 J4 T5 sub! rppd w=0.5u l=2.0u b=0 m=1",
        ".ends lad",
    ]


def test_bent_schematic_gives_the_stripe_space():
    primitive = drawn(units=2, taps=[], b=1, ps=0.5)
    assert primitive.devices == [
        "XR1 T0 J1 sub! rppd w=1.0u l=10.0u b=1 ps=0.5u m=1",
        "XR2 J1 T2 sub! rppd w=1.0u l=10.0u b=1 ps=0.5u m=1",
    ]
    assert primitive.port_order == ["T0", "T2"]


# geometry
SHAPES = [dict(), dict(units=3), dict(b=1), dict(b=1, units=3), dict(b=3, units=3), dict(b=5),
          dict(b=3, w=0.5, l=5.0), dict(w=0.5, units=2), dict(b=2), dict(b=2, units=3), dict(b=4, units=3),
          dict(b=2, w=0.5, l=5.0, ps=0.3), dict(device="rhigh"), dict(device="rhigh", b=1, units=3),
          dict(device="rhigh", b=3, w=0.5, l=5.0), dict(device="rhigh", b=2, units=3)]


@pytest.mark.parametrize("changes", SHAPES)
def test_units_and_two_dummies_are_placed(changes):
    primitive = drawn(**changes)
    units = changes.get("units", BASE["units"])
    assert len(units_in(primitive)) == units + 2
    assert all(len(contacts) == 2 for contacts in units_in(primitive))


@pytest.mark.parametrize("changes", SHAPES)
def test_dummies_are_shorted_onto_the_ends(changes):
    primitive = drawn(**changes)
    placed = units_in(primitive)
    last = primitive.port_order[-1]
    for contacts, port in ((placed[0], "T0"), (placed[-1], last)):
        net = net_of(primitive, port)
        for contact in contacts:
            assert not net.interacting(db.Region(contact)).is_empty(), port
        others = [name for name in primitive.ports if name != port]
        assert all(net.interacting(db.Region(primitive.ports[name].box)).is_empty() for name in others), port


@pytest.mark.parametrize("changes", SHAPES)
def test_every_joint_meets_two_units(changes):
    primitive = drawn(**changes)
    placed = units_in(primitive)
    units = len(placed) - 2
    for index in range(1, units):
        net = net_of(primitive, f"T{index}")
        touched = [position for position, contacts in enumerate(placed)
                   if any(not net.interacting(db.Region(contact)).is_empty() for contact in contacts)]
        assert touched == [index, index + 1], f"T{index}"


@pytest.mark.parametrize("changes", SHAPES)
def test_ports_lie_on_metal(changes):
    primitive = drawn(**changes)
    metal = flat(primitive.cell, "Metal1")
    for name, port in primitive.ports.items():
        assert (db.Region(port.box) - metal).is_empty(), name


def instances_in(primitive):
    return sorted(primitive.cell.each_inst(), key=lambda instance: instance.trans.disp.x)


@pytest.mark.parametrize("device", ["rppd", "rhigh"])
@pytest.mark.parametrize("b, dummy_bends", [(0, "0"), (1, "1"), (2, "0"), (3, "3"), (4, "0")])
def test_dummies_are_unbent_for_an_even_b(b, dummy_bends, device):
    primitive = drawn(b=b, device=device)
    bends = [instance.pcell_parameter("b") for instance in instances_in(primitive)]
    assert bends == [dummy_bends] + [str(b)] * 4 + [dummy_bends]
    for instance in instances_in(primitive):
        assert (instance.pcell_parameter("w"), instance.pcell_parameter("l")) == ("1.0u", "10.0u")


@pytest.mark.parametrize("b", [0, 1, 2, 4])
def test_dummies_keep_the_gap_to_the_ends(b):
    primitive = drawn(b=b, ps=0.18)
    body_width = (b + 1) * 1.0 + b * 0.18
    dummy_width = body_width if b % 2 else 1.0
    lefts = [instance.trans.disp.x for instance in instances_in(primitive)]
    assert lefts[0] == 0
    assert lefts[1] - lefts[0] == round((dummy_width + GAP) * 1000)
    assert lefts[-1] - lefts[-2] == round((body_width + GAP) * 1000)


def test_odd_bends_put_every_joint_on_one_edge():
    primitive = drawn(units=8, b=1)
    bottoms = {port.box.bottom for port in primitive.ports.values()}
    assert len(bottoms) == 1


@pytest.mark.parametrize("b, ps", [(1, 0.5), (1, 0.37), (3, 0.67), (5, 0.67)])
def test_extblock_notches_are_filled(b, ps):
    primitive = drawn(units=2, b=b, ps=ps, w=0.5, l=5.0)
    layer = primitive.cell.layout().layer(*EXTBLOCK)
    extblock = db.Region(primitive.cell.begin_shapes_rec(layer))
    assert extblock.space_check(round(EXTBLOCK_SPACE * 1000)).is_empty()


# device type
RHIGH = dict(device="rhigh")


@pytest.mark.parametrize("device", ["rppd", "rhigh"])
def test_both_resistors_are_drawn(device):
    primitive = drawn(units=2, device=device)
    assert primitive.devices[0] == f"XR1 T0 T1 sub! {device} w=1.0u l=10.0u b=0 m=1"
    assert {instance.cell.name.split("$")[0] for instance in primitive.cell.each_inst()} == {device}


@pytest.mark.parametrize("device", ["rsil", "RHIGH", "rhigh ", "", None, 1, ["rhigh"]])
def test_other_devices_are_refused(device):
    refused("neither rppd nor rhigh", device=device)


def test_default_device_is_rppd():
    assert drawn(units=2).devices == drawn(units=2, device="rppd").devices


@pytest.mark.parametrize("size, value", [("w", 0.5), ("l", 0.96), ("l", 1000.0), ("w", 1000.0)])
def test_rhigh_size_at_limits_is_drawn(size, value):
    assert len(drawn(units=2, **RHIGH, **{size: value}).devices) == 2


@pytest.mark.parametrize("size, what, value, match", [
    ("w", "width", 0.495, "below the PCell's 0.5 um"),
    ("l", "length", 0.955, "below the PCell's 0.96 um"),
    ("l", "length", 0.5, "below the PCell's 0.96 um"),
    ("l", "length", 1000.005, "above the PCell's 1000 um"),
    ("w", "width", 1000.005, "above the PCell's 1000 um"),
])
def test_rhigh_size_past_limits_is_refused(size, what, value, match):
    refused(f"{what} .*{match}", **RHIGH, **{size: value})


def test_rppd_keeps_its_shorter_length():
    assert drawn(units=2, l=0.955).devices


@pytest.mark.parametrize("b, ps", [(2, 0.395), (4, 0.18), (2, 0.365)])
def test_rhigh_even_bends_below_wide_space_are_drawn(b, ps):
    assert len(drawn(units=2, b=b, ps=ps, **RHIGH).devices) == 2


@pytest.mark.parametrize("b, ps", [(2, 0.4), (4, 0.67), (2, 9.99)])
def test_rhigh_even_bends_at_wide_space_are_refused(b, ps):
    refused("the rhigh PCell draws an even b broken from 0.4 um", b=b, ps=ps, **RHIGH)


# the contact heads sit side by side for one bend, and for more bends from 0.4 um
@pytest.mark.parametrize("b, ps", [(1, 0.36), (1, 0.67), (3, 0.395), (3, 0.67), (5, 0.18), (1, 9.99)])
def test_rhigh_space_outside_the_notch_range_is_drawn(b, ps):
    assert drawn(units=2, b=b, ps=ps, **RHIGH).devices


@pytest.mark.parametrize("b, ps", [(1, 0.365), (1, 0.665), (1, 0.5), (3, 0.4), (3, 0.665), (5, 0.5)])
def test_rhigh_space_inside_the_notch_range_is_refused(b, ps):
    refused("rhigh PCell leaves pSD notches under 0.31 um between its contact heads above 0.36 um and below 0.67 um",
            b=b, ps=ps, **RHIGH)


def test_rhigh_length_that_keeps_the_inner_stripes_is_drawn():
    # three bends at w 1 and ps 0.18 lose 0.605 um of each inner stripe
    assert drawn(units=2, b=3, l=1.565, **RHIGH).devices


def test_rhigh_length_that_shortens_the_inner_stripes_too_far_is_refused():
    refused("keep the rhigh PCell's 0.96 um, so l must be at least 1.565 um", b=3, l=1.56, **RHIGH)


@pytest.mark.parametrize("b, ps", [(3, 0.67), (5, 0.7), (1, 0.67)])
def test_rhigh_extblock_notches_are_filled(b, ps):
    primitive = drawn(units=2, b=b, ps=ps, w=0.5, l=5.0, **RHIGH)
    layer = primitive.cell.layout().layer(*EXTBLOCK)
    extblock = db.Region(primitive.cell.begin_shapes_rec(layer))
    assert extblock.space_check(round(EXTBLOCK_SPACE * 1000)).is_empty()


def test_rhigh_schematic_gives_the_stripe_space():
    primitive = drawn(units=2, taps=[], b=3, ps=0.18, **RHIGH)
    assert primitive.devices == [
        "XR1 T0 J1 sub! rhigh w=1.0u l=10.0u b=3 ps=0.18u m=1",
        "XR2 J1 T2 sub! rhigh w=1.0u l=10.0u b=3 ps=0.18u m=1",
    ]


# dummy port
def dummy_net(primitive):
    """Metal1 that the Via1s under the D line reach."""
    line = flat(primitive.cell, "Metal2").interacting(db.Region(primitive.ports["D"].box))
    vias = flat(primitive.cell, "Via1").interacting(line)
    return line, vias, flat(primitive.cell, "Metal1").interacting(vias)


@pytest.mark.parametrize("value", ["yes", 1, 0, None])
def test_dummy_port_that_is_not_a_flag_is_refused(value):
    refused("dummy_port must be True or False", dummy_port=value)


def test_dummy_port_comes_last():
    primitive = drawn(units=3, taps=[1], dummy_port=True)
    assert primitive.port_order == ["T0", "T1", "T3", "D"]
    assert set(primitive.ports) == set(primitive.port_order)
    assert primitive.ports["D"].layer == "Metal2"
    assert primitive.spice("lad").splitlines()[0] == ".subckt lad T0 T1 T3 D"
    assert len(primitive.devices) == 3


def test_sense_pair_schematic():
    primitive = drawn(w=0.5, l=20.605, units=2, b=3, ps=0.18, device="rhigh", dummy_port=True)
    assert primitive.spice("cm_sense").splitlines() == [
        ".subckt cm_sense T0 T1 T2 D",
        "XR1 T0 T1 sub! rhigh w=0.5u l=20.605u b=3 ps=0.18u m=1",
        "XR2 T1 T2 sub! rhigh w=0.5u l=20.605u b=3 ps=0.18u m=1",
        ".ends cm_sense",
    ]


def test_no_dummy_port_adds_no_second_metal():
    primitive = drawn()
    assert flat(primitive.cell, "Metal2").is_empty()
    assert flat(primitive.cell, "Via1").is_empty()


PORT_SHAPES = [dict(dummy_port=True), dict(dummy_port=True, b=1), dict(dummy_port=True, b=2, units=3),
               dict(RHIGH, dummy_port=True, b=3, w=0.5, l=20.605, ps=0.18, units=2),
               dict(RHIGH, dummy_port=True, units=3)]


@pytest.mark.parametrize("changes", PORT_SHAPES)
def test_both_dummies_are_one_net_on_d(changes):
    primitive = drawn(**changes)
    placed = units_in(primitive)
    line, vias, net = dummy_net(primitive)
    assert line.count() == 1
    assert vias.count() == 2
    for contacts in (placed[0], placed[-1]):
        for contact in contacts:
            assert not net.interacting(db.Region(contact)).is_empty()


@pytest.mark.parametrize("changes", PORT_SHAPES)
def test_dummy_net_touches_no_unit_and_no_tap(changes):
    primitive = drawn(**changes)
    placed = units_in(primitive)
    _, _, net = dummy_net(primitive)
    for contacts in placed[1:-1]:
        for contact in contacts:
            assert net.interacting(db.Region(contact)).is_empty()
    for name in primitive.port_order[:-1]:
        assert net.interacting(db.Region(primitive.ports[name].box)).is_empty(), name


@pytest.mark.parametrize("changes", PORT_SHAPES)
def test_d_line_runs_above_the_units(changes):
    primitive = drawn(**changes)
    line = primitive.ports["D"].box
    for instance in primitive.cell.each_inst():
        assert line.bottom - instance.bbox().top >= 500
    metal = flat(primitive.cell, "Metal1")
    taps = metal.interacting(db.Region(primitive.ports["T0"].box))
    assert line.bottom > taps.bbox().top
