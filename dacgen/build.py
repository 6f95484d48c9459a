# ------------------------------------------------------------------------------
# build.py  writes the GDS and SPICE of every cell into one folder
# ------------------------------------------------------------------------------

import os

from . import cells, decoder, gates, netlist, sizes
from .place import array, core, matrix, reference, switchrows
from .place import decoder as decoder_layout
from .layout import bias, cell, dummy, gates as gate_layout, site, switch, tiler
from .layout.cell import pins as drawn_pins
from .layout.canvas import Box, new_layout

WRITERS = {**cell.WRITERS, "dac_lowsite": site.draw, "dac_dummy": dummy.draw,
           "dac_dummy_unit": dummy.draw, "dac_cell": cell.draw, "dac_copy": site.draw, "dac_refsite": site.draw,
           "dac_biasgen": bias.draw, "dac_switch_unary": switch.draw, "dac_switch_bin2": switch.draw,
           "dac_switch_bin1": switch.draw, switchrows.LOAD: switch.draw,
           **{name: gate_layout.draw for name in gates.GATES}}
DESCRIPTIONS = {**cells.CELLS, switchrows.LOAD: switchrows.dac_clkload, **gates.GATES}
MATRIX_MASTERS = ("dac_site", "dac_lowsite", "dac_dummy", "dac_dummy_unit")
ROWS_MASTERS = ("dac_switch", "dac_switch_unary", "dac_switch_bin2", "dac_switch_bin1",
                switchrows.LOAD, switchrows.COLUMN_BUFFER, switchrows.ROOT_BUFFER)


def bounding_box(drawn):
    box = drawn.dbbox()
    return Box(box.left, box.bottom, box.right, box.top)


def matrix_placement(table, layout=None):
    """The matrix placement, its masters drawn into layout (a scratch one if none)."""
    layout = new_layout() if layout is None else layout
    drawn = {name: WRITERS[name](cells.CELLS[name](table), layout) for name in MATRIX_MASTERS}
    footprints = {name: bounding_box(master) for name, master in drawn.items()}
    return matrix.place(table, footprints), drawn


def rows_placement(table, layout=None):
    """The switch-row placement under the matrix, its masters drawn into layout."""
    layout = new_layout() if layout is None else layout
    block, _ = matrix_placement(table)
    masters = {name: DESCRIPTIONS[name](table) for name in ROWS_MASTERS}
    drawn = {name: WRITERS[name](master, layout) for name, master in masters.items()}
    shapes = {name: switchrows.shape(layout, master) for name, master in drawn.items()}
    return switchrows.place(table, block, shapes, masters), drawn


def array_placement(table, layout=None):
    """dac_array: matrix, rows and decoder as drawn cells, and the placement that joins them."""
    layout = new_layout() if layout is None else layout
    block, drawn = matrix_placement(table, layout)
    matrix_cell = tiler.draw(block, layout, WRITERS, drawn)
    rows, drawn = rows_placement(table, layout)
    rows_cell = tiler.draw(rows, layout, WRITERS, drawn)
    decoder_block, drawn = decoder_placement(table, layout)
    decoder_cell = tiler.draw(decoder_block, layout, WRITERS, drawn)
    targets = decoder_layout.read_destinations(block)
    placed = array.place(block, rows, decoder_block, bounding_box(matrix_cell), bounding_box(rows_cell),
                         bounding_box(decoder_cell), targets)
    return placed, {"dac_matrix": matrix_cell, "dac_switchrows": rows_cell, "dac_decoder": decoder_cell}


def decoder_placement(table, layout=None):
    """dac_decoder in the x of the switch rows, its outputs in the order of their D pins."""
    layout = new_layout() if layout is None else layout
    description = decoder.dac_decoder(table)
    drawn = {master.name: WRITERS[master.name](master, layout) for master in decoder.masters(description)}
    shapes = {name: decoder_layout.gate_shape(layout, master) for name, master in drawn.items()}
    block, _ = matrix_placement(table)
    rows, _ = rows_placement(table)
    positions = decoder_layout.output_positions(rows, decoder_layout.read_destinations(block))
    return decoder_layout.place(description, shapes, positions), drawn


def reference_placement(table, layout=None):
    """The reference and copy units in the matrix's frame."""
    layout = new_layout() if layout is None else layout
    drawn = {name: layout.cell(name) if layout.has_cell(name) else WRITERS[name](cells.CELLS[name](table), layout)
             for name in reference.MASTERS}
    footprints = {name: bounding_box(master) for name, master in drawn.items()}
    return reference.place(table, footprints), drawn


def core_placement(table, layout=None):
    """dac10_core: dac_array, the reference and the bias generator in one placement."""
    layout = new_layout() if layout is None else layout
    placed_array, drawn = array_placement(table, layout)
    array_cell = tiler.draw(placed_array, layout, WRITERS, drawn)
    placed_reference, drawn = reference_placement(table, layout)
    reference_cell = tiler.draw(placed_reference, layout, WRITERS, drawn)
    biasgen = cells.dac_biasgen(table)
    biasgen_cell = WRITERS[biasgen.name](biasgen, layout)
    pins = {name: boxes[0][1] for name, boxes in drawn_pins(layout, biasgen_cell).items()}
    placed = core.place(placed_array, placed_reference, biasgen, bounding_box(array_cell),
                        bounding_box(reference_cell), bounding_box(biasgen_cell), pins)
    return placed, {"dac_array": array_cell, "dac_reference": reference_cell, biasgen.name: biasgen_cell}


def block_views(placement, table, layout, source):
    """A block's placement, then its GDS and subcircuit from that placement alone."""
    block, drawn = placement(table, layout)
    tiler.draw(block, layout, WRITERS, drawn)
    return netlist.placement_subckt(block, source)


BLOCKS = {"dac_matrix": matrix_placement, "dac_switchrows": rows_placement, "dac_array": array_placement,
          "dac_decoder": decoder_placement, "dac_reference": reference_placement,
          "dac10_core": core_placement}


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
            spice = block_views(BLOCKS[name], table, layout, source)
        else:
            description = DESCRIPTIONS[name](table)
            WRITERS[name](description, layout)
            spice = netlist.subckt(description, source)
        views[name] = (layout, spice)
    os.makedirs(out, exist_ok=True)
    for name, (layout, spice) in views.items():
        layout.write(os.path.join(out, f"{name}.gds"))
        with open(os.path.join(out, f"{name}.spice"), "w") as handle:
            handle.write(spice)
    return sorted(views)
