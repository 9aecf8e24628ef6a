import functools
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from skarv import template
from skarv.magic import DEVICES as TABLE
from skarv.template import nm

DEVICES = Path("build/devices")
CELLS = Path("build/gds")
KIT = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
DBU = 0.001

# via cut size and the metal around it on every side (V1.a, V2.a, V1.c1, M2.c1, V2.c1, M3.c1)
VIA_SIZE = 0.19
VIA_ENCLOSURE = 0.05
# Metal2 and Metal3 least areas (M2.d, M3.d); a lone landing pad is stretched to reach them
LANDING_LENGTH = 0.50
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VERTICAL = {"Metal2", "Metal4"}
# Metal1 over a source or drain strip, and its overlap onto what it meets
STRIP = 0.26
OVERLAP = 0.05


@functools.cache
def kit_layers():
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            found[name.strip()] = (int(number), int(datatype))
    if "Metal1.drawing" not in found:
        raise RuntimeError(f"{path} holds no Metal1.drawing layer")
    return found


def layer_of(name):
    """(number, datatype) of 'Metal1' (drawing) or 'Metal1.pin' and the like."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return kit_layers()[key]
    except KeyError:
        raise KeyError(f"the kit has no layer {key}") from None


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def microns(found):
    """(left, bottom, right, top) in um of a database box."""
    return tuple(value * DBU for value in (found.left, found.bottom, found.right, found.top))


class Placed:
    """A cell placed in a Skarv cell, with named shapes in the cell's coordinates."""

    kind = "shape"

    def __init__(self, name, instance, shapes):
        self.name = name
        self.instance = instance
        self.shapes = shapes

    def shape(self, key):
        """The (left, bottom, right, top) in um of one named shape."""
        if key not in self.shapes:
            raise KeyError(f"{self.name} has no {self.kind} {key}; it has {', '.join(sorted(self.shapes))}")
        return microns(self.shapes[key])


class Device(Placed):
    """A device cell placed in a Skarv cell, with its terminals' Metal1."""

    kind = "terminal"

    @property
    def terminals(self):
        return self.shapes

    def terminal(self, name):
        """The (left, bottom, right, top) in um of the Metal1 of one terminal (S, D, G, R1 and the like)."""
        return self.shape(name)

    def centre(self, name):
        left, bottom, right, top = self.terminal(name)
        return (left + right) / 2, (bottom + top) / 2

    def strips(self, count):
        """x of the first count source and drain strips of a multi-finger device, left to right."""
        first = self.centre("D0")[0]
        pitch = self.centre("S1")[0] - first
        return [first + k * pitch for k in range(count)]

    def outline(self, layer="Activ"):
        """(left, bottom, right, top) in um of one layer of the device in the cell's coordinates."""
        left, bottom, right, top = outline(self.name, layer)
        return microns(box(left, bottom, right, top).transformed(self.instance.trans))

    def drain(self):
        """Metal1 of the first drain strip, D0, or of the one drain of a single finger."""
        return self.terminal("D0" if "D0" in self.terminals else "D")


class Instance(Placed):
    """Another Skarv cell placed in this one, with its pin shapes."""

    kind = "pin"

    def pin(self, net):
        """The (left, bottom, right, top) in um of a pin's shape."""
        return self.shape(net)


