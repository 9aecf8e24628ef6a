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
WIDTH = 2 * template.SITE_WIDTH
HEIGHT = template.CELL_HEIGHT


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


def test_track_file():
    text = Path("block/skv_tracks.tcl").read_text()
    found = {layer: (float(x), float(y)) for layer, x, y in
             re.findall(r"^make_tracks (\S+) -x_offset 0 -x_pitch (\S+) -y_offset 0 -y_pitch (\S+)$", text, re.M)}
    pitch = (template.PIN_PITCH, template.TRACK_PITCH)
    assert found == {layer: pitch for layer in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]}


def has(found, phrase):
    return any(phrase in line for line in found)


# site

def test_site_lef():
    assert site_violations("lef/skv_site.lef") == []


@pytest.mark.parametrize("old, new, phrase", [
    ("BY 10.08", "BY 10.085", "has SIZE 0.48 BY 10.085"),
    ("SIZE 0.48", "SIZE 0.485", "has SIZE 0.485 BY 10.08"),
    ("SIZE 0.48 BY 10.08", "SIZE 0.48 BY x", "has an unreadable SIZE"),
    ("CLASS CORE", "CLASS PAD", "has CLASS PAD"),
    ("SYMMETRY X Y", "SYMMETRY X", "has SYMMETRY X,"),
    ("SITE skv_cml", "SITE nokit_site", "defines no SITE skv_cml"),
])
def test_site_lef_off_the_template(tmp_path, old, new, phrase):
    text = Path("lef/skv_site.lef").read_text()
    assert old in text
    path = tmp_path / "site.lef"
    path.write_text(text.replace(old, new))
    found = site_violations(path)
    assert has(found, phrase), found


def test_site_lef_missing(tmp_path):
    assert has(site_violations(tmp_path / "site.lef"), "missing")


# cases made from the filler

class Variant:
    """The filler's GDS, changed and written anew. The check does not compare the LEF with the GDS, so the filler's
    own LEF goes with every case unless a LEF is given, because Magic refuses to write one for a cell that lacks a
    port label."""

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

    def boundary(self, left, bottom, right, top):
        self.shapes(f"{template.BOUNDARY_LAYER}.boundary").clear()
        self.add(f"{template.BOUNDARY_LAYER}.boundary", left, bottom, right, top)

    def label(self, net, layer, x, y):
        self.shapes(f"{layer}.text").insert(db.Text(net, nm(x), nm(y)))

    def relabel(self, net, layer, to_layer=None):
        """Take the net's label off the layer, and put it on to_layer at the same place if given."""
        for shape in list(self.shapes(f"{layer}.text").each()):
            if shape.text_string == net:
                if to_layer:
                    self.shapes(f"{to_layer}.text").insert(shape.text)
                self.shapes(f"{layer}.text").erase(shape)

    def pin(self, net, x, bottom, top, width=0.20, layer=template.PIN_LAYER, label=None):
        self.add(layer, x - width / 2, bottom, x + width / 2, top)
        self.add(f"{layer}.pin", x - width / 2, bottom, x + width / 2, top)
        self.label(net, layer, *(label or (x, (bottom + top) / 2)))
        self.pins.append(net)

    def write(self):
        gds = self.folder / f"{BASE}.gds"
        self.top.write(str(gds))
        return gds

    def abstract(self):
        """A LEF that Magic writes from the changed GDS."""
        gds, lef, schematic = (self.folder / f"{BASE}.{suffix}" for suffix in ("gds", "lef", "spice"))
        self.write()
        schematic.write_text(f"* case\n.subckt {BASE} {' '.join(self.pins)} VDD VSS VBN\n.ends {BASE}\n")
        magic.lef(BASE, gds, lef, schematic)
        return lef

    def check(self, lef=None):
        gds = self.write()
        return check(BASE, gds, lef or f"build/lef/{BASE}.lef")


@pytest.fixture
def variant(tmp_path):
    return Variant(tmp_path)


def test_unchanged_filler_passes(variant):
    assert variant.check() == []


# size

def test_no_boundary_fails(variant):
    variant.shapes(f"{template.BOUNDARY_LAYER}.boundary").clear()
    assert has(variant.check(), "no prBoundary")


