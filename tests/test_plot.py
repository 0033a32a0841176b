# ------------------------------------------------------------------------------
# test_plot.py    tests of the GDS to PNG renderer
# ------------------------------------------------------------------------------

import random
import struct

import klayout.db as db
import klayout.lay as lay
import pytest

from hokvane.layout import plot, tech


@pytest.fixture
def small_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("plot_probe")
    cell.shapes(layout.layer(*tech.METAL1)).insert(db.Box(0, 0, 4000, 2000))
    cell.shapes(layout.layer(*tech.METAL1TXT)).insert(db.Text("VDD", 1000, 1000))
    path = tmp_path / "plot_probe.gds"
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_small_cell_renders_at_asked_width(small_gds, tmp_path):
    out = tmp_path / "img" / "plot_probe.png"
    name, width, height = plot.render(str(small_gds), str(out), width=320)
    assert (name, width, height) == ("plot_probe", 4.0, 2.0)

    columns, rows = png_size(out)
    assert columns == 320
    assert rows > 0

    image = lay.PixelBuffer.read_png(str(out))
    background = image.pixel(0, 0)
    assert any(image.pixel(x, rows // 2) != background for x in range(columns))


def test_same_gds_gives_same_bytes(small_gds, tmp_path):
    first = tmp_path / "first.png"
    second = tmp_path / "second.png"
    plot.render(str(small_gds), str(first), width=200)
    plot.render(str(small_gds), str(second), width=200)
    assert first.read_bytes() == second.read_bytes()


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    with pytest.raises(plot.PlotError):
        plot.render(str(missing), str(tmp_path / "absent.png"))
    assert plot.main([str(missing), "--out", str(tmp_path / "absent.png")]) != 0
    assert not (tmp_path / "absent.png").exists()


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(plot.PlotError):
        plot.render(str(garbled), str(tmp_path / "garbled.png"))
    assert plot.main([str(garbled), "--out", str(tmp_path / "garbled.png")]) != 0


def test_layout_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    with pytest.raises(plot.PlotError, match="no top cell"):
        plot.render(str(empty), str(tmp_path / "empty.png"))