class Cell:
    """One Skarv cell being drawn: a KLayout layout whose top cell is the cell."""

    def __init__(self, name, sites):
        self.name = name
        self.width = template.width_of(sites)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.devices = {}

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer_of(layer)))

    def rect(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(box(left, bottom, right, top))

    def down(self, device, x, bottom):
        """The strip of device at x carried on Metal1 down to bottom."""
        self.rect("Metal1", x - STRIP / 2, bottom, x + STRIP / 2, device.drain()[1] + OVERLAP)

    def up(self, device, x, top):
        """The strip of device at x carried on Metal1 up to top."""
        self.rect("Metal1", x - STRIP / 2, device.drain()[3] - OVERLAP, x + STRIP / 2, top)

    def wire(self, layer, points, width):
        """A Manhattan wire through points (x, y) in um. Each segment runs width / 2 past its ends, so bends are square."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"the {layer} segment from ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is not Manhattan")
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, cut, x, y, pads=None):
        """One via cut centred on (x, y), with square pads on the metals below and above, or on those named in pads."""
        half, pad = VIA_SIZE / 2, VIA_SIZE / 2 + VIA_ENCLOSURE
        self.rect(cut, x - half, y - half, x + half, y + half)
        for metal in VIAS[cut] if pads is None else pads:
            if metal not in VIAS[cut]:
                raise ValueError(f"{cut} has no {metal} pad")
            self.rect(metal, x - pad, y - pad, x + pad, y + pad)

    def via1(self, x, y):
        self.via("Via1", x, y)

    def stack(self, x, y, bottom="Metal1", top="Metal3", top_pad=True):
        """Vias from one metal up to another at (x, y). A metal between them gets a landing pad of its least area.
        Without top_pad the top metal gets no pad, for a via inside a wire that encloses it already."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high):
            cut = f"Via{index + 1}"
            self.via(cut, x, y, None if top_pad or index < high - 1 else VIAS[cut][:1])
        for metal in METALS[low + 1:high]:
            half, pad = LANDING_LENGTH / 2, VIA_SIZE / 2 + VIA_ENCLOSURE
            if metal in VERTICAL:
                self.rect(metal, x - pad, y - half, x + pad, y + half)
            else:
                self.rect(metal, x - half, y - pad, x + half, y + pad)

    def pin(self, net, layer, left, bottom, right, top):
        """A port: the metal, the same rectangle on the pin purpose, and the net's name on the text purpose."""
        self.rect(layer, left, bottom, right, top)
        self.rect(f"{layer}.pin", left, bottom, right, top)
        text = db.Text(net, db.Trans(db.Point(nm((left + right) / 2), nm((bottom + top) / 2))))
        self.shapes(f"{layer}.text").insert(text)

    def label(self, net, layer, x, y):
        """A net's name at (x, y) on a metal, with no port. The text goes on the metal's drawing purpose, which Magic
        and the sign-off read as a net name, because every text on the text purpose is taken for a pin's label."""
        if layer not in METALS:
            raise ValueError(f"{layer} is no metal")
        self.shapes(layer).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y)))))

    def signal_pin(self, net, column, bottom, top, width=0.20):
        """A vertical Metal2 pin on the column'th pin track, x = column * PIN_PITCH."""
        x = column * template.PIN_PITCH
        self.pin(net, template.PIN_LAYER, x - width / 2, bottom, x + width / 2, top)

    def place(self, device, x, y, rotation=0, mirror=False):
        """Place build/devices/DEVICE.gds with its origin at (x, y) um, mirrored about the x axis if asked, then turned
        counterclockwise by rotation degrees."""
        if rotation % 90:
            raise ValueError(f"a rotation of {rotation} degrees is no multiple of 90")
        source = _device_layout(device, self.layout.dbu)
        name = f"skv_{device}"
        if self.layout.has_cell(name):
            child = self.layout.cell(name)
        else:
            child = self.layout.create_cell(name)
            child.copy_tree(source.cell(device))
            _strip_texts(child)
            _complete(device, child, self.layout)
        move = db.Trans(rotation // 90 % 4, mirror, nm(x), nm(y))
        instance = self.top.insert(db.CellInstArray(child.cell_index(), move))
        placed = Device(device, instance, _terminals(source, device, move))
        self.devices.setdefault(device, []).append(placed)
        return placed

    def put(self, device, left, bottom):
        """Place a device by the lower left corner of its Activ."""
        shape = outline(device)
        return self.place(device, left - shape[0], bottom - shape[1])

    def instance(self, name, x, y=0):
        """Place build/gds/NAME.gds, another Skarv cell as drawn, with its origin at (x, y) um; returns it with its pins.
        Device cells of the same name are shared with this cell's own, because both come from build/devices."""
        path = CELLS / f"{name}.gds"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run 'make {path}'")
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name) or source.dbu != self.layout.dbu:
            raise ValueError(f"{path} holds no cell {name} in units of {self.layout.dbu} um")
        child = self._copy(source, source.cell(name))
        move = db.Trans(nm(x), nm(y))
        instance = self.top.insert(db.CellInstArray(child.cell_index(), move))
        return Instance(name, instance, _pins(source, name, move))

    def _copy(self, source, cell):
        if self.layout.has_cell(cell.name):
            return self.layout.cell(cell.name)
        target = self.layout.create_cell(cell.name)
        for index in source.layer_indexes():
            target.shapes(self.layout.layer(source.get_info(index))).insert(cell.shapes(index))
        for placed in cell.each_inst():
            array = placed.cell_inst.dup()
            array.cell_index = self._copy(source, placed.cell).cell_index()
            target.insert(array)
        return target

    def frame(self):
        """The template's rails, taps, wells, implants, bias line and boundary across the whole width."""
        width = self.width
        self.pin("VSS", template.RAIL_LAYER, 0, template.VSS_BOTTOM, width, template.VSS_TOP)
        self.pin("VDD", template.RAIL_LAYER, 0, template.VDD_BOTTOM, width, template.VDD_TOP)
        self.pin("VBN", template.VBN_LAYER, 0, template.VBN_BOTTOM, width, template.VBN_TOP)

        # tap rows
        self.rect("Activ", 0, template.PTAP_ACTIV_BOTTOM, width, template.PTAP_ACTIV_TOP)
        self.rect("Activ", 0, template.NTAP_ACTIV_BOTTOM, width, template.NTAP_ACTIV_TOP)
        half = template.TAP_CONTACT_SIZE / 2
        for x in template.tap_contacts(width):
            for y in (0, template.CELL_HEIGHT):
                self.rect("Cont", x - half, y - half, x + half, y + half)

        # wells and implants
        nwell, psd = template.NWELL_OVERHANG, template.PSD_OVERHANG
        self.rect("NWell", -nwell, template.NWELL_BOTTOM, width + nwell, template.NWELL_TOP)
        self.rect("pSD", -psd, template.PTAP_PSD_BOTTOM, width + psd, template.PTAP_PSD_TOP)
        self.rect("pSD", -psd, template.PMOS_PSD_BOTTOM, width + psd, template.PMOS_PSD_TOP)

        self.rect(f"{template.BOUNDARY_LAYER}.boundary", 0, 0, width, template.CELL_HEIGHT)

    def write(self, path=None):
        path = Path(path) if path else CELLS / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.top.write(str(path), options)
        return path


