# ------------------------------------------------------------------------------
# gds.py  reading a layout for the own layout checks
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ..layout.tech import DIFF, LABEL, POLY


class CheckError(Exception):
    """A check that found a fault, or could not run; either way it fails."""


class Drawing:
    """The flattened layers of one top cell of a GDS file."""

    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such layout")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot read: {error}") from None
        if not self.layout.has_cell(top):
            raise CheckError(f"{path}: no top cell {top}")
        self.path = path
        self.top = self.layout.cell(top)
        if self.top.is_empty() or self.top.bbox().empty():
            raise CheckError(f"{path}: top cell {top} is empty")
        self.cache = {}

    def um(self, box):
        """A box as text in um."""
        box = box.to_dtype(self.layout.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"

    def region(self, layer, required=True):
        """The merged shapes of one (layer, datatype) under the top cell."""
        if layer in self.cache:
            return self.cache[layer]
        index = self.layout.find_layer(*layer)
        region = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
        if required and region.is_empty():
            raise CheckError(f"{self.path}: layer {layer[0]}/{layer[1]} is missing or empty")
        self.cache[layer] = region.merged()
        return self.cache[layer]

    def gates(self, region=None):
        """Gate areas: poly over diffusion, each gate its own polygon."""
        gates = self.region(POLY) & self.region(DIFF)
        return gates if region is None else gates & region

    def gates_of(self, names):
        """Gate areas of the devices inside instances of the named cells, at any depth."""
        found = kdb.Region()
        poly_index = self.layout.find_layer(*POLY)
        diff_index = self.layout.find_layer(*DIFF)
        if poly_index is None or diff_index is None:
            raise CheckError(f"{self.path}: no poly or diffusion layer")
        local = {}
        instances = self.top.begin_instances_rec()
        while not instances.at_end():
            cell = instances.inst_cell()
            if cell.name in names:
                if cell.name not in local:
                    local[cell.name] = (kdb.Region(cell.begin_shapes_rec(poly_index))
                                        & kdb.Region(cell.begin_shapes_rec(diff_index)))
                found.insert(local[cell.name].transformed(instances.trans() * instances.inst_trans()))
            instances.next()
        return found.merged()

    def label(self, text):
        """(metal layer, point) of a label in the top cell itself."""
        found = []
        for metal, label_layer in LABEL.items():
            index = self.layout.find_layer(*label_layer)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == text:
                    found.append((metal, shape.text.trans.disp))
        if not found:
            raise CheckError(f"{self.path}: no label {text} in the top cell")
        return found


def command(name, check, argv=None, top="dac_matrix", options=None):
    """The command line of one check: GDS [--top CELL]; prints what it found, exits 1 on a fault.

    options maps further option names to their defaults; each is passed to
    check as a keyword.
    """
    options = options or {}
    parser = argparse.ArgumentParser(prog=f"python3 -m dacgen.checks.{name}")
    parser.add_argument("gds")
    parser.add_argument("--top", default=top)
    for option, default in options.items():
        parser.add_argument(f"--{option}", default=default)
    args = parser.parse_args(argv)
    try:
        for line in check(args.gds, args.top, **{option: getattr(args, option) for option in options}):
            print(f"{name}: {line}")
    except CheckError as error:
        print(f"{name}: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"{name}: pass")
    return 0
