"""Small GDS cases for the own layout checks"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)

TAP_WIDTH = 340
IMPLANT = 125              # psdm and nsdm past the tap
PLATE = 1500
PITCH = 3000               # between plate centres of the centroid cases
ORIGIN = (10000, 20000)    # centre site of the centroid cases, off zero so that sums are not trivial


def frame_boxes(x0: int, y0: int, x1: int, y1: int, width: int) -> tuple:
    """The four sides of a frame of the given width outside the box (x0, y0, x1, y1)."""
    return ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1))


class Drawing:
    """One cell in a layout of 1 nm database units."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def add(self, layer: tuple, x0: int, y0: int, x1: int, y1: int) -> None:
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def frame(self, layer: tuple, x0: int, y0: int, x1: int, y1: int, width: int) -> None:
        """A closed frame of the given width outside the box (x0, y0, x1, y1)."""
        for box in frame_boxes(x0, y0, x1, y1, width):
            self.add(layer, *box)

    def write(self, folder: Path) -> Path:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


# devices

def nfet(drawing: Drawing, x: int, y: int) -> None:
    """A one-finger nfet with its lower-left diffusion corner at (x, y)."""
    drawing.add(DIFF, x, y, x + 1000, y + 840)
    drawing.add(NSDM, x - IMPLANT, y - IMPLANT, x + 1000 + IMPLANT, y + 840 + IMPLANT)
    drawing.add(POLY, x + 425, y - 130, x + 575, y + 970)


def pfet(drawing: Drawing, x: int, y: int) -> None:
    drawing.add(DIFF, x, y, x + 1000, y + 840)
    drawing.add(PSDM, x - IMPLANT, y - IMPLANT, x + 1000 + IMPLANT, y + 840 + IMPLANT)
    drawing.add(POLY, x + 425, y - 130, x + 575, y + 970)


def mim(drawing: Drawing, x: int, y: int) -> None:
    drawing.add(MET3, x - 140, y - 140, x + PLATE + 140, y + PLATE + 140)
    drawing.add(CAPM, x, y, x + PLATE, y + PLATE)


def ptap_ring(drawing: Drawing, x0: int, y0: int, x1: int, y1: int, gap: int = 0) -> None:
    """A p-tap ring inside the box, with a slot of gap nm cut through the middle of its right side."""
    drawing.frame(PSDM, x0, y0, x1, y1, TAP_WIDTH + IMPLANT)
    if not gap:
        drawing.frame(TAP, x0, y0, x1, y1, TAP_WIDTH)
        return
    middle = (y0 + y1) // 2
    drawing.add(TAP, x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y0)
    drawing.add(TAP, x0 - TAP_WIDTH, y1, x1 + TAP_WIDTH, y1 + TAP_WIDTH)
    drawing.add(TAP, x0 - TAP_WIDTH, y0, x0, y1)
    drawing.add(TAP, x1, y0, x1 + TAP_WIDTH, middle)
    drawing.add(TAP, x1, middle + gap, x1 + TAP_WIDTH, y1)


def ntap_ring(drawing: Drawing, x0: int, y0: int, x1: int, y1: int) -> None:
    drawing.frame(TAP, x0, y0, x1, y1, TAP_WIDTH)
    drawing.frame(NSDM, x0, y0, x1, y1, TAP_WIDTH + IMPLANT)


# guard-ring cases

RING = (0, 0, 6000, 6000)      # inner edge of the p-tap ring
WELL = (3000, 500, 5500, 2700)
WELL_RING = (3500, 900, 5000, 2200)     # inner edge of the n-tap ring
MET1_LABEL = (68, 5)
STRAP_INSET = 25               # metal1 strap inside both edges of the tap, as the library draws it


def cut(drawing: Drawing, layers: tuple, x0: int, y0: int, x1: int, y1: int) -> None:
    """Remove a box from every shape of the given layers."""
    for layer in layers:
        shapes = drawing.cell.shapes(drawing.layout.layer(*layer))
        left = db.Region(shapes) - db.Region(db.Box(x0, y0, x1, y1))
        shapes.clear()
        shapes.insert(left)


def label(drawing: Drawing, net: str, x: int, y: int) -> None:
    drawing.cell.shapes(drawing.layout.layer(*MET1_LABEL)).insert(db.Text(net, x, y))


