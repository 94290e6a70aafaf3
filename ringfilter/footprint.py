import math
from typing import NamedTuple

# STRAP LANDINGS
# "centre": the strap lands on the middle of Ct. "edge": on Ct's outer edge, so the body lies
# inward of the tap and the tie ring is open on the outer side. "end": as "edge", with the strap
# moved inward until it ends END_REACH beyond the tap.
LANDINGS = ("centre", "edge", "end")
END_REACH = 0.5

# STACK ARRANGEMENTS
# "folded": both devices in one row of fingers. "rows": each device in a row of its own, the
# rows side by side along the arm with ROW_GAP between their finger ends.
STACKS = ("folded", "rows")
ROW_GAP = 0.6

# Side of the line axis (+1 or -1) and landing of each group's units in each bank. On z2, group A
# alone fills one side, and group W sits beside the small group B unit on the other.
PLACEMENT = {
    "arm_bank_z1": {"b": (-1, "centre")},
    "arm_bank_z2": {"a": (1, "centre"), "b": (-1, "edge"), "w": (-1, "end")},
}

# DRAWN UNIT, um along the arm, as layout/arm_bank.py draws it
MIM_METAL5 = 0.6            # Metal5 plate of the cmim PCell beyond its MIM
VMIM = (0.42, 0.84, 0.36, 0.42)  # the cmim PCell's Vmim size, space, MIM over it and TopMetal1 over it
VIA_LANDING = 1.9           # TopMetal1 for one TopVia2
METAL5_SPACE = 0.6
TOPMETAL1_SPACE = 1.64
TOPVIA1_REACH = 0.32        # island's TopMetal1 beyond the island
ISLAND = 1.46
COLLECTOR_REACH = 1.71      # collectors beyond the finger ends (0.6 um gap, 1.11 um collector)
ISLAND_TO_ARRAY = -0.425    # finger end of the array beyond the island's left edge
RESISTOR_PITCH = 1.4
RESISTOR_REACH = 0.45       # half the kit's rppd outline at w = 0.5 um
RING_REACH = 1.83           # tie ring beyond the body: clearance, bar and its pSD
MARGIN = 0.02               # drawing-grid rounding
TIE_SPACE = 0.31            # pSD.b, between the tie rings of neighbouring units


class FootprintError(Exception):
    pass


class Reach(NamedTuple):
    inner: float            # towards the arm centre, from the tap, um
    outer: float            # towards the arm end, from the tap, um


class Placement(NamedTuple):
    name: str
    tap_um: float           # signed offset of the tap from the arm centre
    side: int               # +1 or -1, the side of the line axis
    reach: Reach


def strap_span(strap_width, landing):
    """Outer and inner edge of a unit's strap about its tap, um, outer edge negative."""
    if landing not in LANDINGS:
        raise FootprintError(f"landing '{landing}' is none of {', '.join(LANDINGS)}")
    if landing == "end":
        return -END_REACH, strap_width - END_REACH
    return -strap_width / 2, strap_width / 2


def array_depth(finger_um, stack="folded"):
    """Extent of the stack array's diffusion along the arm, um."""
    if stack not in STACKS:
        raise FootprintError(f"stack arrangement '{stack}' is none of {', '.join(STACKS)}")
    return finger_um if stack == "folded" else 2 * finger_um + ROW_GAP


def topmetal1_right(side):
    """Right edge of a cmim's TopMetal1 plate from the MIM's left edge, as the PCell centres its
    Vmim array, or of the wider plate that a TopVia2 needs."""
    size, space, over, plate = VMIM
    count = math.floor((side - 2 * over + space) / (size + space) + 0.001)
    array = count * (size + space) - space
    return max(side / 2 + array / 2 + plate, side / 2 + VIA_LANDING / 2) + 0.005


