import pytest

from ringfilter.footprint import (ROW_GAP, FootprintError, Placement, Reach, array_depth, check_bank, clearance, place,
                                  span, strap_span, unit_reach)

HALF_ARM = 32.73   # um, theta_z2 of 12.17 degrees at 2.69 um a degree


def pair(name, tap, side, inner, outer):
    reach = Reach(inner, outer)
    return [Placement(f"{name}1", -tap, side, reach), Placement(f"{name}2", tap, side, reach)]


# BANK CHECK

def test_bank_that_fits():
    bank = pair("xa", 16.37, 1, 11.07, 5.45) + pair("xb", 16.37, -1, 10.28, 1.5) + pair("xw", 32.08, -1, 13.87, 0.5)
    check_bank(bank, HALF_ARM)


def test_group_a_and_w_on_one_side_overlap():
    # A spans -5.42 to +11.04 um and W -5.21 to +10.93 um about their taps, with the bodies inward.
    bank = pair("xa", 16.37, -1, 11.04, 5.42) + pair("xw", 32.08, -1, 10.93, 5.21)
    with pytest.raises(FootprintError) as error:
        check_bank(bank, HALF_ARM)
    message = str(error.value)
    assert "xa2 (5.33 to 21.79 um) and xw2 (21.15 to 37.29 um) come 0.95 um closer than the 0.31 um between tie rings" in message
    assert "xa1 (-21.79 to -5.33 um) and xw1 (-37.29 to -21.15 um) come 0.95 um closer than the 0.31 um between tie rings" in message
    assert "xw2 runs 4.56 um past the arm end" in message


def test_clearance_is_the_least_room_and_its_sign_follows_the_check():
    fits = pair("xa", 16.37, 1, 11.07, 5.45) + pair("xb", 16.37, -1, 10.28, 1.5) + pair("xw", 32.08, -1, 13.87, 0.5)
    # xw2 ends at 32.58 um, 0.15 um inside the half arm; xb2 to xw2: 18.21 - 17.87 - 0.31
    assert clearance(fits, HALF_ARM) == pytest.approx(0.03)
    overlapping = pair("xa", 16.37, -1, 11.04, 5.42) + pair("xw", 32.08, -1, 10.93, 5.21)
    assert clearance(overlapping, HALF_ARM) == pytest.approx(-4.56)
    across = [Placement("xc", 2.0, 1, Reach(3.0, 1.0))]
    assert clearance(across, HALF_ARM) == pytest.approx(-1.0)


def test_the_same_units_on_opposite_sides_pass():
    bank = pair("xa", 16.37, 1, 11.04, 5.42) + pair("xw", 26.0, -1, 10.93, 5.21)
    check_bank(bank, HALF_ARM)


def test_unit_past_the_arm_end():
    bank = pair("xw", 32.08, -1, 13.87, 0.7)
    with pytest.raises(FootprintError, match=r"xw1 runs 0.05 um past the arm end .*xw2 runs 0.05 um past"):
        check_bank(bank, HALF_ARM)


def test_unit_across_the_centre():
    with pytest.raises(FootprintError, match="xb2 spans the arm centre"):
        check_bank([Placement("xb2", 4.0, 1, Reach(5.0, 1.0))], HALF_ARM)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlap_found_in_either_order(order):
    units = [Placement("xn", 10.0, 1, Reach(2.0, 3.0)), Placement("xm", 16.0, 1, Reach(3.5, 1.0))]
    with pytest.raises(FootprintError, match="come 0.81 um closer than the 0.31 um"):
        check_bank([units[index] for index in order], HALF_ARM)


def test_bad_side():
    with pytest.raises(FootprintError, match="side 0"):
        check_bank([Placement("xb1", -16.0, 0, Reach(1.0, 1.0))], HALF_ARM)


def test_span_mirrors_about_the_centre():
    assert span(Placement("x", 20.0, 1, Reach(8.0, 2.0))) == (12.0, 22.0)
    assert span(Placement("x", -20.0, 1, Reach(8.0, 2.0))) == (-22.0, -12.0)


# UNIT REACH
# Figures of the drawn units (klayout -zz -r layout/arm_bank.py for each bank); the model may
# exceed them by its 0.02 um rounding margin and nothing more.

@pytest.mark.parametrize("sizes, landing, drawn", [
    ((6, 4.25, 4.70, 1.17), "centre", (10.11, 4.78)),
    ((11, 3.83, 6.04, 1.50), "centre", (11.07, 5.45)),
    ((2, 5.48, 3.08, 1.15), "edge", (12.36, 1.50)),
    ((9, 4.04, 5.62, 1.39), "end", (13.87, 0.50)),
])
def test_reach_covers_the_drawing(sizes, landing, drawn):
    reach = unit_reach(*sizes, landing=landing)
    assert drawn[0] <= reach.inner <= drawn[0] + 0.03
    assert drawn[1] <= reach.outer <= drawn[1] + 0.03


# Units drawn with -rd stack=rows at the sizes of spice/ring_params.sp. The z2 bank itself is
# refused, since group B then spans the arm centre.
@pytest.mark.parametrize("sizes, landing, drawn", [
    ((6, 4.45, 4.81, 1.19), "centre", (10.13, 9.62)),
    ((11, 4.20, 6.33, 1.57), "centre", (11.77, 7.86)),
    ((2, 5.40, 3.06, 1.15), "edge", (18.27, 1.50)),
    ((9, 4.24, 5.75, 1.43), "end", (17.23, 0.50)),
])
def test_rows_reach_covers_the_drawing(sizes, landing, drawn):
    reach = unit_reach(*sizes, landing=landing, stack="rows")
    assert drawn[0] <= reach.inner <= drawn[0] + 0.03
    assert drawn[1] <= reach.outer <= drawn[1] + 0.03