def strap(drawing: Drawing, x0: int, y0: int, x1: int, y1: int, net: str | None) -> None:
    """A metal1 strap over the ring whose inner edge is the box, labelled on its bottom side."""
    inset = STRAP_INSET
    drawing.frame(MET1, x0 - inset, y0 - inset, x1 + inset, y1 + inset, TAP_WIDTH - 2 * inset)
    if net:
        label(drawing, net, (x0 + x1) // 2, y0 - TAP_WIDTH // 2)


def ring_case(folder: Path, name: str, gap: int = 0, nfets: tuple = ((1000, 1000),), mims: tuple = ((3000, 3000),),
              well: bool = False, well_ring: bool = True, ring: bool = True, net: str | None = "VSS",
              strap_cut: int = 0, strap_keep: int = 0, labels: tuple = (), metal: bool = True,
              well_box: tuple = WELL, pfets: tuple = ((3800, 1200),), well_net: str | None = "VDD",
              well_strap_cut: int = 0, well_shift: int = 0, slivers: tuple = ()) -> Path:
    """Draw a strapped p-tap ring round an nfet and a MIM plate, and an n-well with its own ring if asked.

    strap_cut cuts a slot of that many nm across the metal1 of the p-tap ring's
    right side, and strap_keep cuts a notch across it that leaves that many nm.
    well_shift moves the n-well with its ring and pfets to the right, and
    slivers are extra metal1 boxes.
    """
    drawing = Drawing(name)
    if ring:
        ptap_ring(drawing, *RING, gap=gap)
        if metal:
            strap(drawing, *RING, net)
    for x, y in nfets:
        nfet(drawing, x, y)
    for x, y in mims:
        mim(drawing, x, y)
    for net_name, x, y in labels:
        label(drawing, net_name, x, y)
    for box in slivers:
        drawing.add(MET1, *box)

    # slot or notch across the right side of the strap
    middle = (RING[1] + RING[3]) // 2
    if strap_cut:
        cut(drawing, (MET1,), RING[2], middle, RING[2] + TAP_WIDTH, middle + strap_cut)
    if strap_keep:
        cut(drawing, (MET1,), RING[2], middle, RING[2] + TAP_WIDTH - STRAP_INSET - strap_keep, middle + 600)

    # n-well with its pfets
    if well:
        x0, y0, x1, y1 = well_box
        drawing.add(NWELL, x0 + well_shift, y0, x1 + well_shift, y1)
        for x, y in pfets:
            pfet(drawing, x + well_shift, y)
        x0, y0, x1, y1 = WELL_RING
        ring_box = (x0 + well_shift, y0, x1 + well_shift, y1)
        if well_ring:
            ntap_ring(drawing, *ring_box)
            strap(drawing, *ring_box, well_net)

            # stop the pfet implant at the n-tap, so that a pfet at the ring's edge makes no p-tap there
            for box in frame_boxes(*ring_box, TAP_WIDTH):
                cut(drawing, (PSDM,), *box)
        if well_strap_cut:
            middle = (y0 + y1) // 2
            cut(drawing, (MET1,), ring_box[0] - TAP_WIDTH, middle, ring_box[0], middle + well_strap_cut)
    return drawing.write(folder)


def abut_case(folder: Path, name: str, heights: tuple = (6000, 6000), gap: int = 0, layers: tuple = (TAP, MET1),
              bar: bool = True) -> Path:
    """Two strapped p-tap rings sharing one side, an nfet in the left and a MIM plate in the right.

    gap cuts a slot of that many nm from the given layers across the middle
    of the shared side, and bar=False removes the shared side between the
    two holes.
    """
    drawing = Drawing(name)
    width = 4000
    left = (0, 0, width, heights[0])
    right = (width + TAP_WIDTH, 0, 2 * width + TAP_WIDTH, heights[1])
    ptap_ring(drawing, *left)
    ptap_ring(drawing, *right)
    strap(drawing, *left, "VSS")
    strap(drawing, *right, None)
    nfet(drawing, 1000, 1000)
    mim(drawing, right[0] + 1000, 1000)

    # slot across the shared side
    middle = min(heights) // 2
    if gap:
        cut(drawing, layers, width, middle, width + TAP_WIDTH, middle + gap)
    if not bar:
        cut(drawing, (TAP, PSDM, MET1), width, 0, width + TAP_WIDTH, min(heights))
    return drawing.write(folder)


def two_rings_case(folder: Path, name: str, fuller_right: bool = False) -> Path:
    """Two strapped p-tap rings apart, the smaller round an nfet and a MIM plate and the larger round one nfet.

    fuller_right puts the smaller ring, which holds more devices, on the right.
    """
    drawing = Drawing(name)
    small, large = (0, 0, 6000, 6000), (7000, 0, 15000, 8000)
    if fuller_right:
        small, large = (9000, 0, 15000, 6000), (0, 0, 8000, 8000)
    for box in (small, large):
        ptap_ring(drawing, *box)
        strap(drawing, *box, "VSS")
    nfet(drawing, small[0] + 1000, 1000)
    mim(drawing, small[0] + 3000, 3000)
    nfet(drawing, large[0] + 1000, 1000)
    return drawing.write(folder)


def guard_cases(folder: Path) -> dict:
    """Write every guard-ring case and return their paths by case name."""
    outer = RING[2] + TAP_WIDTH
    renamed = ring_case(folder, "ring_cell").replace(folder / "ring_other_name.gds")
    well_past = WELL_RING[0] - TAP_WIDTH - 180        # the well's left edge at the n-tap enclosure of 180 nm
    return {
        "clean": ring_case(folder, "ring_clean"),
        "gap": ring_case(folder, "ring_gap", gap=5),
        "touching": ring_case(folder, "ring_touching", mims=((RING[2] - PLATE, 3000),)),
        "outside": ring_case(folder, "ring_outside", nfets=((1000, 1000), (outer + 5 - 425, 1000))),
        "two_outside": ring_case(folder, "ring_two_outside", nfets=((1000, 1000), (-2000, 1000), (1000, 8000))),
        "gate_touching": ring_case(folder, "ring_gate_touching", nfets=((1000, 1000), (1000, RING[3] - 840))),
        "gate_past": ring_case(folder, "ring_gate_past", nfets=((1000, 1000), (1000, RING[3] - 840 + 1))),
        "plate_past": ring_case(folder, "ring_plate_past", mims=((RING[2] - PLATE + 1, 3000),)),
        "gate_on_tap": ring_case(folder, "ring_gate_on_tap", nfets=((1000, 1000), (RING[2] + 100 - 425, 1000))),
        "plate_across_tap": ring_case(folder, "ring_plate_across_tap", mims=((RING[2] - 500, 3000),)),
        "two_rings": two_rings_case(folder, "ring_two_rings"),
        "two_rings_flipped": two_rings_case(folder, "ring_two_rings_flipped", fuller_right=True),
        "well": ring_case(folder, "ring_well", well=True),
        "well_without_ring": ring_case(folder, "ring_well_without_ring", well=True, well_ring=False),
        "no_devices": ring_case(folder, "ring_no_devices", nfets=(), mims=()),
        "no_ring": ring_case(folder, "ring_absent", ring=False),
        "other_name": renamed,

        # metal1 strap and its label
        "strap_cut": ring_case(folder, "ring_strap_cut", strap_cut=5),
        "strap_notch": ring_case(folder, "ring_strap_notch", strap_keep=5),
        "no_strap": ring_case(folder, "ring_no_strap", metal=False),
        "no_label": ring_case(folder, "ring_no_label", net=None),
        "wrong_label": ring_case(folder, "ring_wrong_label", net="GND"),
        "two_labels": ring_case(folder, "ring_two_labels", labels=(("VDD", 3000, 6170),)),
        "label_off_strap": ring_case(folder, "ring_label_off_strap", net=None, labels=(("VSS", 3000, 500),)),
        "well_strap_cut": ring_case(folder, "ring_well_strap_cut", well=True, well_strap_cut=5),
        "well_no_label": ring_case(folder, "ring_well_no_label", well=True, well_net=None),
        "well_ground_label": ring_case(folder, "ring_well_ground_label", well=True, well_net="VSS"),
        "well_source_label": ring_case(folder, "ring_well_source_label", well=True, well_net="RS"),
        "sliver_below": ring_case(folder, "ring_sliver_below", slivers=((1000, -20, 2000, -5),)),
        "sliver_above": ring_case(folder, "ring_sliver_above", slivers=((1000, 6005, 2000, 6020),)),

        # shared side of an abutment
        "abut": abut_case(folder, "ring_abut"),
        "abut_unequal": abut_case(folder, "ring_abut_unequal", heights=(5000, 6000)),
        "abut_unequal_flipped": abut_case(folder, "ring_abut_unequal_flipped", heights=(6000, 5000)),
        "abut_gap": abut_case(folder, "ring_abut_gap", gap=5),
        "abut_gap_unequal": abut_case(folder, "ring_abut_gap_unequal", heights=(5000, 6000), gap=900,
                                      layers=(TAP, LICON, LI, MCON, MET1)),
        "abut_gap_flipped": abut_case(folder, "ring_abut_gap_flipped", heights=(6000, 5000), gap=900,
                                      layers=(TAP, LICON, LI, MCON, MET1)),
        "abut_tap_gap": abut_case(folder, "ring_abut_tap_gap", gap=800, layers=(TAP,)),
        "abut_strap_gap": abut_case(folder, "ring_abut_strap_gap", gap=5, layers=(MET1,)),
        "abut_no_bar": abut_case(folder, "ring_abut_no_bar", bar=False),
        "abut_no_bar_unequal": abut_case(folder, "ring_abut_no_bar_unequal", heights=(5000, 6000), bar=False),

        # n-well past its ring
        "well_at_limit": ring_case(folder, "ring_well_at_limit", well=True,
                                   well_box=(well_past, *WELL[1:])),
        "well_past": ring_case(folder, "ring_well_past", well=True, well_box=(well_past - 5, *WELL[1:])),
        "well_across": ring_case(folder, "ring_well_across", well=True, well_box=(*WELL[:2], RING[2] + 500, WELL[3])),
        "bare_well": ring_case(folder, "ring_bare_well", well=True, well_ring=False, pfets=()),
        "well_outside": ring_case(folder, "ring_well_outside", well=True, pfets=(), well_shift=7000),
        "well_device_touching": ring_case(folder, "ring_well_device_touching", well=True,
                                          pfets=((3800, WELL_RING[3] - 840),)),
        "well_device_past": ring_case(folder, "ring_well_device_past", well=True,
                                      pfets=((3800, WELL_RING[3] - 840 + 1),)),
    }


# centroid cases

# the bit of each site, None for the dummies
SITES = {(0, 0): 0, (0, 1): 1, (0, -1): 1, (1, 0): 2, (-1, 0): 2, (1, 1): 2, (-1, -1): 2,
         (-1, 1): None, (1, -1): None}
RING_SITES = {**SITES, **{(column, row): None for column in range(-2, 3) for row in range(-2, 3)
                          if max(abs(column), abs(row)) == 2}}


def site_origin(site: tuple, shifts: dict) -> tuple:
    """The lower-left corner of a site's plate, moved by its shift in nm."""
    dx, dy = shifts.get(site, (0, 0))
    return (ORIGIN[0] + site[0] * PITCH - PLATE // 2 + dx, ORIGIN[1] + site[1] * PITCH - PLATE // 2 + dy)


def array_case(folder: Path, name: str, shifts: dict | None = None, sites: dict | None = None,
               plates: dict | None = None, base: dict = SITES) -> Path:
    """Draw the array with each plate's own route down to a metal2 bus of its net.

    shifts moves single plates with their routes, and sites may give a site
    another net (a bit, or None for the dummies' net on the ring). plates
    moves the capm of a site alone, away from its metal3 and route, or leaves
    it out when given None.
    """
    shifts, plates = shifts or {}, plates or {}
    sites = {**base, **(sites or {})}
    drawing = Drawing(name)
    nets = sorted({bit for bit in sites.values() if bit is not None}) + [None]
    span = (max(max(abs(column), abs(row)) for column, row in sites) + 1) * PITCH
    bus_y = {net: ORIGIN[1] - span - index * 500 for index, net in enumerate(nets)}
    left, right = ORIGIN[0] - span, ORIGIN[0] + span

    # plates and their own routes
    for site, net in sites.items():
        x, y = site_origin(site, shifts)
        drawing.add(MET3, x - 140, y - 140, x + PLATE + 140, y + PLATE + 140)
        if site not in plates:
            drawing.add(CAPM, x, y, x + PLATE, y + PLATE)
        elif plates[site] is not None:
            dx, dy = plates[site]
            drawing.add(CAPM, x + dx, y + dy, x + dx + PLATE, y + dy + PLATE)
        drawing.add(MET3, x - 140, y - 600, x + PLATE + 140, y)
        route = x + 200 + 400 * (site[1] + 1)
        tab = y - 370
        drawing.add(VIA2, route - 100, tab - 100, route + 100, tab + 100)
        drawing.add(MET2, route - 150, tab - 150, route + 150, tab + 150)
        drawing.add(VIA1, route - 100, tab - 100, route + 100, tab + 100)
        drawing.add(MET1, route - 150, tab - 150, route + 150, tab + 150)
        drawing.add(MET1, route - 50, bus_y[net], route + 50, tab)
        drawing.add(VIA1, route - 100, bus_y[net] - 100, route + 100, bus_y[net] + 100)

    # buses and the tie to the ring
    for net, y in bus_y.items():
        drawing.add(MET2, left + 1000, y - 150, right - 1000, y + 150)
    ring = (left, bus_y[None] - 1500, right, ORIGIN[1] + span)
    ptap_ring(drawing, *ring)
    tie = bus_y[None]
    drawing.add(MET2, left - 300, tie - 150, left + 1000, tie + 150)
    drawing.add(VIA1, left - 270, tie - 100, left - 70, tie + 100)
    drawing.add(MET1, left - 340, tie - 170, left, tie + 170)
    drawing.add(MCON, left - 255, tie - 85, left - 85, tie + 85)
    drawing.add(LI, left - 340, tie - 170, left, tie + 170)
    drawing.add(LICON, left - 255, tie - 85, left - 85, tie + 85)
    return drawing.write(folder)


def centroid_cases(folder: Path) -> dict:
    """Write every centroid case and return their paths by case name."""
    lsb = (0, 0)
    pair = ((0, 1), (0, -1))
    return {
        "centred": array_case(folder, "array_centred"),
        "step": array_case(folder, "array_step", {lsb: (5, 0)}),
        "past_step": array_case(folder, "array_past_step", {lsb: (6, 0)}),
        "lsb_worse": array_case(folder, "array_lsb_worse", {lsb: (0, 20), **{site: (-10, 0) for site in pair}}),
        "pair_worse": array_case(folder, "array_pair_worse", {lsb: (0, 10), **{site: (-20, 0) for site in pair}}),
        "hand": array_case(folder, "array_hand", {(-1, 0): (140, 0)}),
        "three_plates": array_case(folder, "array_three_plates", sites={(-1, 1): 1}),
        "dummy_ring": array_case(folder, "array_dummy_ring", base=RING_SITES),
        "dummy_stacked": array_case(folder, "array_dummy_stacked", base=RING_SITES, plates={(-2, -2): (PITCH, 0)}),
        "dummy_on_weight": array_case(folder, "array_dummy_on_weight", base=RING_SITES,
                                             plates={(-2, 0): (PITCH, 0)}),
        "dummy_missing": array_case(folder, "array_dummy_missing", base=RING_SITES, plates={(2, 0): None}),
        "dummy_step": array_case(folder, "array_dummy_step", base=RING_SITES, plates={(2, 1): (0, 5)}),
        "dummy_past_step": array_case(folder, "array_dummy_past_step", base=RING_SITES,
                                           plates={(2, 1): (0, -6)}),
    }


# top-cell cases

def with_stray_top(source: Path, name: str, shapes: tuple) -> Path:
    """Copy a case to name.gds, renaming its cell, with a second top cell named stray that holds shapes."""
    layout = db.Layout()
    layout.read(str(source))
    layout.top_cell().name = name
    stray = layout.create_cell("stray")
    for layer, box in shapes:
        stray.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = source.with_name(f"{name}.gds")
    layout.write(str(path))
    return path


def below_top(source: Path, name: str) -> Path:
    """Copy a case to name.gds, renaming its cell, with that cell placed in a top cell named wrapper."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.name = name
    layout.create_cell("wrapper").insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = source.with_name(f"{name}.gds")
    layout.write(str(path))
    return path


def top_cases(folder: Path) -> dict:
    """Write GDS files whose cell named like the file is not their one top cell, by case name."""
    nfet = ((DIFF, (-3000, 1000, -2000, 1840)), (POLY, (-2575, 870, -2425, 1970)))
    plate = ((MET3, (30000, 30000, 31780, 31780)), (CAPM, (30140, 30140, 31640, 31640)))
    return {
        "ring": with_stray_top(ring_case(folder, "tops_ring_source"), "tops_ring", nfet),
        "empty_stray": with_stray_top(ring_case(folder, "tops_empty_stray_source"), "tops_empty_stray", ()),
        "array": with_stray_top(array_case(folder, "tops_array_source"), "tops_array", plate),
        "wrapped": below_top(array_case(folder, "tops_wrapped_source"), "tops_wrapped"),
    }


def garbled(folder: Path) -> dict:
    """Write files that are not whole GDS streams."""
    folder.mkdir(parents=True, exist_ok=True)
    noise = folder / "garbled_noise.gds"
    noise.write_bytes(bytes((index * 97 + 13) % 256 for index in range(4096)))
    whole = ring_case(folder, "garbled_truncated").read_bytes()
    truncated = folder / "garbled_truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    text = folder / "garbled_text.gds"
    text.write_text("this is not a layout\n")
    return {"noise": noise, "truncated": truncated, "text": text}


def main() -> int:
    for label, write in (("guard-ring", guard_cases), ("centroid", centroid_cases), ("top-cell", top_cases),
                         ("garbled", garbled)):
        written = write(HERE)
        print(f"wrote {len(written)} {label} cases to {HERE}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
