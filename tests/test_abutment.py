"""Abutment tests"""

import pytest

from akatune import cells
from akatune.abutment import abut
from akatune.devices import TAP_WIDTH
from akatune.geometry import Layout, LayoutError


def parts(name):
    entry = cells.CATALOGUE[name]
    return entry.layout(), entry.schematic()


def test_right_cell_ring_lies_on_the_left_cell_ring():
    left, left_schematic = parts("capunit")
    right, right_schematic = parts("bankswitch")
    cell, schematic = abut("pair_of_cells", left, left_schematic, right, right_schematic)
    assert cell.bbox() == (0, 0, left.bbox()[2] + right.bbox()[2] - TAP_WIDTH, max(left.bbox()[3], right.bbox()[3]))
    dx = left.bbox()[2] - TAP_WIDTH
    contacts = [r for r in cell.rects if r.layer in ("psc", "mcon") and r.x0 >= dx and r.x0 < dx + TAP_WIDTH + 200]
    left_contacts = [r for r in left.rects if r.layer in ("psc", "mcon") and r.x0 >= dx]
    assert contacts == left_contacts


def test_vss_is_shared_and_every_other_port_takes_its_side():
    left, left_schematic = parts("capunit")
    right, right_schematic = parts("bankswitch")
    cell, schematic = abut("pair_of_cells", left, left_schematic, right, right_schematic)
    names = ["L_TOP", "L_G", "VSS", "R_D", "R_G"]
    assert [port.name for port in cell.ports] == names
    assert [port.name for port in schematic.ports] == names
    nets = {net for device in schematic.devices for _, net in device.pins}
    assert "VSS" in nets and "L_BOTTOM" in nets and "BOTTOM" not in nets
    assert sorted(device.name for device in schematic.devices) == ["L_C1", "L_M1", "R_M1"]


def test_cell_off_the_origin_is_refused():
    left, left_schematic = parts("capunit")
    right, right_schematic = parts("bankswitch")
    with pytest.raises(LayoutError, match="origin"):
        abut("bad", left.moved(5, 0), left_schematic, right, right_schematic)


def test_cell_without_a_ring_on_the_facing_side_is_refused():
    left, left_schematic = parts("capunit")
    bare = Layout("bare")
    bare.add("metal1", 0, 0, 1000, 1000)
    with pytest.raises(LayoutError, match="no p-tap ring"):
        abut("bad", left, left_schematic, bare, left_schematic)
    with pytest.raises(LayoutError, match="no p-tap ring"):
        abut("bad", bare, left_schematic, left, left_schematic)