def outline(device, layer="Activ"):
    """(left, bottom, right, top) in um of one layer of build/devices/DEVICE.gds about its own origin, before it is placed."""
    source = _device_layout(device)
    found = db.Region(source.cell(device).begin_shapes_rec(source.layer(*layer_of(layer)))).bbox()
    if found.empty():
        raise ValueError(f"{device} has no {layer}")
    return tuple(value * DBU for value in (found.left, found.bottom, found.right, found.top))


def size(device, layer="Activ"):
    """(width, height) in um of one layer of a device."""
    left, bottom, right, top = outline(device, layer)
    return right - left, top - bottom


def unplaced(device):
    """The device with its origin at (0, 0), for reading its terminals before it is placed."""
    return Device(device, None, _terminals(_device_layout(device), device, db.Trans()))


def _device_layout(device, dbu=DBU):
    path = DEVICES / f"{device}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run 'python -m skarv.magic devices'")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(device) or source.dbu != dbu:
        raise ValueError(f"{path} holds no cell {device} in units of {dbu} um")
    return source


def _terminals(source, device, move):
    terminals = {}
    metal1 = db.Region(source.cell(device).begin_shapes_rec(source.layer(*layer_of("Metal1"))))
    for text in source.cell(device).each_shape(source.layer(*layer_of("Metal1.text"))):
        if text.is_text():
            found = metal1.interacting(db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1, 1)))
            terminals[text.text_string] = found.bbox().transformed(move)
    return terminals


def _pins(source, name, move):
    """{net: Box} of the labelled pin shapes in the top cell of a Skarv cell's layout."""
    pins, top = {}, source.cell(name)
    for metal in METALS:
        text_layer, pin_layer = (source.find_layer(*layer_of(f"{metal}.{purpose}")) for purpose in ("text", "pin"))
        if text_layer is None or pin_layer is None:
            continue
        shapes = db.Region(top.shapes(pin_layer))
        for text in top.shapes(text_layer).each(db.Shapes.STexts):
            found = shapes.interacting(db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1, 1)))
            if not found.is_empty():
                pins[text.text_string] = found.bbox().transformed(move)
    return pins


def _strip_texts(cell):
    layout = cell.layout()
    for index in [*cell.called_cells(), cell.cell_index()]:
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)


def _complete(device, cell, layout):
    """Layers that Magic leaves out of a device's GDS. Its rppd lacks EXTBlock, which is drawn over the resistor's pSD."""
    generator = next((entry.generator for entry in TABLE if entry.name == device), None)
    if generator == "rppd":
        psd = db.Region(cell.begin_shapes_rec(layout.layer(*layer_of("pSD"))))
        cell.shapes(layout.layer(*layer_of("EXTBlock"))).insert(psd.merged())
