import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from skarv import magic, template
from skarv.draw import layer_of
from skarv.template import nm
from skarv.template_check import check, site_violations

CELLS = sorted(path.stem for path in Path("layout").glob("skv_*.py"))
BASE = "skv_fill_2"


@pytest.fixture(scope="session", autouse=True)
def built():
    """The cells that have a layout script, built as make builds them. pytest runs ahead of the build in 'make test'."""
    targets = [f"build/{kind}/{cell}.{kind}" for cell in CELLS for kind in ("gds", "lef")]
    result = subprocess.run(["make", *targets], capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, f"make failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"


def test_there_are_cells():
    assert BASE in CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_cell_keeps_template(cell):
    found = check(cell, f"build/gds/{cell}.gds", f"build/lef/{cell}.lef")
    assert found == [], "\n".join(found)


def test_site_lef():
    assert site_violations("lef/skv_site.lef") == []


def test_site_lef_of_another_height(tmp_path):
    path = tmp_path / "site.lef"
    path.write_text(Path("lef/skv_site.lef").read_text().replace("BY 10.08", "BY 10.09"))
    assert any("has SIZE" in line for line in site_violations(path))


def test_site_lef_missing(tmp_path):
    assert site_violations(tmp_path / "site.lef")


def test_track_file():
    text = Path("block/skv_tracks.tcl").read_text()
    found = {layer: (float(x), float(y)) for layer, x, y in
             re.findall(r"^make_tracks (\S+) -x_offset 0 -x_pitch (\S+) -y_offset 0 -y_pitch (\S+)$", text, re.M)}
    pitch = (template.PIN_PITCH, template.TRACK_PITCH)
    assert found == {layer: pitch for layer in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]}


# cases made from the filler


