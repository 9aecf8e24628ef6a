import argparse
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from skarv import template
from skarv.draw import layer_of
from skarv.template import nm

SUPPLIES = {"VSS": (template.VSS_BOTTOM, template.VSS_TOP), "VDD": (template.VDD_BOTTOM, template.VDD_TOP)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Unreadable(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def span(low, high):
    return f"{um(low)}..{um(high)}"


# reading the layout

@dataclasses.dataclass
class Drawn:
    """The cell, flat, in nm: {layer name: Region}, and its top-level labels [(text, layer name, x, y)]."""

    regions: dict
    labels: list
    boundary: db.Box

    def region(self, name):
        return self.regions.get(name, db.Region())


def read_gds(path, cell):
    path = Path(path)
    if not path.exists():
        raise Unreadable(f"missing {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path} is no readable GDS: {str(error)[:160]}") from None
    if not layout.has_cell(cell):
        raise Unreadable(f"{path} holds no cell {cell}")
    top, scale = layout.cell(cell), db.ICplxTrans(layout.dbu / 0.001)
    wanted = ["Activ", "GatPoly", "Cont", "pSD", "NWell", *METALS]
    wanted += [f"{metal}.pin" for metal in METALS] + [f"{template.BOUNDARY_LAYER}.boundary"]
    regions, labels = {}, []
    for name in wanted:
        index = layout.find_layer(*layer_of(name))
        region = db.Region()
        if index is not None:
            region.insert(top.begin_shapes_rec(index), scale)
        regions[name] = region.merged()
    for metal in METALS:
        index = layout.find_layer(*layer_of(f"{metal}.text"))
        if index is None:
            continue
        for text in top.shapes(index).each(db.Shapes.STexts):
            point = scale * text.text_pos
            labels.append((text.text_string, metal, point.x, point.y))
    boundary = regions[f"{template.BOUNDARY_LAYER}.boundary"].bbox()
    return Drawn(regions, labels, boundary)


def profile(region, left, right, low=-10_000, high=30_000):
    """The y intervals that region covers across the whole strip left..right."""
    strip = db.Region(db.Box(left, low, right, high))
    covered = strip - (strip - region)
    return [(box.bottom, box.top) for box in sorted((piece.bbox() for piece in covered.each_merged()), key=lambda box: box.bottom)]


def covers(region, box):
    return (db.Region(box) - region).is_empty()


# the layout against the template

def gds_violations(drawn):
    found, box = [], drawn.boundary
    if box.empty():
        return ["no prBoundary (189/4), so the cell has no size"]
    width, height = box.width(), box.height()
    if box.left != 0 or box.bottom != 0:
        found.append(f"the boundary starts at ({um(box.left)}, {um(box.bottom)}), not at the origin")
    if width <= 0 or width % nm(template.SITE_WIDTH):
        found.append(f"the width {um(width)} is no whole number of {template.SITE_WIDTH:g} um sites")
    if height != nm(template.CELL_HEIGHT):
        found.append(f"the height {um(height)} is not {template.CELL_HEIGHT:g}")
    if found:
        return found
    sides = [(0, 1), (width - 1, width)]

    # rails and bias line
    bands = {"VSS": (template.RAIL_LAYER, *SUPPLIES["VSS"]), "VDD": (template.RAIL_LAYER, *SUPPLIES["VDD"]),
             "VBN": (template.VBN_LAYER, template.VBN_BOTTOM, template.VBN_TOP)}
    for net, (layer, bottom, top) in bands.items():
        if not covers(drawn.region(layer), db.Box(0, nm(bottom), width, nm(top))):
            found.append(f"the {net} {'rail' if net in SUPPLIES else 'line'} does not cover {layer} from y {bottom:.2f} to {top:.2f} across the cell")
    for layer in METALS[:3]:
        wanted = sorted((nm(bottom), nm(top)) for on, bottom, top in bands.values() if on == layer)
        for left, right in sides:
            seen = profile(drawn.region(layer), left, right)
            if seen != wanted:
                found.append(f"{layer} meets the side at x {um(left)} at y {', '.join(span(*one) for one in seen) or 'nowhere'}"
                             f", where the template has {', '.join(span(*one) for one in wanted) or 'nothing'}")

    # labels
    named = {}
    for text, layer, x, y in drawn.labels:
        named.setdefault(text, []).append((layer, x, y))
    for net, (layer, *_) in bands.items():
        if not any(on == layer for on, _, _ in named.get(net, [])):
            found.append(f"no {net} label on {layer}")
    for text, places in named.items():
        for layer, x, y in places:
            wanted = bands[text][0] if text in bands else template.PIN_LAYER
            pin = drawn.region(f"{layer}.pin").interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            if layer != wanted:
                found.append(f"the label {text} is on {layer}, not on {wanted}")
            elif pin.is_empty():
                found.append(f"the label {text} at ({um(x)}, {um(y)}) lies on no {layer} pin shape ({layer}.pin)")
            elif not covers(drawn.region(layer), pin.bbox()) or pin.count() != 1 or not next(pin.each()).is_box():
                found.append(f"the pin {text} is no {layer} rectangle under its own metal")
            elif text not in bands:
                found += signal_pin_violations(drawn, text, pin.bbox(), width)

    # tap rows
    for name, bottom, top in (("substrate", template.PTAP_ACTIV_BOTTOM, template.PTAP_ACTIV_TOP),
                              ("well", template.NTAP_ACTIV_BOTTOM, template.NTAP_ACTIV_TOP)):
        if not covers(drawn.region("Activ"), db.Box(0, nm(bottom), width, nm(top))):
            found.append(f"the {name} tap row does not cover Activ from y {bottom:.2f} to {top:.2f} across the cell")
    half = nm(template.TAP_CONTACT_SIZE) // 2
    for y, name in ((0, "VSS"), (nm(template.CELL_HEIGHT), "VDD")):
        missing = [x for x in map(nm, template.tap_contacts(width / 1000)) if not covers(drawn.region("Cont"), db.Box(x - half, y - half, x + half, y + half))]
        if missing:
            found.append(f"the {name} tap row lacks contacts at x {', '.join(um(x) for x in missing)}")
    if not covers(drawn.region("pSD"), db.Box(0, nm(template.PTAP_PSD_BOTTOM), width, nm(template.PTAP_PSD_TOP))):
        found.append("pSD does not cover the substrate tap row")
    if not (drawn.region("pSD") & db.Region(db.Box(0, nm(template.NTAP_ACTIV_BOTTOM), width, nm(template.NTAP_ACTIV_TOP)))).is_empty():
        found.append("pSD reaches into the well tap row")

    # wells and implants at the sides
    edges = {"NWell": [(template.NWELL_BOTTOM, template.NWELL_TOP)],
             "pSD": [(template.PTAP_PSD_BOTTOM, template.PTAP_PSD_TOP), (template.PMOS_PSD_BOTTOM, template.PMOS_PSD_TOP)]}
    for layer, wanted in edges.items():
        wanted = [(nm(bottom), nm(top)) for bottom, top in wanted]
        for left, right in sides:
            seen = profile(drawn.region(layer), left, right)
            if seen != wanted:
                found.append(f"{layer} meets the side at x {um(left)} at y {', '.join(span(*one) for one in seen) or 'nowhere'}"
                             f", where the template has {', '.join(span(*one) for one in wanted)}")

    # device regions
    keepout = nm(template.SIDE_KEEPOUT)
    taps = db.Region([db.Box(0, nm(template.PTAP_ACTIV_BOTTOM), width, nm(template.PTAP_ACTIV_TOP)),
                      db.Box(0, nm(template.NTAP_ACTIV_BOTTOM), width, nm(template.NTAP_ACTIV_TOP))])
    regions = db.Region([db.Box(keepout, nm(template.NMOS_ACTIV_BOTTOM), width - keepout, nm(template.NMOS_ACTIV_TOP)),
                         db.Box(keepout, nm(template.PMOS_ACTIV_BOTTOM), width - keepout, nm(template.PMOS_ACTIV_TOP))])
    for piece in (drawn.region("Activ") - taps).each_merged():
        if not db.Region(piece).inside(regions).count():
            found.append(f"Activ at {span(piece.bbox().left, piece.bbox().right)} x {span(piece.bbox().bottom, piece.bbox().top)} "
                         "lies outside the NMOS and PMOS device regions")
    for left, right in ((0, keepout), (width - keepout, width)):
        if not (drawn.region("GatPoly") & db.Region(db.Box(left, -1000, right, nm(template.CELL_HEIGHT) + 1000))).is_empty():
            found.append(f"GatPoly lies within {template.SIDE_KEEPOUT:g} um of the side at x {um(left)}")
    return found


def signal_pin_violations(drawn, net, box, width):
    found = []
    pitch = nm(template.PIN_PITCH)
    centre2 = box.left + box.right
    column = round(centre2 / (2 * pitch))
    if centre2 != 2 * column * pitch or not 1 <= column <= width // pitch - 1:
        found.append(f"the pin {net} is centred on x {centre2 / 2000:.4f}, off the pin columns at k * {template.PIN_PITCH:g} um inside the cell")
    if box.height() <= box.width():
        found.append(f"the pin {net} is not vertical")
    if box.bottom < 0:
        found.append(f"the pin {net} reaches past the bottom edge")
    if box.top > nm(template.CELL_HEIGHT):
        found.append(f"the pin {net} reaches past the top edge")
    half = nm(template.TRACK_WIRE_WIDTH) // 2
    free = [track for track in map(nm, template.tracks()) if box.bottom <= track - half and track + half <= box.top
            and track_is_free(drawn, track, width)]
    if len(free) < template.FREE_TRACKS_PER_PIN:
        found.append(f"the pin {net} crosses {len(free)} free Metal3 tracks ({', '.join(um(track) for track in free) or 'none'}), "
                     f"fewer than {template.FREE_TRACKS_PER_PIN}")

    # access to the pin
    metal = drawn.region(template.PIN_LAYER)
    other = metal - metal.interacting(db.Region(box))
    clearance = nm(template.PIN_SIDE_CLEARANCE)
    for side, band in (("left", db.Box(box.left - clearance, box.bottom, box.left, box.top)),
                       ("right", db.Box(box.right, box.bottom, box.right + clearance, box.top))):
        if not (other & db.Region(band)).is_empty():
            found.append(f"other {template.PIN_LAYER} lies within {template.PIN_SIDE_CLEARANCE:g} um of the {side} side of the pin {net}")
    return found


def track_is_free(drawn, track, width):
    bottom, top = (nm(value) for value in template.track_keepout(track / 1000))
    band = db.Region(db.Box(0, bottom, width, top))
    return (drawn.region("Metal3") & band).is_empty()


# reading the abstract

@dataclasses.dataclass
class Macro:
    name: str
    kind: str = ""
    site: str = ""
    size: tuple = ()
    symmetry: tuple = ()


def read_lef(path, cell):
    path = Path(path)
    if not path.exists():
        raise Unreadable(f"missing {path}")
    words = re.sub(r"#.*", " ", path.read_text(errors="replace")).replace(";", " ; ").split()
    macros = {}
    try:
        at = 0
        while at < len(words):
            if words[at] == "MACRO":
                macro, at = _macro(words, at + 1)
                macros[macro.name] = macro
            else:
                at += 1
    except (IndexError, ValueError) as error:
        raise Unreadable(f"{path} is cut off or is not LEF ({error})") from None
    if "END LIBRARY" not in " ".join(words[-2:]):
        raise Unreadable(f"{path} does not end with END LIBRARY")
    if cell not in macros:
        raise Unreadable(f"{path} holds no MACRO {cell}")
    return macros[cell]


def _statement(words, at):
    end = words.index(";", at)
    return words[at:end], end + 1


def _shapes(words, at, closing):
    """Step over the LAYER and RECT statements of a PORT or OBS, which the template does not judge."""
    layer = None
    while words[at] != "END":
        statement, at = _statement(words, at)
        if statement[0] == "LAYER":
            layer = statement[1]
        elif statement[0] == "RECT":
            numbers = [float(word) for word in statement[1:] if word not in ("(", ")")]
            if len(numbers) != 4 or layer is None:
                raise ValueError(f"a RECT of {closing} is malformed")
        else:
            raise ValueError(f"{statement[0]} in {closing} is not read here")
    return at + 1


def _macro(words, at):
    macro = Macro(words[at])
    at += 1
    while True:
        word = words[at]
        if word == "END":
            if words[at + 1] != macro.name:
                raise ValueError(f"MACRO {macro.name} ends as {words[at + 1]}")
            return macro, at + 2
        if word == "PIN":
            name = words[at + 1]
            at += 2
            while words[at] != "END":
                if words[at] == "PORT":
                    at = _shapes(words, at + 1, f"PIN {name}")
                else:
                    _, at = _statement(words, at)
            if words[at + 1] != name:
                raise ValueError(f"PIN {name} ends as {words[at + 1]}")
            at += 2
        elif word == "OBS":
            at = _shapes(words, at + 1, "OBS")
        else:
            statement, at = _statement(words, at)
            key, values = statement[0], statement[1:]
            if key == "CLASS":
                macro.kind = " ".join(values)
            elif key == "SITE":
                macro.site = values[0]
            elif key == "SIZE":
                if len(values) != 3 or values[1] != "BY":
                    raise ValueError("SIZE is malformed")
                macro.size = (nm(float(values[0])), nm(float(values[2])))
            elif key == "SYMMETRY":
                macro.symmetry = tuple(values)


# the abstract against the template

def lef_violations(macro):
    found = []
    if macro.kind != template.SITE_CLASS:
        found.append(f"LEF CLASS is {macro.kind or 'missing'}, not {template.SITE_CLASS}")
    if macro.site != template.SITE:
        found.append(f"LEF SITE is {macro.site or 'missing'}, not {template.SITE}")
    if set(macro.symmetry) != set(template.SYMMETRY):
        found.append(f"LEF SYMMETRY is {' '.join(macro.symmetry) or 'missing'}, not {' '.join(template.SYMMETRY)}")
    if not macro.size:
        found.append("LEF SIZE is missing")
        return found
    width, height = macro.size
    if width <= 0 or width % nm(template.SITE_WIDTH):
        found.append(f"LEF SIZE is {um(width)} wide, no whole number of {template.SITE_WIDTH:g} um sites")
    if height != nm(template.CELL_HEIGHT):
        found.append(f"LEF SIZE is {um(height)} high, not {template.CELL_HEIGHT:g}")
    return found


def check(cell, gds, lef):
    """Every way in which the cell's GDS and LEF leave the template; empty when they keep to it."""
    found = []
    try:
        found += gds_violations(read_gds(gds, cell))
    except Unreadable as error:
        found.append(str(error))
    try:
        found += lef_violations(read_lef(lef, cell))
    except Unreadable as error:
        found.append(str(error))
    return [f"{cell}: {line}" for line in found]


def site_violations(path):
    """The site LEF against the template."""
    path = Path(path)
    if not path.exists():
        return [f"missing {path}"]
    text = re.sub(r"#.*", " ", path.read_text(errors="replace"))
    body = re.search(rf"\bSITE\s+{template.SITE}\s+(.*?)\bEND\s+{template.SITE}\b", text, re.S)
    if not body:
        return [f"{path} defines no SITE {template.SITE}"]
    found = []
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body[1])
    kind = re.search(r"\bCLASS\s+(\S+)\s*;", body[1])
    symmetry = re.search(r"\bSYMMETRY\s+([^;]*);", body[1])
    try:
        wanted = (nm(template.SITE_WIDTH), nm(template.CELL_HEIGHT))
        if not size or (nm(float(size[1])), nm(float(size[2]))) != wanted:
            found.append(f"SITE {template.SITE} has SIZE {size[1] + ' BY ' + size[2] if size else 'missing'}, not {template.SITE_WIDTH:g} BY {template.CELL_HEIGHT:g}")
    except ValueError:
        found.append(f"SITE {template.SITE} has an unreadable SIZE")
    if not kind or kind[1] != template.SITE_CLASS:
        found.append(f"SITE {template.SITE} has CLASS {kind[1] if kind else 'missing'}, not {template.SITE_CLASS}")
    if not symmetry or set(symmetry[1].split()) != set(template.SYMMETRY):
        found.append(f"SITE {template.SITE} has SYMMETRY {symmetry[1].strip() if symmetry else 'missing'}, not {' '.join(template.SYMMETRY)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skarv.template_check")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    found = [line for cell in args.cells for line in check(cell, f"build/gds/{cell}.gds", f"build/lef/{cell}.lef")]
    print("\n".join(found) or f"{len(args.cells)} cells keep to the template")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
