# ------------------------------------------------------------------------------
# test_picture.py  the layout picture script
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from dacgen.views import picture

ROOT = Path(__file__).parent.parent


def test_picture_keeps_the_cell_aspect(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("wide")
    top.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, 40, 10))
    gds = tmp_path / "wide.gds"
    layout.write(str(gds))
    png = tmp_path / "wide.png"
    assert picture.main([str(gds), str(png), "--width", "200"]) == 0
    image = png.read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")
    assert (width, height) == (200, 50)


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "out.png")]) == 1
    assert "picture:" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
