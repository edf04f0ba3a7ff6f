"""Capacitor array tests"""

from collections import Counter

import pytest

from akatune import bank, cells
from akatune.geometry import LayoutError


def bits_at(sites):
    return {(site.column, site.row): site.bit for site in sites}


@pytest.mark.parametrize("bits, columns, rows", [(6, 9, 7), (3, 3, 3), (4, 5, 3), (1, 1, 1), (8, 17, 15)])
def test_each_bit_has_its_weight_in_point_symmetric_pairs(bits, columns, rows):
    sites = bits_at(bank.assign_sites(bits, columns, rows))
    centre = (columns // 2, rows // 2)
    assert sites[centre] == 0
    counts = Counter(bit for bit in sites.values() if bit is not None)
    assert counts == {bit: 2 ** bit for bit in range(bits)}
    assert sum(1 for bit in sites.values() if bit is None) == columns * rows - (2 ** bits - 1)
    for (column, row), bit in sites.items():
        assert sites[(columns - 1 - column, rows - 1 - row)] == bit


def test_spare_sites_become_dummies_at_the_outside():
    sites = bits_at(bank.assign_sites(3, 5, 3))
    spare = [key for key, bit in sites.items() if bit is None]
    assert len(spare) == 8
    assert all(abs(column - 2) >= 1 for column, _ in spare)


@pytest.mark.parametrize("bits, columns, rows, message", [
    (0, 9, 7, "outside 1 to 8"),
    (9, 17, 31, "outside 1 to 8"),
    (True, 9, 7, "integer"),
    (2.0, 3, 3, "integer"),
    (6, 8, 7, "must be odd"),
    (6, 9, 6, "must be odd"),
    (6, 9, 5, "cannot hold"),
])
def test_bad_array_is_refused(bits, columns, rows, message):
    with pytest.raises(LayoutError, match=message):
        bank.assign_sites(bits, columns, rows)
    with pytest.raises(LayoutError, match=message):
        bank.common_centroid_array("bad", 1.5, 1.5, bits, columns, rows)


@pytest.mark.parametrize("unit_w, unit_l", [(0.995, 1.5), (1.5, 0.995)])
def test_unit_below_the_smallest_mim_is_refused(unit_w, unit_l):
    with pytest.raises(LayoutError, match="smallest plate"):
        bank.common_centroid_array("bad", unit_w, unit_l, 3, 3, 3)


@pytest.mark.parametrize("unit_w, unit_l, message", [
    (1.005, 1.5, r"unit_w = 1.005 um is not a multiple of 10 nm: .* half of unit_w must fall on the 5 nm grid"),
    (1.5, 1.005, r"unit_l = 1.005 um is not a multiple of 10 nm: .* half of unit_l must fall on the 5 nm grid"),
    (1.015, 1.015, r"unit_w = 1.015 um is not a multiple of 10 nm"),
    (1.003, 1.5, r"unit_w = 1.003 um is off the 5 nm grid"),
    (0.995, 1.5, r"unit_w = 0.995 um is below the kit's smallest plate"),
])
def test_unit_side_off_the_grid_is_refused_by_name(unit_w, unit_l, message):
    with pytest.raises(LayoutError, match=message):
        bank.common_centroid_array("bad", unit_w, unit_l, 1, 1, 1)


@pytest.mark.parametrize("unit_w, unit_l", [("1.5", 1.5), (1.5, None), (True, 1.5)])
def test_unit_side_that_is_no_number_is_refused_by_name(unit_w, unit_l):
    name = "unit_w" if unit_l == 1.5 else "unit_l"
    with pytest.raises(LayoutError, match=f"{name} must be a number in um"):
        bank.common_centroid_array("bad", unit_w, unit_l, 1, 1, 1)


@pytest.mark.parametrize("unit_w, unit_l", [(1.01, 1.5), (1.5, 1.01)])
def test_unit_side_on_the_10_nm_step_is_drawn(unit_w, unit_l):
    design = bank.common_centroid_array("edge", unit_w, unit_l, 1, 1, 1)
    plates = [rect for rect in design.layout.rects if rect.layer == "mimcap"]
    assert {(rect.width, rect.height) for rect in plates} == {(round(unit_w * 1000), round(unit_l * 1000))}


@pytest.mark.parametrize("switch_w", [0.8, 0.845])
def test_switch_that_cannot_split_for_the_lsb_is_refused(switch_w):
    with pytest.raises(LayoutError, match="half the unit width"):
        bank.common_centroid_array("bad", 1.5, 1.5, 3, 3, 3, switch_w=switch_w)


def test_columns_mirror_about_the_centre():
    design = cells.capbank6_design()
    centres = design.centres
    total = centres[0] + centres[-1]
    assert all(left + right == total for left, right in zip(centres, reversed(centres)))


def test_plate_centroid_of_every_bit_is_the_array_centre():
    design = cells.capbank6_design()
    plates = [rect for rect in design.layout.rects if rect.layer == "mimcap"]
    assert len(plates) == 11 * 9
    xs = sorted({(rect.x0 + rect.x1) / 2 for rect in plates})
    ys = sorted({(rect.y0 + rect.y1) / 2 for rect in plates})
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    sites = bits_at(design.sites)
    for bit in range(6):
        points = [(xs[column + 1], ys[row + 1]) for (column, row), value in sites.items() if value == bit]
        assert len(points) == 2 ** bit
        assert sum(x for x, _ in points) / len(points) == centre[0]
        assert sum(y for _, y in points) / len(points) == centre[1]


def test_capbank6_ports_and_devices():
    design = cells.capbank6_design()
    names = ["TOP", "VSS"] + [f"B{bit}" for bit in range(6)]
    assert [port.name for port in design.layout.ports] == names
    assert [port.name for port in design.schematic.ports] == names
    multipliers = {device.name: dict(device.params).get("MF", dict(device.params).get("mult"))
                   for device in design.schematic.devices}
    for bit in range(6):
        assert multipliers[f"C{bit}"] == str(2 ** bit)
        assert multipliers[f"M{bit}"] == str(2 ** bit)
    assert multipliers["CD"] == "36"


def test_small_arrays_draw():
    for bits, columns, rows in [(1, 1, 1), (2, 3, 1), (3, 3, 3)]:
        design = bank.common_centroid_array("small", 1.5, 1.5, bits, columns, rows)
        assert [port.name for port in design.layout.ports][-1] == f"B{bits - 1}"


def test_map_command_prints_the_array_and_refuses_bad_input(capsys):
    from akatune import cli
    assert cli.main(["map", "2", "3", "1"]) == 0
    assert capsys.readouterr().out.split() == ["1", "0", "1"]
    assert cli.main(["map", "6", "8", "7"]) == 2
    assert "must be odd" in capsys.readouterr().err