@pytest.mark.parametrize("dx, dy", [(0.005, 0), (0, 0.005), (-0.005, 0), (0, -0.005)])
def test_boundary_off_the_origin_fails(variant, dx, dy):
    variant.boundary(dx, dy, WIDTH + dx, HEIGHT + dy)
    assert has(variant.check(), "not at the origin")


@pytest.mark.parametrize("width", [WIDTH - 0.005, WIDTH + 0.005])
def test_width_off_the_sites_fails(variant, width):
    variant.boundary(0, 0, width, HEIGHT)
    assert has(variant.check(), f"the width {width:.3f} is no whole number of 0.48 um sites")


@pytest.mark.parametrize("height", [HEIGHT - 0.005, HEIGHT + 0.005])
def test_other_height_fails(variant, height):
    variant.boundary(0, 0, WIDTH, height)
    assert has(variant.check(), f"the height {height:.3f} is not 10.08")


# rails and bias line

def at_both_sides(found, layer):
    return has(found, f"{layer} meets the side at x 0.000") and has(found, f"{layer} meets the side at x 0.959")


@pytest.mark.parametrize("bottom, top", [(0.74, 0.945), (0.735, 0.94)])
def test_vbn_too_wide_fails(variant, bottom, top):
    variant.add("Metal3", 0, bottom, WIDTH, top)
    assert at_both_sides(variant.check(), "Metal3")


@pytest.mark.parametrize("bottom", [0.74, 0.935])
def test_vbn_too_narrow_fails(variant, bottom):
    variant.cut("Metal3", 0.40, bottom, 0.56, bottom + 0.005)
    assert has(variant.check(), "the VBN line does not cover")


@pytest.mark.parametrize("dy", [0.005, -0.005])
def test_rail_moved_off_fails(variant, dy):
    variant.move("Metal1", HEIGHT / 2, dy)
    found = variant.check()
    assert has(found, "the VDD rail does not cover") and at_both_sides(found, "Metal1")


@pytest.mark.parametrize("net, bottom", [("VSS", -0.24), ("VSS", 0.235), ("VDD", 9.84), ("VDD", 10.315)])
def test_rail_with_a_notch_fails(variant, net, bottom):
    variant.cut("Metal1", 0.40, bottom, 0.56, bottom + 0.005)
    assert has(variant.check(), f"the {net} rail does not cover")


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3"])
@pytest.mark.parametrize("left, right, side", [(0, 0.20, "0.000"), (0.76, WIDTH, "0.959")])
def test_metal_at_the_side_fails(variant, layer, left, right, side):
    variant.add(layer, left, 3.0, right, 3.2)
    assert has(variant.check(), f"{layer} meets the side at x {side}")


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3"])
def test_metal_near_the_side_passes(variant, layer):
    variant.add(layer, 0.005, 3.0, WIDTH - 0.005, 3.2)
    assert variant.check() == []


# labels and pin shapes

@pytest.mark.parametrize("net, layer", [("VDD", "Metal1"), ("VSS", "Metal1"), ("VBN", "Metal3")])
def test_missing_supply_label_fails(variant, net, layer):
    variant.relabel(net, layer)
    assert has(variant.check(), f"no {net} label on {layer}")


def test_bias_label_on_the_wrong_layer_fails(variant):
    variant.relabel("VBN", "Metal3", "Metal2")
    assert has(variant.check(), "the label VBN is on Metal2, not on Metal3")


def test_signal_label_on_the_wrong_layer_fails(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04, layer="Metal3")
    assert has(variant.check(), "the label A is on Metal3, not on Metal2")


@pytest.mark.parametrize("x, off", [(0.58, False), (0.585, True), (0.38, False), (0.375, True)])
def test_label_beside_its_pin(variant, x, off):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04, label=(x, 2.50))
    assert has(variant.check(), "lies on no Metal2 pin shape") == off


