# ------------------------------------------------------------------------------
# test_checks.py  guard-ring and VSS checks on small layouts
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from dacgen.checks import rings, vss
from dacgen.checks.gds import CheckError
from dacgen.layout.canvas import Box, Canvas, new_layout
from dacgen.layout.devices import SD_ROW, STRIP, mosfet, tap
from dacgen.layout.tech import DIFF, LI1, LICON, MCON, MET1, MET2, POLY, VIA1
from dacgen.layout.tiler import draw_ring
from dacgen.placement import Ring

ROOT = Path(__file__).parent.parent
MATRIX = ROOT / "build" / "dac10" / "dac_matrix.gds"
KIND = "nfet_01v8_lvt"


def device_cell(layout, name, series=1):
    cell = layout.create_cell(name)
    mosfet(Canvas(layout, cell), KIND, 1.0, 0.5, 1, series)
    return cell


def place(top, cell, x, y):
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))


def write(layout, path):
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

OUTER = Box(-6.0, -6.0, 8.0, 8.0)
WIDTH = 0.6


def ring_case(path, sides=(0, 1, 2, 3), dummies=("left", "right", "bottom", "top"), met1_short=0.0,
              outside=False, split=False, second_ring=False):
    """A site in the middle, dummies around it, a tap ring around all.

    sides lists the ring's sides to draw (bottom, top, left, right);
    met1_short cuts that much met1 off the top side; split draws the ring
    as two U-shaped pieces with a gap at both ends.
    """
    layout = new_layout()
    site = device_cell(layout, "dac_site")
    dummy = device_cell(layout, "dac_dummy")
    top = layout.create_cell("dac_matrix")
    canvas = Canvas(layout, top)
    place(top, site, 0.0, 0.0)
    spots = {"left": (-3.0, 0.0), "right": (3.0, 0.0), "bottom": (0.0, -3.0), "top": (0.0, 3.0)}
    for side in dummies:
        place(top, dummy, *spots[side])
    if outside:
        place(top, site, 12.0, 0.0)

    ring = Ring(OUTER, WIDTH, "p", "VSS")
    if sides == (0, 1, 2, 3) and not met1_short and not split:
        draw_ring(canvas, ring)
    else:
        parts = ring.sides()
        if split:
            gap = 1.0
            middle = (OUTER.x1 + OUTER.x2) / 2
            parts = [Box(OUTER.x1, OUTER.y1, middle - gap / 2, OUTER.y1 + WIDTH),
                     Box(middle + gap / 2, OUTER.y1, OUTER.x2, OUTER.y1 + WIDTH),
                     Box(OUTER.x1, OUTER.y2 - WIDTH, middle - gap / 2, OUTER.y2),
                     Box(middle + gap / 2, OUTER.y2 - WIDTH, OUTER.x2, OUTER.y2),
                     parts[2], parts[3]]
        else:
            parts = [parts[index] for index in sides]
        for index, side in enumerate(parts):
            tap(canvas, "p", side)
            canvas.box(LI1, side)
            metal = side
            if met1_short and index == 1:
                metal = Box(side.x1 + met1_short, side.y1, side.x2, side.y2)
            canvas.box(MET1, metal)
    if second_ring:
        draw_ring(canvas, Ring(OUTER.grown(2.0), WIDTH, "p", "VSS"))
    return write(layout, path)


def test_closed_ring_passes(tmp_path):
    found = rings.check(ring_case(tmp_path / "ring.gds"))
    assert found[0].startswith("guard ring: one closed tap loop")
    assert sum(line.startswith("dummies") for line in found) == 4


@pytest.mark.parametrize("case, message", [
    ({"sides": (0, 1, 2)}, "no closed tap loop"),
    ({"split": True}, "no closed tap loop"),
    ({"met1_short": 3.0}, "met1 is missing over the guard ring"),
    ({"outside": True}, "lies outside the guard ring"),
    ({"dummies": ("left", "right", "bottom")}, "no dummy device stands top"),
    ({"dummies": ("right", "bottom", "top")}, "no dummy device stands left"),
    ({"second_ring": True}, "2 closed tap loops"),
])
def test_faulty_ring_fails(tmp_path, case, message):
    with pytest.raises(CheckError, match=message):
        rings.check(ring_case(tmp_path / "ring.gds", **case))


def test_dummy_beside_only_part_of_a_side_fails(tmp_path):
    layout = kdb.Layout()
    layout.read(str(ring_case(tmp_path / "ring.gds")))
    top = layout.cell("dac_matrix")
    site = layout.cell("dac_site")
    place(top, site, 0.0, -2.0)
    path = write(layout, tmp_path / "long.gds")
    with pytest.raises(CheckError, match="no dummy device (left|right) of the site gate"):
        rings.check(path)


def test_missing_file_layer_and_empty_top_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        rings.check(tmp_path / "absent.gds")
    layout = new_layout()
    top = layout.create_cell("dac_matrix")
    with pytest.raises(CheckError, match="is empty"):
        rings.check(write(layout, tmp_path / "empty.gds"))
    Canvas(layout, top).box(DIFF, Box(0, 0, 1, 1))
    with pytest.raises(CheckError, match="layer 66/20 is missing"):
        rings.check(write(layout, tmp_path / "no_poly.gds"))
    Canvas(layout, top).box(POLY, Box(0.4, -0.2, 0.6, 1.2))
    with pytest.raises(CheckError, match="layer 65/44 is missing"):
        rings.check(write(layout, tmp_path / "no_tap.gds"))
    with pytest.raises(CheckError, match="no top cell other"):
        rings.check(tmp_path / "no_tap.gds", top="other")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(CheckError, match="cannot read"):
        rings.check(path)


