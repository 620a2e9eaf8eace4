import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import parts  # noqa: E402


def draw(block, folder):
    path = folder / f"{block}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(path)], check=True,
                   capture_output=True)
    return path


def pins(cell):
    """Each pin label's text with the pin shape under it, as {text: [(x0, y0, x1, y1)]}."""
    found = {}
    for label in cell.labels:
        if label.texttype != 16:
            continue
        x, y = label.origin
        for polygon in cell.get_polygons(layer=label.layer, datatype=16):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= x <= x1 and y0 <= y <= y1:
                found.setdefault(label.text, []).append((x0, y0, x1, y1))
    return found


DRAWN = ("sense", "pump", "cout", "phase_gen")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {block: draw(block, folder) for block in DRAWN}


@pytest.fixture(scope="module")
def blocks(gds):
    return {block: gdstk.read_gds(str(path)).top_level()[0] for block, path in gds.items()}


def thick_oxide_enclosure_errors(path):
    """Edges where the thick-oxide marker (75/20) encloses a diffusion or tap that it touches by
    less than 0.18 um, the kit's hvdifftap.22 in its periphery rules, as KLayout measures it."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    marker = region(*parts.HVI)
    marked = (region(*parts.DIFF) + region(*parts.TAP)).interacting(marker)
    errors = marker.enclosing_check(marked, round(0.18 / layout.dbu))
    to_um = kdb.CplxTrans(layout.dbu)
    return [edge_pair.transformed(to_um).bbox().center() for edge_pair in errors.each()]


def test_bottom_plate_pins_abut(blocks):
    """The phase generator's BOT pins end on its east edge where the pump's start on its west edge."""
    pump, phase_gen = blocks["pump"], blocks["phase_gen"]
    (pump_west, _), _ = pump.bounding_box()
    _, (phase_gen_east, _) = phase_gen.bounding_box()
    for net, centre in (("BOTA", parts.BOT_PIN_Y), ("BOTB", -parts.BOT_PIN_Y)):
        (left,) = pins(pump)[net]
        (right,) = pins(phase_gen)[net]
        assert left[0] == pytest.approx(pump_west)
        assert right[2] == pytest.approx(phase_gen_east)
        for x0, y0, x1, y1 in (left, right):
            assert (y0 + y1) / 2 == pytest.approx(centre)
            assert y1 - y0 == pytest.approx(parts.BOT_PIN_WIDTH)


def test_mim_top_plate_is_a_mesh():
    """A plate's met4 covers under a third of its capm, so the extraction's overlap stays small."""
    drawing = parts.Drawing("plate")
    drawing.mim(0.0, 0.0, 100.0, 100.0)
    met4 = gdstk.boolean(drawing.cell.get_polygons(layer=parts.MET4[0], datatype=parts.MET4[1]), [], "or")
    covered = sum(polygon.area() for polygon in met4)
    assert 0.1 * 100 * 100 < covered < 0.33 * 100 * 100


@pytest.mark.parametrize("block", DRAWN)
def test_thick_oxide_marker_encloses_its_taps(gds, block):
    """No diffusion or tap under a block's thick-oxide marker comes within 0.18 um of its edge."""
    assert thick_oxide_enclosure_errors(gds[block]) == []


def test_enclosure_check_finds_a_tap_at_the_marker_edge(tmp_path):
    """A tap ring whose implant sets the marker's edge, 0.125 um out, is found on all four sides."""
    drawing = parts.Drawing("edge")
    drawing.tap_ring(0.0, 0.0, 10.0, 10.0, parts.PSDM)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.box(parts.HVI, x0, y0, x1, y1)
    path = tmp_path / "edge.gds"
    drawing.write(str(path), "edge")
    assert len(thick_oxide_enclosure_errors(path)) == 4