def test_rows_widen_the_unit_by_a_finger_and_the_gap():
    sizes = (6, 4.45, 4.81, 1.19)
    folded, rows = unit_reach(*sizes), unit_reach(*sizes, stack="rows")
    assert unit_reach(*sizes, stack="folded") == folded
    assert rows.inner == pytest.approx(folded.inner)
    assert rows.outer > folded.outer
    assert array_depth(4.45, "rows") - array_depth(4.45) == pytest.approx(4.45 + ROW_GAP)
    assert unit_reach(2, 5.40, 3.06, 1.15, landing="edge", stack="rows").inner == pytest.approx(
        unit_reach(2, 5.40, 3.06, 1.15, landing="edge").inner + 5.40 + ROW_GAP)


def test_unknown_stack_arrangement():
    with pytest.raises(FootprintError, match="stack arrangement 'stacked' is none of folded, rows"):
        unit_reach(6, 4.45, 4.81, 1.19, stack="stacked")


def test_reach_grows_with_the_mims():
    small = unit_reach(6, 4.25, 4.7, 1.17)
    assert unit_reach(6, 4.25, 6.7, 1.17).inner > small.inner
    assert unit_reach(6, 4.25, 6.7, 1.17).outer == pytest.approx(small.outer + 1.0)
    assert unit_reach(6, 4.25, 4.7, 2.17).inner == pytest.approx(small.inner + 1.0)


def test_landings_set_the_outer_reach():
    sizes = (9, 4.04, 5.62, 1.39)
    assert unit_reach(*sizes, landing="centre").outer > unit_reach(*sizes, landing="edge").outer
    assert unit_reach(*sizes, landing="edge").outer == pytest.approx(1.52)
    assert unit_reach(*sizes, landing="end").outer == pytest.approx(0.52)
    assert strap_span(3.0, "end") == (-0.5, 2.5)


@pytest.mark.parametrize("sizes, landing", [
    ((0, 4.0, 5.0, 1.2), "centre"), ((2.5, 4.0, 5.0, 1.2), "centre"), ((2, -4.0, 5.0, 1.2), "centre"),
    ((2, 4.0, None, 1.2), "centre"), ((2, 4.0, 5.0, True), "centre"), ((2, 4.0, 5.0, 1.2), "middle")])
def test_garbled_sizes(sizes, landing):
    with pytest.raises(FootprintError):
        unit_reach(*sizes, landing=landing)


# BANKS AS DRAWN

def z2_units(wide_tap):
    sizes = {"a": (11, 3.83, 6.04, 1.50), "b": (2, 4.63, 2.83, 1.15), "w": (9, 4.04, 5.62, 1.39)}
    taps = {"a": 16.37, "b": 16.37, "w": wide_tap}
    return [{"name": f"x{group}{index}", "group": group, "tap_um": sign * taps[group],
             **dict(zip(("fingers", "finger_um", "ct_side_um", "cb_side_um"), sizes[group]))}
            for group in sizes for index, sign in ((1, -1), (2, 1))]


def test_z2_bank_at_the_first_drawn_sizes_breaks_the_tie_space():
    # The wider collectors and the tie rings' pSD space leave no room between B and W at these sizes.
    placements = place("arm_bank_z2", z2_units(32.08))
    assert {unit.name: unit.side for unit in placements} == {"xa1": 1, "xa2": 1, "xb1": -1, "xb2": -1,
                                                             "xw1": -1, "xw2": -1}
    with pytest.raises(FootprintError, match="xb2 .* and xw2 .* closer than"):
        check_bank(placements, HALF_ARM)


def test_z2_bank_with_the_wide_tap_too_far_in():
    with pytest.raises(FootprintError, match="xb2 .* and xw2 .* closer than"):
        check_bank(place("arm_bank_z2", z2_units(31.5)), HALF_ARM)


def test_place_refuses_unknown_groups():
    with pytest.raises(FootprintError, match="group w, which arm_bank_z1 does not place"):
        place("arm_bank_z1", z2_units(32.08)[4:])
    with pytest.raises(FootprintError, match="no placement is known"):
        place("arm_bank_z3", [])
    with pytest.raises(FootprintError, match="gives no tap_um"):
        place("arm_bank_z1", [{"name": "xb1", "group": "b"}])


def test_z2_bank_in_rows_puts_group_b_across_the_centre():
    sizes = {"a": (11, 4.20, 6.33, 1.57), "b": (2, 5.40, 3.06, 1.15), "w": (9, 4.24, 5.75, 1.43)}
    taps = {"a": 16.01, "b": 16.01, "w": 32.15}
    units = [{"name": f"x{group}{index}", "group": group, "tap_um": sign * taps[group],
              **dict(zip(("fingers", "finger_um", "ct_side_um", "cb_side_um"), sizes[group]))}
             for group in sizes for index, sign in ((1, -1), (2, 1))]
    check_bank(place("arm_bank_z2", units), 32.68)
    with pytest.raises(FootprintError, match="xb1 spans the arm centre"):
        check_bank(place("arm_bank_z2", units, stack="rows"), 32.68)
