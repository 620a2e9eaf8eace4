import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import parts  # noqa: E402


def draw(block, folder):
    path = folder / f"{block}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(path)], check=True,
                   capture_output=True)
    return gdstk.read_gds(str(path)).top_level()[0]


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


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {block: draw(block, folder) for block in ("pump", "phase_gen")}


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
