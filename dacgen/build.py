# ------------------------------------------------------------------------------
# build.py  writes the GDS and SPICE of every cell into one folder
# ------------------------------------------------------------------------------

import os

from . import cells, matrix, netlist, sizes
from .layout import cell, dummy, site, tiler
from .layout.canvas import Box, new_layout

WRITERS = {**cell.WRITERS, "dac_lowsite": site.draw, "dac_dummy": dummy.draw,
           "dac_dummy_unit": dummy.draw, "dac_cell": cell.draw}
MATRIX_MASTERS = ("dac_site", "dac_lowsite", "dac_dummy", "dac_dummy_unit")


def matrix_placement(table, layout=None):
    """The matrix placement, its masters drawn into layout (a scratch one if none)."""
    layout = new_layout() if layout is None else layout
    drawn = {name: WRITERS[name](cells.CELLS[name](table), layout) for name in MATRIX_MASTERS}
    footprints = {}
    for name, master in drawn.items():
        box = master.dbbox()
        footprints[name] = Box(box.left, box.bottom, box.right, box.top)
    return matrix.place(table, footprints), drawn


def matrix_views(table, layout, source):
    """The matrix placement, then its GDS and subcircuit from that placement alone."""
    block, drawn = matrix_placement(table, layout)
    tiler.draw(block, layout, WRITERS, drawn)
    return netlist.placement_subckt(block, source)


BLOCKS = {"dac_matrix": matrix_views}


def build(sizes_path, out, names=None):
    """Read the sizes, describe each cell, and write NAME.gds and NAME.spice.

    Every view is made in memory first; nothing is written if any fails.
    """
    table = sizes.load(sizes_path)
    names = names or list(WRITERS) + list(BLOCKS)
    source = f"dacgen from {sizes_path}"
    views = {}
    for name in names:
        layout = new_layout()
        if name in BLOCKS:
            spice = BLOCKS[name](table, layout, source)
        else:
            description = cells.CELLS[name](table)
            WRITERS[name](description, layout)
            spice = netlist.subckt(description, source)
        views[name] = (layout, spice)
    os.makedirs(out, exist_ok=True)
    for name, (layout, spice) in views.items():
        layout.write(os.path.join(out, f"{name}.gds"))
        with open(os.path.join(out, f"{name}.spice"), "w") as handle:
            handle.write(spice)
    return sorted(views)