def unit_reach(fingers, finger_um, ct_side_um, cb_side_um, landing="centre", strap_width_um=3.0, stack="folded"):
    """Extent of one drawn tuning unit along the arm, tie ring included, never less than drawn."""
    sizes = {"fingers": fingers, "finger width": finger_um, "Ct side": ct_side_um, "Cb side": cb_side_um,
             "strap width": strap_width_um}
    for name, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FootprintError(f"a unit's {name} must be a positive number, not {value!r}")
    if fingers != int(fingers):
        raise FootprintError(f"a unit's fingers must be a whole number, not {fingers!r}")
    strap_outer, strap_inner = strap_span(strap_width_um, landing)
    depth = array_depth(finger_um, stack)

    # Ct
    ct_left = -ct_side_um / 2 if landing == "centre" else strap_outer + MIM_METAL5
    metal5 = (ct_left - MIM_METAL5, ct_left + ct_side_um + MIM_METAL5)
    topmetal1 = ct_left + topmetal1_right(ct_side_um)

    # island, array and resistors, which an open ring keeps inward of Ct
    island = max(metal5[1] + METAL5_SPACE, topmetal1 + TOPMETAL1_SPACE + TOPVIA1_REACH)
    resistors = 2 * RESISTOR_PITCH + RESISTOR_REACH
    if landing != "centre":
        island = max(island, metal5[0] - ISLAND_TO_ARRAY + max(depth + COLLECTOR_REACH, depth / 2 + resistors))
    array = (island + ISLAND_TO_ARRAY - depth, island + ISLAND_TO_ARRAY)
    middle = (array[0] + array[1]) / 2

    # Cb beyond the island
    cb_left = island + ISLAND + 2 * METAL5_SPACE
    inner = max(cb_left + cb_side_um + MIM_METAL5, array[1] + COLLECTOR_REACH, middle + resistors) + RING_REACH
    outer = min(metal5[0], array[0] - COLLECTOR_REACH, middle - resistors)
    if landing == "centre":
        outer -= RING_REACH
    return Reach(max(inner, strap_inner) + MARGIN, max(-outer, -strap_outer) + MARGIN)


def place(bank, units, strap_width_um=3.0, placement=None, stack="folded"):
    """Placements of a bank's units, each a dict of name, group, tap_um, fingers, finger_um,
    ct_side_um and cb_side_um, on the sides and with the landings that the bank draws, or those
    of placement for a structure that is not drawn."""
    placement = PLACEMENT if placement is None else placement
    if bank not in placement:
        raise FootprintError(f"no placement is known for {bank}")
    found = []
    for unit in units:
        try:
            name, group, tap = unit["name"], unit["group"], unit["tap_um"]
            sizes = [unit[key] for key in ("fingers", "finger_um", "ct_side_um", "cb_side_um")]
        except KeyError as error:
            raise FootprintError(f"a unit of {bank} gives no {error.args[0]}") from None
        if group not in placement[bank]:
            raise FootprintError(f"{name} is in group {group}, which {bank} does not place")
        side, landing = placement[bank][group]
        reach = unit_reach(*sizes, landing=landing, strap_width_um=strap_width_um, stack=stack)
        found.append(Placement(name, tap, side, reach))
    return found


def span(placement):
    """Lowest and highest offset from the arm centre that a placed unit covers."""
    tap, reach = placement.tap_um, placement.reach
    return (tap - reach.inner, tap + reach.outer) if tap >= 0 else (tap - reach.outer, tap + reach.inner)


def check_bank(placements, half_arm_um):
    """Fail, naming the units, where two units on one side of the line overlap or one runs past an arm end."""
    faults = []
    for placement in placements:
        if placement.side not in (1, -1):
            raise FootprintError(f"{placement.name} has side {placement.side!r}, not +1 or -1")
        low, high = span(placement)
        if low < 0 < high:
            faults.append(f"{placement.name} spans the arm centre ({low:.2f} to {high:.2f} um)")
        if max(-low, high) > half_arm_um:
            faults.append(f"{placement.name} runs {max(-low, high) - half_arm_um:.2f} um past the arm end "
                          f"({low:.2f} to {high:.2f} um against a half arm of {half_arm_um:.2f} um)")
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            if first.side != second.side:
                continue
            (low_a, high_a), (low_b, high_b) = span(first), span(second)
            overlap = min(high_a, high_b) - max(low_a, low_b) + TIE_SPACE
            if overlap > 0:
                faults.append(f"{first.name} ({low_a:.2f} to {high_a:.2f} um) and {second.name} "
                              f"({low_b:.2f} to {high_b:.2f} um) come {overlap:.2f} um closer than the {TIE_SPACE} um between tie rings")
    if faults:
        raise FootprintError("; ".join(faults))


def clearance(placements, half_arm_um):
    """The least room, um, that check_bank leaves: to the arm ends, to the arm centre for a unit that
    must not span it, and between the tie rings of units on one side. Negative where it would fail."""
    room = []
    for placement in placements:
        low, high = span(placement)
        room.append(half_arm_um - max(-low, high))
        room.append(low if low >= 0 else -high if high <= 0 else -min(-low, high))
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            if first.side == second.side:
                (low_a, high_a), (low_b, high_b) = span(first), span(second)
                room.append(max(low_a, low_b) - min(high_a, high_b) - TIE_SPACE)
    return min(room)
