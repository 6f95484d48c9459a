# ------------------------------------------------------------------------------
# build.py  writes the GDS and SPICE of every leaf cell into one folder
# ------------------------------------------------------------------------------

import os

from . import cells, netlist, sizes
from .layout import cell
from .layout.canvas import new_layout

WRITERS = {**cell.WRITERS, "dac_cell": cell.draw}


def build(sizes_path, out, names=None):
    """Read the sizes, describe each cell, and write NAME.gds and NAME.spice.

    Every view is made in memory first; nothing is written if any fails.
    """
    table = sizes.load(sizes_path)
    names = names or list(WRITERS)
    views = {}
    for name in names:
        description = cells.CELLS[name](table)
        layout = new_layout()
        WRITERS[name](description, layout)
        views[name] = (layout, netlist.subckt(description, f"dacgen from {sizes_path}"))
    os.makedirs(out, exist_ok=True)
    for name, (layout, spice) in views.items():
        layout.write(os.path.join(out, f"{name}.gds"))
        with open(os.path.join(out, f"{name}.spice"), "w") as handle:
            handle.write(spice)
    return sorted(views)
