# ------------------------------------------------------------------------------
# test_bias_layout.py  pins, n-wells and checks of the dac_biasgen layout
# ------------------------------------------------------------------------------

import dataclasses

import klayout.db as kdb
import pytest

from dacgen import cells
from dacgen.layout import bias
from dacgen.layout.canvas import LayoutError, new_layout
from dacgen.layout.cell import pins
from dacgen.layout.tech import (BOUNDARY, DIFF, LABEL, LI1, LICON, LVTN, MCON, MET1, MET2, MET3,
                                NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2)

TOP = {"VB": 0.3, "NSR": 0.3, "PG": 0.3}
BOTTOM = {"VCAS": 0.3, "AVDD": 1.0, "DVDD": 1.0, "VSS": 1.0}


@pytest.fixture
def description(table):
    return cells.dac_biasgen(table)


@pytest.fixture
def drawn(description, tmp_path):
    """The cell as read back from its GDS."""
    path = str(tmp_path / "dac_biasgen.gds")
    layout = new_layout()
    bias.draw(description, layout)
    layout.write(path)
    read = kdb.Layout()
    read.read(path)
    return read, read.top_cell()


def _region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))


# ------------------------------------------------------------------------------
# Outline and pins
# ------------------------------------------------------------------------------

def test_outline_is_compact(drawn):
    layout, cell = drawn
    outline = _region(layout, cell, BOUNDARY).bbox().to_dtype(layout.dbu)
    assert outline == cell.dbbox()
    assert outline.width() <= 60 and outline.height() <= 40


def test_pins_sit_on_their_edges(drawn):
    layout, cell = drawn
    outline = cell.dbbox()
    found = pins(layout, cell)
    assert set(found) == set(TOP) | set(BOTTOM)
    for name, width in {**TOP, **BOTTOM}.items():
        (metal, box), = found[name]
        assert metal == MET2 and box.width >= width - 1e-9, name
        if name in TOP:
            assert box.y2 == pytest.approx(outline.top), name
        else:
            assert box.y1 == pytest.approx(outline.bottom), name


# ------------------------------------------------------------------------------
# N-wells
# ------------------------------------------------------------------------------

def _wells(layout, cell):
    """{well net: sorted [(gate net, LVT)]} of every merged n-well piece, nets from the met2 labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in
             (("nwell", NWELL), ("tap", TAP), ("nsdm", NSDM), ("poly", POLY), ("licon", LICON),
              ("li1", LI1), ("mcon", MCON), ("met1", MET1), ("via1", VIA1), ("met2", MET2),
              ("via2", VIA2), ("met3", MET3))}
    ntap = layer["tap"] & layer["nsdm"]
    l2n.register(ntap, "ntap")
    labels = l2n.make_text_layer(layout.layer(*LABEL[MET2]), "met2_labels")
    chain = [layer["nwell"], ntap] + [layer[name] for name in
                                      ("licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3")]
    for conductor in chain + [layer["poly"]]:
        l2n.connect(conductor)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layer["poly"], layer["licon"])
    l2n.connect(layer["met2"], labels)
    l2n.extract_netlist()

    gates = _region(layout, cell, POLY) & _region(layout, cell, DIFF) & _region(layout, cell, PSDM)
    lvt = _region(layout, cell, LVTN)
    wells = {}
    for piece in _region(layout, cell, NWELL).merged().each():
        inside = gates & kdb.Region(piece)
        well = l2n.probe_net(layer["nwell"], piece.bbox().center()).name
        wells[well] = sorted((l2n.probe_net(layer["poly"], gate.bbox().center()).name or "",
                              (kdb.Region(gate) - lvt).is_empty())
                             for gate in inside.each())
    return wells


def test_three_wells_each_on_its_own_net(drawn):
    layout, cell = drawn
    assert _region(layout, cell, NWELL).merged().count() == 3
    assert _wells(layout, cell) == {"AVDD": [("PG", False), ("PG", False)],
                                    "DVDD": [("VCAS", True)],
                                    "VCAS": [("", True)]}


# ------------------------------------------------------------------------------
# Faults in the description
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, says", [(cells.PMOS, "MPH is a 'pfet_01v8'"),
                                        ("pfet_01v8_hvt", "unknown device kind 'pfet_01v8_hvt'")])
def test_wrong_or_unknown_kind_fails(description, kind, says):
    description.devices = [dataclasses.replace(d, kind=kind) if d.name == "MPH" else d
                           for d in description.devices]
    with pytest.raises(LayoutError, match=says):
        bias.draw(description, new_layout())