class Variant:
    """The filler's GDS, changed and written anew, with a LEF that Magic writes from it."""

    def __init__(self, tmp_path):
        self.folder = tmp_path
        self.layout = db.Layout()
        self.layout.read(f"build/gds/{BASE}.gds")
        self.top = self.layout.cell(BASE)
        self.pins = []

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer_of(layer)))

    def add(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def cut(self, layer, left, bottom, right, top):
        region = db.Region(self.shapes(layer)) - db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
        self.shapes(layer).clear()
        self.shapes(layer).insert(region)

    def move(self, layer, above, dy):
        """Move every shape and label of the layer whose centre lies above y = above by dy."""
        for purpose in ("", ".pin", ".text"):
            for shape in list(self.shapes(layer + purpose).each()):
                if shape.bbox().center().y > nm(above):
                    shape.transform(db.Trans(0, nm(dy)))

    def pin(self, net, x, bottom, top, width=0.20):
        self.add("Metal2", x - width / 2, bottom, x + width / 2, top)
        self.add("Metal2.pin", x - width / 2, bottom, x + width / 2, top)
        self.shapes("Metal2.text").insert(db.Text(net, nm(x), nm((bottom + top) / 2)))
        self.pins.append(net)

    def check(self):
        gds, lef, schematic = (self.folder / f"{BASE}.{suffix}" for suffix in ("gds", "lef", "spice"))
        self.top.write(str(gds))
        schematic.write_text(f"* case\n.subckt {BASE} {' '.join(self.pins)} VDD VSS VBN\n.ends {BASE}\n")
        magic.lef(BASE, gds, lef, schematic)
        return check(BASE, gds, lef)


def has(found, phrase):
    return any(phrase in line for line in found)


@pytest.fixture
def variant(tmp_path):
    return Variant(tmp_path)


def test_unchanged_filler_passes(variant):
    assert variant.check() == []


def test_pin_on_track_passes(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    assert variant.check() == []


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_pin_off_track_fails(variant, offset):
    variant.pin("A", template.PIN_PITCH + offset, 2.00, 3.04)
    assert has(variant.check(), "off the pin columns")


def test_pin_on_the_side_fails(variant):
    variant.pin("A", 2 * template.PIN_PITCH, 2.00, 3.04)
    assert has(variant.check(), "off the pin columns")


def test_pin_crossing_two_free_tracks_fails(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.03)
    assert has(variant.check(), "crosses 2 free Metal3 tracks")


@pytest.mark.parametrize("bottom, blocked", [(3.25, False), (3.245, True)])
def test_metal3_near_a_track(variant, bottom, blocked):
    # Metal3 whose lower edge lies 0.21 um (free) or 0.205 um (blocked) above the wire on the track at 2.94
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.add("Metal3", 0.30, bottom, 0.66, bottom + 0.40)
    assert has(variant.check(), "crosses 2 free Metal3 tracks") == blocked


@pytest.mark.parametrize("bottom, top", [(0.74, 0.95), (0.73, 0.94)])
def test_vbn_too_wide_fails(variant, bottom, top):
    variant.add("Metal3", 0, bottom, 2 * template.SITE_WIDTH, top)
    assert has(variant.check(), "Metal3 meets the side")


def test_vbn_too_narrow_fails(variant):
    variant.cut("Metal3", 0, 0.93, 2 * template.SITE_WIDTH, 0.94)
    assert has(variant.check(), "the VBN line does not cover")


@pytest.mark.parametrize("dy", [0.01, -0.01])
def test_rail_moved_off_fails(variant, dy):
    variant.move("Metal1", template.CELL_HEIGHT / 2, dy)
    assert has(variant.check(), "the VDD rail does not cover")


def test_substrate_tap_row_with_a_gap_fails(variant):
    variant.cut("Activ", 0.40, -0.15, 0.56, 0.15)
    assert has(variant.check(), "the substrate tap row does not cover")


def test_missing_tap_contact_fails(variant):
    variant.cut("Cont", 0.60, 9.90, 0.80, 10.20)
    assert has(variant.check(), "the VDD tap row lacks contacts at x 0.720")


@pytest.mark.parametrize("layer, bottom", [("NWell", 6.29), ("pSD", 6.59)])
def test_well_edge_off_height_fails(variant, layer, bottom):
    variant.add(layer, -0.24, bottom, 2 * template.SITE_WIDTH + 0.24, bottom + 0.01)
    assert has(variant.check(), f"{layer} meets the side")


@pytest.mark.parametrize("bottom, outside", [(0.60, False), (0.595, True)])
def test_nmos_activ_near_the_tap_row(variant, bottom, outside):
    variant.add("Activ", 0.20, bottom, 0.76, bottom + 1.0)
    assert has(variant.check(), "outside the NMOS and PMOS device regions") == outside


@pytest.mark.parametrize("left, outside", [(0.12, False), (0.115, True)])
def test_activ_near_the_side(variant, left, outside):
    variant.add("Activ", left, 7.0, 0.76, 8.0)
    assert has(variant.check(), "outside the NMOS and PMOS device regions") == outside


def test_missing_gds_fails():
    assert has(check(BASE, "build/gds/nothing.gds", f"build/lef/{BASE}.lef"), "missing")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(Path(f"build/gds/{BASE}.gds").read_bytes()[:300] + b"\x00\x17garbage")
    assert has(check(BASE, path, f"build/lef/{BASE}.lef"), "no readable GDS")


def test_gds_of_another_cell_fails():
    assert has(check("skv_other", f"build/gds/{BASE}.gds", f"build/lef/{BASE}.lef"), "holds no cell skv_other")


def test_missing_lef_fails():
    assert has(check(BASE, f"build/gds/{BASE}.gds", "build/lef/nothing.lef"), "missing")


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "garbled.lef"
    text = Path(f"build/lef/{BASE}.lef").read_text()
    path.write_text(text[:len(text) // 2])
    assert has(check(BASE, f"build/gds/{BASE}.gds", path), "is cut off or is not LEF")


@pytest.mark.parametrize("old, new, phrase", [
    ("SIZE 0.960 BY", "SIZE 1.440 BY", "LEF SIZE is 1.440 BY 10.080"),
    ("SITE skv_cml", "SITE CoreSite", "LEF SITE is CoreSite"),
    ("CLASS CORE ;", "CLASS BLOCK ;", "LEF CLASS is BLOCK"),
    ("SYMMETRY X Y", "SYMMETRY X", "LEF SYMMETRY is X"),
    ("USE GROUND", "USE SIGNAL", "LEF PIN VSS has USE SIGNAL"),
    ("PIN VBN", "PIN VBX", "the GDS label VBN has no LEF PIN"),
    ("RECT 0.000 0.740", "RECT 0.000 0.700", "off the GDS metal"),
])
def test_lef_unlike_the_gds_fails(tmp_path, old, new, phrase):
    text = Path(f"build/lef/{BASE}.lef").read_text()
    assert old in text
    path = tmp_path / f"{BASE}.lef"
    path.write_text(text.replace(old, new).replace("END VBN", "END VBX") if "VBX" in new else text.replace(old, new))
    assert has(check(BASE, f"build/gds/{BASE}.gds", path), phrase)