# ------------------------------------------------------------------------------
# VSS on metal
# ------------------------------------------------------------------------------

def tap_with_metal(canvas, x, contact=True):
    """A tap with li1, an mcon and a met1 pad; returns the pad."""
    column = Box(x, 0.0, x + 0.41, 2.0)
    li, cuts = tap(canvas, "p", column)
    pad = Box(x - 0.1, 0.8, x + 0.51, 1.2)
    if contact:
        canvas.box(MCON, Box(x + 0.12, 0.915, x + 0.29, 1.085))
    canvas.box(MET1, pad)
    return pad


def taps_case(path, join=True, contact=True):
    layout = new_layout()
    top = layout.create_cell("vsstest")
    canvas = Canvas(layout, top)
    first = tap_with_metal(canvas, 0.0)
    second = tap_with_metal(canvas, 3.0, contact)
    if join:
        canvas.box(MET1, Box(first.x1, first.y1, second.x2, first.y2))
    canvas.port(MET1, "VSS", first)
    return write(layout, path)


def test_two_taps_joined_by_metal_pass(tmp_path):
    found = vss.check(taps_case(tmp_path / "taps.gds"), "vsstest", cells=())
    assert "p taps: 2, every one on VSS through metal" in found


def test_tap_without_its_contact_fails(tmp_path):
    with pytest.raises(CheckError, match=r"tap at \(3.000"):
        vss.check(taps_case(tmp_path / "taps.gds", contact=False), "vsstest", cells=())


def test_taps_joined_only_through_the_substrate_fail(tmp_path):
    with pytest.raises(CheckError, match=r"tap at \(3.000"):
        vss.check(taps_case(tmp_path / "taps.gds", join=False), "vsstest", cells=())


def test_missing_pin_label_fails(tmp_path):
    layout = kdb.Layout()
    layout.read(str(taps_case(tmp_path / "taps.gds")))
    layout.clear_layer(layout.find_layer(68, 5))
    with pytest.raises(CheckError, match="no label VSS"):
        vss.check(write(layout, tmp_path / "bare.gds"), "vsstest", cells=())


def stack_case(path, source_contact=True, second_mesh_via=True):
    """A stack of two devices whose outer source joins a tap on met1, and a met2 strap over it.

    The source row is the bottom contact row of the device, and the drain
    row's met1 is left on its own net.
    """
    layout = new_layout()
    unit = device_cell(layout, "dac_site", series=2)
    if not source_contact:
        cuts = unit.shapes(layout.find_layer(*LICON))
        row = kdb.DBox(-1, 0, 2, SD_ROW).to_itype(layout.dbu)
        for shape in list(cuts.each_overlapping(row)):
            cuts.erase(shape)
    top = layout.create_cell("vsstest")
    canvas = Canvas(layout, top)
    place(top, unit, 0.0, 0.0)
    pad = tap_with_metal(canvas, -2.0)
    y = SD_ROW / 2
    canvas.box(MET1, Box(pad.x1, y - STRIP / 2, 0.5, y + STRIP / 2))
    canvas.box(MET1, Box(pad.x1, y - STRIP / 2, pad.x1 + 0.3, pad.y2))
    canvas.port(MET1, "VSS", pad)
    return write(layout, path)


def test_stack_with_its_outer_source_on_vss_passes(tmp_path):
    found = vss.check(stack_case(tmp_path / "stack.gds"), "vsstest", cells=("dac_site",))
    assert found[-1].startswith("stacks: 1 in dac_site, up to 2 gates each")


def test_stack_without_its_source_contact_fails(tmp_path):
    with pytest.raises(CheckError, match="no end of the stack"):
        vss.check(stack_case(tmp_path / "stack.gds", source_contact=False), "vsstest", cells=("dac_site",))


def test_no_unit_device_fails(tmp_path):
    with pytest.raises(CheckError, match="holds no device in dac_dummy"):
        vss.check(stack_case(tmp_path / "stack.gds"), "vsstest", cells=("dac_dummy",))


def test_missing_file_fails():
    with pytest.raises(CheckError, match="no such layout"):
        vss.check("absent.gds", "vsstest")


# ------------------------------------------------------------------------------
# The built matrix
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def matrix():
    if not MATRIX.is_file():
        pytest.fail(f"{MATRIX} is missing; run make first")
    return MATRIX


def test_built_matrix_passes_both_checks(matrix):
    found = rings.check(matrix)
    assert "devices: 2376 gates, every one inside the ring" in found
    found = vss.check(matrix)
    assert found[-1].startswith("stacks: 1188 in")


def test_matrix_with_one_via_of_the_mesh_removed_still_passes(matrix, tmp_path):
    # one strap's landing on the ring is only one of many paths to the pin
    layout = kdb.Layout()
    layout.read(str(matrix))
    top = layout.cell("dac_matrix")
    vias = top.shapes(layout.find_layer(*VIA1))
    lowest = min(vias.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    vias.erase(lowest)
    assert vss.check(write(layout, tmp_path / "one_via.gds"))[-1].startswith("stacks: 1188")


def test_matrix_without_its_met2_mesh_fails(matrix, tmp_path):
    # without via1 and met2 the site rows keep only their own met1 rails, off the ring
    layout = kdb.Layout()
    layout.read(str(matrix))
    top = layout.cell("dac_matrix")
    for layer in (VIA1, MET2):
        top.shapes(layout.find_layer(*layer)).clear()
    with pytest.raises(CheckError, match="not on VSS through metal|reaches VSS"):
        vss.check(write(layout, tmp_path / "no_mesh.gds"))