def test_pin_shape_with_a_notch_fails(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.cut("Metal2.pin", 0.575, 2.80, 0.58, 2.90)
    assert has(variant.check(), "the pin A is no Metal2 rectangle under its own metal")


def test_pin_shape_past_the_side_of_its_metal_fails(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.add("Metal2", 0.58, 2.40, 0.585, 2.60)
    variant.add("Metal2.pin", 0.58, 2.40, 0.585, 2.60)
    assert has(variant.check(), "the pin A is no Metal2 rectangle under its own metal")


def test_pin_shape_past_its_metal_fails(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.cut("Metal2", 0.38, 3.035, 0.58, 3.04)
    assert has(variant.check(), "the pin A is no Metal2 rectangle under its own metal")


# signal pins

def test_pin_on_track_passes(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    assert variant.check(variant.abstract()) == []


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_pin_off_track_fails(variant, offset):
    variant.pin("A", template.PIN_PITCH + offset, 2.00, 3.04)
    assert has(variant.check(), "off the pin columns")


@pytest.mark.parametrize("x", [0, WIDTH])
def test_pin_on_the_side_fails(variant, x):
    variant.pin("A", x, 2.00, 3.04)
    assert has(variant.check(), "off the pin columns")


@pytest.mark.parametrize("height, flat", [(0.20, True), (0.205, False)])
def test_pin_direction(variant, height, flat):
    variant.pin("A", template.PIN_PITCH, 2.00, 2.00 + height)
    assert has(variant.check(), "the pin A is not vertical") == flat


@pytest.mark.parametrize("bottom, past", [(0, False), (-0.005, True)])
def test_pin_at_the_bottom_edge(variant, bottom, past):
    variant.pin("A", template.PIN_PITCH, bottom, 2.00)
    assert has(variant.check(), "the pin A reaches past the bottom edge") == past


@pytest.mark.parametrize("top, past", [(HEIGHT, False), (HEIGHT + 0.005, True)])
def test_pin_at_the_top_edge(variant, top, past):
    variant.pin("A", template.PIN_PITCH, 8.00, top)
    assert has(variant.check(), "the pin A reaches past the top edge") == past


@pytest.mark.parametrize("bottom, top, short", [
    (2.00, 3.04, False),
    (2.005, 3.04, True),
    (2.00, 3.035, True),
])
def test_pin_ends_on_its_tracks(variant, bottom, top, short):
    # the tracks at 2.10, 2.52 and 2.94, whose wires span 2.00 to 3.04
    variant.pin("A", template.PIN_PITCH, bottom, top)
    assert has(variant.check(), "the pin A crosses 2 free Metal3 tracks") == short


@pytest.mark.parametrize("bottom, blocked", [(3.25, False), (3.245, True)])
def test_metal3_near_a_track(variant, bottom, blocked):
    # Metal3 whose lower edge lies 0.21 um (free) or 0.205 um (blocked) above the wire on the track at 2.94
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.add("Metal3", 0.30, bottom, 0.66, bottom + 0.40)
    assert has(variant.check(), "crosses 2 free Metal3 tracks") == blocked


@pytest.mark.parametrize("side, gap, near", [
    ("left", 0.22, False),
    ("left", 0.215, True),
    ("right", 0.22, False),
    ("right", 0.215, True),
])
def test_metal2_beside_a_pin(variant, side, gap, near):
    # the pin spans x 0.38 to 0.58
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    if side == "left":
        variant.add("Metal2", 0.02, 2.20, 0.38 - gap, 2.80)
    else:
        variant.add("Metal2", 0.58 + gap, 2.20, 0.94, 2.80)
    assert has(variant.check(), f"other Metal2 lies within 0.22 um of the {side} side of the pin A") == near


def test_metal2_past_the_end_of_a_pin_passes(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.add("Metal2", 0.02, 3.04, 0.30, 3.60)
    variant.add("Metal2", 0.66, 1.40, 0.94, 2.00)
    assert not has(variant.check(), "other Metal2")


def test_own_metal2_beside_a_pin_passes(variant):
    variant.pin("A", template.PIN_PITCH, 2.00, 3.04)
    variant.add("Metal2", 0.58, 2.40, 0.90, 2.60)
    assert not has(variant.check(), "other Metal2")


# tap rows

@pytest.mark.parametrize("bottom, top", [(-0.15, 0.15), (-0.15, -0.145), (0.145, 0.15)])
def test_substrate_tap_row_with_a_gap_fails(variant, bottom, top):
    variant.cut("Activ", 0.40, bottom, 0.56, top)
    assert has(variant.check(), "the substrate tap row does not cover Activ")


@pytest.mark.parametrize("bottom, top", [(9.58, 9.585), (10.575, 10.58)])
def test_well_tap_row_with_a_gap_fails(variant, bottom, top):
    variant.cut("Activ", 0.40, bottom, 0.56, top)
    assert has(variant.check(), "the well tap row does not cover Activ")


@pytest.mark.parametrize("y, row", [(HEIGHT, "VDD"), (0, "VSS")])
def test_missing_tap_contact_fails(variant, y, row):
    variant.cut("Cont", 0.60, y - 0.10, 0.80, y + 0.10)
    assert has(variant.check(), f"the {row} tap row lacks contacts at x 0.720")


def test_small_tap_contact_fails(variant):
    variant.cut("Cont", 0.795, -0.10, 0.80, 0.10)
    assert has(variant.check(), "the VSS tap row lacks contacts at x 0.720")


@pytest.mark.parametrize("bottom", [-0.30, 0.295])
def test_substrate_tap_implant_with_a_gap_fails(variant, bottom):
    variant.cut("pSD", 0.40, bottom, 0.56, bottom + 0.005)
    assert has(variant.check(), "pSD does not cover the substrate tap row")


@pytest.mark.parametrize("bottom, top, inside", [
    (9.30, 9.58, False),
    (9.30, 9.585, True),
    (10.58, 10.80, False),
    (10.575, 10.80, True),
])
def test_psd_near_the_well_tap_row(variant, bottom, top, inside):
    variant.add("pSD", 0.40, bottom, 0.56, top)
    assert has(variant.check(), "pSD reaches into the well tap row") == inside


# wells and implants at the sides

@pytest.mark.parametrize("layer, bottom, top", [
    ("NWell", 6.295, 6.30),
    ("NWell", 10.82, 10.825),
    ("pSD", 6.595, 6.60),
    ("pSD", 9.30, 9.305),
    ("pSD", 0.30, 0.305),
    ("pSD", -0.305, -0.30),
])
def test_well_edge_off_height_fails(variant, layer, bottom, top):
    variant.add(layer, -0.24, bottom, WIDTH + 0.24, top)
    assert at_both_sides(variant.check(), layer)


@pytest.mark.parametrize("layer, bottom, top", [("NWell", 6.30, 6.305), ("pSD", 9.295, 9.30)])
def test_well_edge_short_of_height_fails(variant, layer, bottom, top):
    variant.cut(layer, -0.24, bottom, WIDTH + 0.24, top)
    assert at_both_sides(variant.check(), layer)


# device regions

@pytest.mark.parametrize("bottom, top, outside", [
    (0.60, 1.60, False),
    (0.595, 1.60, True),
    (4.99, 5.99, False),
    (4.99, 5.995, True),
    (6.90, 8.00, False),
    (6.895, 8.00, True),
    (8.00, 9.00, False),
    (8.00, 9.005, True),
])
def test_activ_near_the_region_edges(variant, bottom, top, outside):
    variant.add("Activ", 0.20, bottom, 0.76, top)
    assert has(variant.check(), "outside the NMOS and PMOS device regions") == outside


@pytest.mark.parametrize("left, right, outside", [
    (0.12, 0.76, False),
    (0.115, 0.76, True),
    (0.20, WIDTH - 0.12, False),
    (0.20, WIDTH - 0.115, True),
])
def test_activ_near_the_side(variant, left, right, outside):
    variant.add("Activ", left, 7.0, right, 8.0)
    assert has(variant.check(), "outside the NMOS and PMOS device regions") == outside


@pytest.mark.parametrize("left, right, near", [
    (0.12, 0.50, False),
    (0.115, 0.50, True),
    (0.46, WIDTH - 0.12, False),
    (0.46, WIDTH - 0.115, True),
])
def test_gatpoly_near_the_side(variant, left, right, near):
    variant.add("GatPoly", left, 3.0, right, 3.5)
    assert has(variant.check(), "GatPoly lies within 0.12 um of the side") == near


# files that cannot be read

def test_missing_gds_fails():
    assert has(check(BASE, "build/gds/nothing.gds", f"build/lef/{BASE}.lef"), "missing build/gds/nothing.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(Path(f"build/gds/{BASE}.gds").read_bytes()[:300] + b"\x00\x17garbage")
    assert has(check(BASE, path, f"build/lef/{BASE}.lef"), "no readable GDS")


def test_gds_of_another_cell_fails():
    assert has(check("skv_other", f"build/gds/{BASE}.gds", f"build/lef/{BASE}.lef"), "holds no cell skv_other")


def test_missing_lef_fails():
    assert has(check(BASE, f"build/gds/{BASE}.gds", "build/lef/nothing.lef"), "missing build/lef/nothing.lef")


def test_cut_off_lef_fails(tmp_path):
    path = tmp_path / "garbled.lef"
    text = Path(f"build/lef/{BASE}.lef").read_text()
    path.write_text(text[:len(text) // 2])
    assert has(check(BASE, f"build/gds/{BASE}.gds", path), "is cut off or is not LEF")


@pytest.mark.parametrize("old, new, phrase", [
    ("RECT 0.000 0.740 0.960 0.940 ;", "RECT 0.000 0.740 0.960 ;", "a RECT of PIN VBN is malformed"),
    ("LAYER Metal3 ;", "LAYER Metal3 ;\n        POLYGON 0 0.74 0.96 0.74 0.96 0.94 ;", "POLYGON in PIN VBN is not read here"),
    ("END VBN", "END VBX", "PIN VBN ends as VBX"),
    ("END skv_fill_2", "END skv_fill_x", "MACRO skv_fill_2 ends as skv_fill_x"),
    ("SIZE 0.960 BY 10.080", "SIZE 0.960 10.080", "SIZE is malformed"),
])
def test_garbled_lef_fails(tmp_path, old, new, phrase):
    text = Path(f"build/lef/{BASE}.lef").read_text()
    assert old in text
    path = tmp_path / f"{BASE}.lef"
    path.write_text(text.replace(old, new))
    assert has(check(BASE, f"build/gds/{BASE}.gds", path), phrase)


def test_lef_without_end_library_fails(tmp_path):
    path = tmp_path / "open.lef"
    text = Path(f"build/lef/{BASE}.lef").read_text()
    assert text.rstrip().endswith("END LIBRARY")
    path.write_text(text.rstrip().removesuffix("END LIBRARY"))
    assert has(check(BASE, f"build/gds/{BASE}.gds", path), "does not end with END LIBRARY")


def test_lef_of_another_cell_fails():
    assert has(check("skv_fill_1", "build/gds/skv_fill_1.gds", f"build/lef/{BASE}.lef"), "holds no MACRO skv_fill_1")


# the abstract against the template

@pytest.mark.parametrize("old, new, phrase", [
    ("SITE skv_cml", "SITE nokit_site", "LEF SITE is nokit_site"),
    ("CLASS CORE ;", "CLASS BLOCK ;", "LEF CLASS is BLOCK"),
    ("SYMMETRY X Y", "SYMMETRY X", "LEF SYMMETRY is X,"),
    ("SIZE 0.960 BY", "SIZE 0.965 BY", "LEF SIZE is 0.965 wide"),
    ("SIZE 0.960 BY", "SIZE 0.955 BY", "LEF SIZE is 0.955 wide"),
    ("BY 10.080", "BY 10.085", "LEF SIZE is 10.085 high"),
    ("BY 10.080", "BY 10.075", "LEF SIZE is 10.075 high"),
    ("SIZE 0.960 BY 10.080 ;", "", "LEF SIZE is missing"),
])
def test_lef_off_the_template_fails(tmp_path, old, new, phrase):
    text = Path(f"build/lef/{BASE}.lef").read_text()
    assert old in text
    path = tmp_path / f"{BASE}.lef"
    path.write_text(text.replace(old, new))
    assert has(check(BASE, f"build/gds/{BASE}.gds", path), phrase)
