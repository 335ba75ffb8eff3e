"""The hd cells of the plan and their hdll twins, and the slews at which a twin is measured so that
the two kits can be compared at equal physical slews."""

HD = "sky130_fd_sc_hd__"
HDLL = "sky130_fd_sc_hdll__"

# the plan's cells (Cells, kits and corners): each hd cell's hdll twin, or why it has none
TWINS = {
    f"{HD}dfxtp_1": (None, "the hdll kit ships no dfxtp cell"),
    f"{HD}dfrtp_4": (f"{HDLL}dfrtp_4", None),
    f"{HD}sdfrtp_1": (f"{HDLL}sdfrtp_1", None),
    f"{HD}edfxtp_1": (None, "the hdll kit ships no edfxtp cell"),
    f"{HD}dlxtp_1": (None, "the hdll kit ships no dlxtp cell: its dlxtn latch is open while GATE_N is low, "
                           "and its dlrtp latch has a reset pin"),
}


class TwinError(ValueError):
    pass


def twin_of(hd_cell):
    """The hdll twin of an hd cell, or None."""
    if hd_cell not in TWINS:
        raise TwinError(f"{hd_cell} is not a cell of the plan")
    return TWINS[hd_cell][0]


def hd_cell_of(hdll_cell):
    """The hd cell whose twin this hdll cell is, or None."""
    for hd_cell, (twin, _) in TWINS.items():
        if twin == hdll_cell:
            return hd_cell
    return None


def physical(index, header):
    """A table's slew as the time between the slew thresholds, in the index's unit."""
    derate = header.get("slew_derate_from_library")
    if not isinstance(derate, (int, float)) or derate <= 0:
        raise TwinError(f"slew_derate_from_library {derate!r} is not a positive number")
    return index * derate


def index_at(slew, header):
    """The index value of this kit whose physical slew is `slew`."""
    return slew / physical(1.0, header)


def twin_pairs(hd_constraint, hd_header, hdll_header):
    """The hdll (related, constrained) index pairs at the physical slews of every pair of hd's own
    constraint index, in hd's order."""
    return [(index_at(physical(x, hd_header), hdll_header), index_at(physical(y, hd_header), hdll_header))
            for x in hd_constraint["index_1"] for y in hd_constraint["index_2"]]
