import klayout.db as db
import pytest

from sg13analog.layout import cap_array, kit, new_layout
from sg13analog.layout.cap_array import column_groups, placement

BASE = dict(w=5.75, pattern=[1, 2, 4])
SMALL = dict(w=2.4, pattern=[1, 2])
PAIR = dict(w=5.0, pattern=[2, 2], dummies=False, split=True)


def flat(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def refused(match, base=SMALL, **changes):
    layout = new_layout()
    with pytest.raises(ValueError, match=match):
        cap_array(layout, **{**base, **changes})
    assert layout.cells() == 0, "shapes were drawn before the refusal"


def drawn(base=SMALL, **changes):
    layout = new_layout()
    primitive = cap_array(layout, **{**base, **changes})
    primitive.layout = layout
    return primitive


def centres(cell, name, within=None):
    region = flat(cell, name)
    if within is not None:
        region &= db.Region(within)
    return sorted((shape.bbox().center().x, shape.bbox().center().y) for shape in region.each())


# unit size
@pytest.mark.parametrize("size", ["w", "l"])
@pytest.mark.parametrize("value, match", [
    (1.13, "below the cmim PCell's 1.14 um"), (2.39, "below 2.4 um"), (2.405, "10 nm grid"),
    (0.0, "positive"), (-3.0, "positive"), ("3", "number of um"), (True, "number of um"),
])
def test_unit_past_limits_is_refused(size, value, match):
    refused(match, **{size: value})


@pytest.mark.parametrize("w, l", [(2.4, 2.4), (2.4, 8.0)])
def test_smallest_unit_is_drawn(w, l):
    assert drawn(w=w, l=l).devices


def test_unit_area_at_mim_limit_is_drawn():
    primitive = drawn(w=75.0, l=75.0, pattern=[1])
    assert primitive.devices == ["XC1 TOP1 BOT cap_cmim w=75.0u l=75.0u m=1"]


def test_unit_area_past_mim_limit_is_refused():
    refused("5625.75 um2 is above the 5625 um2", w=75.0, l=75.01, pattern=[1])


# pattern
@pytest.mark.parametrize("pattern, match", [
    ([], "at least one group"), ([0, 2], "at least 1"), ([1.5, 2], "not a whole number"),
    (["2"], "not a whole number"), ([True, 2], "not a whole number"), ("124", "list of unit counts"),
    (4, "list of unit counts"),
])
def test_bad_pattern_is_refused(pattern, match):
    refused(match, pattern=pattern)


@pytest.mark.parametrize("pattern, match", [([1, 1], "groups 1 and 2 both have an odd"),
                                            ([2, 3, 5], "groups 2 and 3 both have an odd")])
def test_two_odd_groups_are_refused(pattern, match):
    refused(match, pattern=pattern)


def test_odd_group_on_even_rows_is_refused():
    refused("group 1 has an odd unit count.*odd number of rows", pattern=[1, 2], rows=2)


@pytest.mark.parametrize("rows, match", [(0, "rows"), (1.0, "rows"), (True, "rows")])
def test_bad_rows_are_refused(rows, match):
    refused(match, rows=rows)


def test_unset_pdk_root_is_refused(monkeypatch):
    layout = new_layout()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        cap_array(layout, **SMALL)
    assert layout.cells() == 0


# placement
@pytest.mark.parametrize("pattern, rows", [([1, 2, 4], 1), ([4, 4], 1), ([4, 4], 2), ([1, 2], 3),
                                           ([2, 2, 2], 1), ([1, 2, 4, 8], 3), ([2, 6], 3), ([3], 1)])
def test_placement_is_point_symmetric_and_complete(pattern, rows):
    grid = placement(pattern, rows)
    assert len(grid) == rows
    flipped = [row[::-1] for row in grid[::-1]]
    assert grid == flipped
    counted = [sum(row.count(group) for row in grid) for group in range(1, len(pattern) + 1)]
    assert counted == pattern


def test_placement_of_the_gallery_pattern():
    # group 1 at the centre, the halves of group 2 beside it, group 3 at both ends and between
    assert placement([1, 2, 4]) == [[3, 2, 3, 1, 3, 2, 3]]


def test_fill_dummy_takes_the_centre_of_an_even_pattern():
    grid = placement([4, 4], 3)
    assert grid[1][1] == 0
    assert sum(row.count(0) for row in grid) == 1


# ports and schematic
def test_ports_and_order():
    primitive = drawn(base=BASE)
    assert primitive.port_order == ["TOP1", "TOP2", "TOP3", "BOT"]
    assert set(primitive.ports) == {"TOP1", "TOP2", "TOP3", "BOT"}
    assert {port.layer for name, port in primitive.ports.items() if name != "BOT"} == {"TopMetal1"}
    assert primitive.ports["BOT"].layer == "Metal5"


def test_schematic_lines():
    primitive = drawn(w=3.0, l=4.0, pattern=[1, 2])
    assert primitive.spice("c12") == (
        ".subckt c12 TOP1 TOP2 BOT\n"
        "XC1 TOP1 BOT cap_cmim w=3.0u l=4.0u m=1\n"
        "XC2 TOP2 BOT cap_cmim w=3.0u l=4.0u m=1\n"
        "XC3 TOP2 BOT cap_cmim w=3.0u l=4.0u m=1\n"
        ".ends c12\n"
    )


# geometry
def test_units_and_dummy_ring():
    # 7 units in one row and a ring around them: 3 rows of 9
    primitive = drawn(base=BASE)
    mims = flat(primitive.cell, "MIM")
    assert mims.count() == 27
    # every dummy ties its top plate down with one TopVia1; every unit has two TopVia2
    assert flat(primitive.cell, "TopVia1").count() == 27 - 7
    assert flat(primitive.cell, "TopVia2").count() == 2 * 7


def test_fill_dummy_is_tied_like_the_ring():
    primitive = drawn(pattern=[4, 4], rows=3)
    # a 3 x 3 inner array with a fill dummy at its centre, in a ring of 16
    assert flat(primitive.cell, "MIM").count() == 25
    assert flat(primitive.cell, "TopVia1").count() == 16 + 1


@pytest.mark.parametrize("pattern, rows", [([1, 2, 4], 1), ([4, 4], 2), ([1, 2], 3)])
def test_every_group_shares_the_centroid(pattern, rows):
    primitive = drawn(pattern=pattern, rows=rows)
    mims = flat(primitive.cell, "MIM")
    middle = mims.bbox().center()
    x_means = []
    for group in range(1, len(pattern) + 1):
        bus = primitive.ports[f"TOP{group}"].box
        landings = centres(primitive.cell, "TopVia2", bus)
        assert len(landings) == pattern[group - 1]
        x_means.append(sum(x for x, _ in landings) / len(landings))
    # a unit's track lies a fixed distance right of its MIM's centre, so the track means agree
    assert max(x_means) - min(x_means) == pytest.approx(0, abs=1)
    assert x_means[0] > middle.x


def test_all_stubs_and_tracks_of_a_group_match():
    primitive = drawn(pattern=[4, 4], rows=2)
    tracks = flat(primitive.cell, "TopMetal2")
    heights = {}
    for shape in tracks.each():
        top = shape.bbox().top
        heights.setdefault(top, set()).add(shape.bbox().height())
    # one bus height per group, and one track length for each
    assert len(heights) == 2
    assert all(len(lengths) == 1 for lengths in heights.values())

    buses = db.Region([primitive.ports[name].box for name in ("TOP1", "TOP2")])
    stubs = flat(primitive.cell, "TopMetal1") - flat(primitive.cell, "MIM").sized(nm_of(1.0)) - buses
    widths = [shape.bbox().width() for shape in stubs.each() if shape.bbox().height() == nm_of(2.0)]
    assert len(widths) == 8
    assert len(set(widths)) == 1


def nm_of(value):
    return int(round(value / kit.DBU))


def test_tracks_keep_off_the_bottom_plates():
    primitive = drawn(base=BASE)
    bottoms = flat(primitive.cell, "Metal5")
    tracks = flat(primitive.cell, "TopMetal2")
    assert (tracks & bottoms).is_empty()
    # the buses lie beyond the side halo of the array
    mims = flat(primitive.cell, "MIM").bbox()
    lowest = min(primitive.ports[f"TOP{group}"].box.bottom for group in (1, 2, 3))
    assert lowest - mims.top >= nm_of(8.0)


# ring and split bottoms
@pytest.mark.parametrize("key", ["dummies", "split"])
@pytest.mark.parametrize("value", [1, 0, "yes", None])
def test_switch_that_is_not_a_bool_is_refused(key, value):
    refused(f"{key} must be True or False", **{key: value})


def test_split_with_the_ring_is_refused():
    refused("split bottoms are drawn without the dummy ring", base=PAIR, dummies=True)


def test_split_without_the_ring_is_drawn():
    primitive = drawn(base=PAIR)
    assert primitive.port_order == ["TOP1", "TOP2", "BOT1", "BOT2"]
    assert {name: port.layer for name, port in primitive.ports.items()} == {
        "TOP1": "TopMetal1", "TOP2": "TopMetal1", "BOT1": "Metal4", "BOT2": "Metal4"}


def test_groups_sharing_a_column_are_refused_with_split():
    # [4, 4] in two rows puts both groups in the first column
    assert {row[0] for row in placement([4, 4], 2)} == {1, 2}
    refused("groups 1 and 2 share column 1", base=PAIR, pattern=[4, 4], rows=2)


def test_groups_sharing_a_column_are_drawn_with_a_joint_bottom():
    assert len(drawn(pattern=[4, 4], rows=2, dummies=False).devices) == 8


def test_fill_dummy_may_share_a_group_column():
    # group 2 and four fill dummies in the outer columns, group 1 in the middle one
    assert placement([3, 2], 3) == [[0, 1, 0], [2, 1, 2], [0, 1, 0]]
    primitive = drawn(base=PAIR, pattern=[3, 2], rows=3)
    assert flat(primitive.cell, "MIM").count() == 9
    assert flat(primitive.cell, "TopVia1").count() == 4
    assert sum(" BOT2 " in line for line in primitive.devices) == 2


@pytest.mark.parametrize("grid, match", [
    ([[1, 0, 1]], "column 2 holds fill dummies only"),
    ([[1, 2], [2, 1]], "groups 1 and 2 share column 1"),
    ([[3, 1, 3], [3, 2, 3]], "groups 1 and 2 share column 2"),
])
def test_column_groups_refuses_what_split_bottoms_cannot_tie(grid, match):
    with pytest.raises(ValueError, match=match):
        column_groups(grid)


def test_column_groups_of_pure_columns():
    assert column_groups([[2, 1, 1, 2]]) == [2, 1, 1, 2]
    assert column_groups([[0, 1, 0], [2, 1, 2]]) == [2, 1, 2]


def test_split_schematic_lines():
    primitive = drawn(base=PAIR, w=3.0, l=4.0, pattern=[2, 4])
    assert primitive.spice("pair") == (
        ".subckt pair TOP1 TOP2 BOT1 BOT2\n"
        + "".join(f"XC{index} TOP1 BOT1 cap_cmim w=3.0u l=4.0u m=1\n" for index in (1, 2))
        + "".join(f"XC{index} TOP2 BOT2 cap_cmim w=3.0u l=4.0u m=1\n" for index in (3, 4, 5, 6))
        + ".ends pair\n"
    )


def bottom_landings(primitive, group):
    """x centres of the Via4 groups on one bottom bus, one per column tied to it."""
    cuts = flat(primitive.cell, "Via4") & db.Region(primitive.ports[f"BOT{group}"].box)
    merged = cuts.sized(nm_of(0.2)).merged()
    return sorted(shape.bbox().center().x for shape in merged.each())


def mim_centres(primitive):
    return sorted(shape.bbox().center().x for shape in flat(primitive.cell, "MIM").each())


# unequal groups in both orders
@pytest.mark.parametrize("pattern", [[2, 4], [4, 2]])
def test_each_bottom_bus_takes_its_own_columns(pattern):
    primitive = drawn(base=PAIR, pattern=pattern)
    mims = mim_centres(primitive)
    middle = (mims[0] + mims[-1]) / 2
    grid = placement(pattern)
    for group, count in enumerate(pattern, 1):
        landings = bottom_landings(primitive, group)
        assert len(landings) == count
        # each landing lies under the middle of one of the group's units
        expected = [mims[column] for column, owner in enumerate(grid[0]) if owner == group]
        assert landings == pytest.approx(expected, abs=5)
        assert sum(landings) / count == pytest.approx(middle, abs=5)


@pytest.mark.parametrize("pattern", [[2, 4], [4, 2]])
def test_each_top_bus_takes_its_own_tracks(pattern):
    primitive = drawn(base=PAIR, pattern=pattern)
    for group, count in enumerate(pattern, 1):
        landings = centres(primitive.cell, "TopVia2", primitive.ports[f"TOP{group}"].box)
        assert len(landings) == count


def test_split_bottom_tails_have_one_length():
    primitive = drawn(base=PAIR, pattern=[2, 4])
    mims = flat(primitive.cell, "MIM").bbox()
    tails = flat(primitive.cell, "Metal5") - db.Region(db.Box(mims.left - nm_of(5), mims.bottom - nm_of(1),
                                                              mims.right + nm_of(5), mims.top + nm_of(5)))
    sizes = {(shape.bbox().width(), shape.bbox().height()) for shape in tails.each()}
    assert tails.count() == 6
    assert len(sizes) == 1
    lowest = primitive.ports["BOT2"].box.bottom
    assert all(shape.bbox().bottom == lowest for shape in tails.each())


def test_split_bottom_plates_stay_apart():
    primitive = drawn(base=PAIR)
    strips = flat(primitive.cell, "Metal5")
    # one strip with its tail per column, none joined to another
    assert strips.count() == 4
    assert (flat(primitive.cell, "Metal4") & db.Region(primitive.ports["BOT1"].box)).count() == 1
    assert (db.Region(primitive.ports["BOT1"].box) & db.Region(primitive.ports["BOT2"].box)).is_empty()


def test_no_ring_draws_the_units_alone():
    primitive = drawn(base=BASE, dummies=False)
    assert flat(primitive.cell, "MIM").count() == 7
    assert flat(primitive.cell, "TopVia1").is_empty()
    assert primitive.port_order == ["TOP1", "TOP2", "TOP3", "BOT"]


@pytest.mark.parametrize("changes", [dict(dummies=False), dict(dummies=False, split=True, pattern=[2, 2])])
def test_tracks_without_the_ring_land_on_their_buses_and_keep_off_the_plates(changes):
    primitive = drawn(base=BASE, **changes)
    pattern = changes.get("pattern", BASE["pattern"])
    for group, count in enumerate(pattern, 1):
        landings = centres(primitive.cell, "TopVia2", primitive.ports[f"TOP{group}"].box)
        assert len(landings) == count
    tracks = flat(primitive.cell, "TopMetal2")
    assert (tracks & flat(primitive.cell, "Metal5")).is_empty()
