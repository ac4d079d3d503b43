# Layout helpers shared by the blocks

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

# GDS layers of sky130
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "psdm": (94, 20), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# Cut size, cut spacing, least enclosure by either metal, and the larger enclosure that one axis needs
CUT = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.03, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.055, 0.085),
    ("m2", "m3"): ("via2", 0.2, 0.2, 0.065, 0.085),
    ("m3", "m4"): ("via3", 0.2, 0.2, 0.065, 0.09),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
GRID = 0.005


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw a rectangle on a named layer, snapped to the manufacturing grid."""
    layer_number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def cuts(cell, lower, upper, box):
    """Fill a box with the cuts between two adjacent layers, and draw both metals over the box."""
    name, size, space, least, larger = CUT[(lower, upper)]
    x0, y0, x1, y1 = box
    width, height = x1 - x0, y1 - y0
    if width >= size + 2 * larger - 1e-6:
        margin_x, margin_y = larger, least
    else:
        margin_x, margin_y = least, larger
    if width < size + 2 * margin_x - 1e-6 or height < size + 2 * margin_y - 1e-6:
        raise ValueError(f"{name} box {box} is too small")
    pitch = size + space
    columns = int((width - 2 * margin_x - size) // pitch + 1e-6) + 1
    rows = int((height - 2 * margin_y - size) // pitch + 1e-6) + 1
    start_x = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    start_y = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            left = start_x + column * pitch
            bottom = start_y + row * pitch
            rect(cell, name, left, bottom, left + size, bottom + size)
    rect(cell, lower, *box)
    rect(cell, upper, *box)


def via(cell, lower, upper, x, y, width=0.0, height=0.0):
    """Stack cuts from one metal up to another at a point, at least the given size."""
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for bottom, top in zip(levels, levels[1:]):
        _, size, _, _, larger = CUT[(bottom, top)]
        smallest = size + 2 * larger
        half_x = max(width, smallest) / 2
        half_y = max(height, smallest) / 2
        cuts(cell, bottom, top, (x - half_x, y - half_y, x + half_x, y + half_y))


def drop(cell, bar, layer, x, upper="m3", align="middle"):
    """Stack cuts from a horizontal bar up to a vertical strap at x.

    align "low" keeps the stack inside the bar's lower edge and grows it upward, "high" the reverse."""
    x0, y0, x1, y1 = bar
    height = max(y1 - y0, 0.37)
    if align == "low":
        middle = y0 + height / 2
    elif align == "high":
        middle = y1 - height / 2
    else:
        middle = (y0 + y1) / 2
    via(cell, layer, upper, x, middle, 0.37, height)
    return middle


def wire(cell, layer, points, width=None):
    """Draw a Manhattan wire through the points, each segment a rectangle."""
    width = width or max(WIDTH[layer], 0.3)
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, text, layer, x, y, box=None):
    """Label a port on metal, with a pin shape under the text."""
    layer_number, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))
    if box:
        pin_layer, pin_type = PIN[layer]
        x0, y0, x1, y1 = box
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=pin_layer, datatype=pin_type))


def boxes(cell, layer):
    """Bounding boxes of a cell's own shapes on one layer."""
    layer_number, datatype = LAYER[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == layer_number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class Kit:
    """Device cells drawn by the kit's Magic generators, made in one Magic run."""

    def __init__(self, library, prefix):
        self.library = library
        self.prefix = prefix
        self.requests = []
        self.cells = {}

    def device(self, model, **parameters):
        key = (model, tuple(sorted(parameters.items())))
        if key not in self.requests:
            self.requests.append(key)
        return key

    def generate(self):
        """Run Magic once for every requested device and read the cells it writes."""
        with tempfile.TemporaryDirectory() as folder:
            lines = []
            for index, (model, parameters) in enumerate(self.requests):
                words = " ".join(f"{name} {value}" for name, value in parameters)
                lines += [f"load device{index}", "box 0 0 0 0",
                          f"magic::gencell sky130::{model} x{index} {words}",
                          f"gds write device{index}.gds"]
            lines.append("quit -noprompt")
            Path(folder, "generate.tcl").write_text("\n".join(lines) + "\n")
            print(f"generating {len(self.requests)} device cells with Magic", file=sys.stderr)
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "generate.tcl"],
                                  cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
            for index, key in enumerate(self.requests):
                path = Path(folder, f"device{index}.gds")
                if not path.exists():
                    raise RuntimeError(f"Magic drew no {key}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
                generated = gdstk.read_gds(str(path))
                top = [cell for cell in generated.top_level()][0]
                device = top.references[0].cell
                device.name = f"{self.prefix}_{key[0].replace('sky130_fd_pr__', '')}_{index}"
                for cell in generated.cells:
                    if cell is not top and cell not in self.library.cells:
                        self.library.add(cell)
                self.cells[key] = device

    def place(self, parent, key, x, y):
        """Place a device cell with its centre at (x, y) and return its shapes in parent coordinates."""
        device = self.cells[key]
        parent.add(gdstk.Reference(device, (snap(x), snap(y))))
        return Placed(device, snap(x), snap(y))


class Placed:
    """A placed device cell and the shapes that its terminals sit on."""

    def __init__(self, device, x, y):
        self.device = device
        self.x = x
        self.y = y

    def shapes(self, layer):
        return [(x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y) for x0, y0, x1, y1 in boxes(self.device, layer)]

    def bbox(self):
        (x0, y0), (x1, y1) = self.device.bounding_box()
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)

    def diffusion(self):
        found = self.shapes("diff")
        return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))

    def strips(self):
        """First-metal strips over the source and drain fingers, left to right."""
        _, bottom, _, top = self.diffusion()
        found = [b for b in self.shapes("m1") if b[1] <= bottom + 0.05 and b[3] >= top - 0.05]
        return sorted(found)

    def gate_pads(self):
        """First-metal pads on the gate contacts, above and below the fingers."""
        _, bottom, _, top = self.diffusion()
        pads = [b for b in self.shapes("m1") if b[1] >= top or b[3] <= bottom]
        return sorted(b for b in pads if b[1] >= top), sorted(b for b in pads if b[3] <= bottom)

    def ring(self):
        """Outer box of the guard ring's local interconnect."""
        found = self.shapes("tap")
        return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))


def connect_mos(cell, mos, source_at=0.25, drain_at=0.75, bar=0.6, gate_side="left"):
    """Join a transistor's fingers: gates on first metal, sources and drains on second-metal bars.

    The bars cross the fingers at fractions of the finger height. Returns the gate bar, the source
    and drain bars and the body bar on the guard ring's bottom side."""
    strips = mos.strips()
    x_left, bottom, x_right, top = mos.diffusion()
    height = top - bottom
    terminals = {}
    for name, parity, fraction in (("s", 0, source_at), ("d", 1, drain_at)):
        centre = bottom + fraction * height
        chosen = [strip for index, strip in enumerate(strips) if index % 2 == parity]
        for x0, _, x1, _ in chosen:
            middle = (x0 + x1) / 2
            half = max(bar, 0.32) / 2
            rect(cell, "m1", middle - 0.13, centre - half, middle + 0.13, centre + half)
            cuts(cell, "m1", "m2", (middle - 0.13, centre - half, middle + 0.13, centre + half))
        span = (min(s[0] for s in chosen) - 0.02, centre - max(bar, 0.32) / 2,
                max(s[2] for s in chosen) + 0.02, centre + max(bar, 0.32) / 2)
        terminals[name] = rect(cell, "m2", *span)

    # Join the gate pads above and below, then the two bars beside the fingers
    above, below = mos.gate_pads()
    ring = mos.ring()
    gate_bars = []
    for pads in (above, below):
        if pads:
            y0 = min(p[1] for p in pads)
            y1 = max(p[3] for p in pads)
            gate_bars.append(rect(cell, "m1", min(p[0] for p in pads), y0, max(p[2] for p in pads), y1))
    if len(gate_bars) == 2:
        top_bar, bottom_bar = gate_bars
        if gate_side == "left":
            x0 = min(ring[0] + 0.12, strips[0][0] - 0.37)
        else:
            x0 = max(ring[2] - 0.35, strips[-1][2] + 0.14)
        rect(cell, "m1", x0, bottom_bar[1], x0 + 0.23, top_bar[3])
        for bar_box in gate_bars:
            rect(cell, "m1", min(bar_box[0], x0), bar_box[1], max(bar_box[2], x0 + 0.23), bar_box[3])
    terminals["g"] = gate_bars[0]

    # Tie the guard ring on its bottom side
    x0, y0, x1, _ = ring
    ring_li = (x0 + 0.17, y0, x1 - 0.17, y0 + 0.17)
    terminals["b"] = body_bar(cell, ring_li)
    return terminals


def body_bar(cell, li_box):
    """Contact a strip of local interconnect to first metal along its length."""
    x0, y0, x1, y1 = li_box
    middle = (y0 + y1) / 2
    count = int((x1 - x0 - 0.29) // 0.36) + 1
    start = (x0 + x1 - (count - 1) * 0.36 - 0.17) / 2
    for index in range(count):
        left = start + index * 0.36
        rect(cell, "mcon", left, middle - 0.085, left + 0.17, middle + 0.085)
    return rect(cell, "m1", x0, middle - 0.115, x1, middle + 0.115)


def write(library, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}", file=sys.stderr)


def hook(cell, bar, layer, x, align="middle"):
    """Run a device's bar sideways on second metal to a strap at x and drop onto it."""
    x0, y0, x1, y1 = bar
    if layer == "m1":
        end = x1 - 0.185 if x > x1 else x0 + 0.185
        middle = drop(cell, bar, "m1", end, "m2", align)
        y0, y1 = middle - 0.185, middle + 0.185
        x0, x1 = end - 0.185, end + 0.185
    rect(cell, "m2", min(x0, x - 0.2), y0, max(x1, x + 0.2), y1)
    via(cell, "m2", "m3", x, (y0 + y1) / 2, 0.37, y1 - y0)


def ring_bar(cell, placed):
    x0, y0, x1, _ = placed.ring()
    return body_bar(cell, (x0 + 0.17, y0, x1 - 0.17, y0 + 0.17))


def connect_small(cell, placed):
    """Bring a one-finger device's terminals out on second metal: source below, drain and gate above."""
    source, drain = placed.strips()
    above, below = placed.gate_pads()
    ring = placed.ring()
    ends = {}
    for name, strip, y_end in (("s", source, ring[1] - 0.7), ("d", drain, ring[3] + 0.7)):
        middle_x = (strip[0] + strip[2]) / 2
        middle_y = (strip[1] + strip[3]) / 2
        box = (middle_x - 0.13, middle_y - 0.16, middle_x + 0.13, middle_y + 0.16)
        cuts(cell, "m1", "m2", box)
        rect(cell, "m2", middle_x - 0.13, min(middle_y, y_end) - 0.13, middle_x + 0.13, max(middle_y, y_end) + 0.13)
        ends[name] = (middle_x - 0.13, y_end - 0.13, middle_x + 0.13, y_end + 0.13)
    pad = above[0]
    x_gate = source[0] - 0.45
    for lone in below:
        rect(cell, "m1", lone[0], lone[1] - 0.1, lone[2], lone[3])
    rect(cell, "m1", x_gate - 0.16, pad[1], pad[2], pad[3])
    box = (x_gate - 0.16, pad[1], x_gate + 0.16, pad[1] + 0.32)
    cuts(cell, "m1", "m2", box)
    y_end = ring[3] + 1.4
    rect(cell, "m2", x_gate - 0.13, pad[1], x_gate + 0.13, y_end + 0.13)
    ends["g"] = (x_gate - 0.13, y_end - 0.13, x_gate + 0.13, y_end + 0.13)
    ends["b"] = ring_bar(cell, placed)
    return ends


def number(text):
    """Read a SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"unreadable number {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


class Instance:
    """One instance line of a netlist: its nets, its model or subcircuit, and its parameters."""

    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters

    def __getitem__(self, key):
        return self.parameters[key]

    def get(self, key, default=None):
        return self.parameters.get(key, default)


def read_netlist(path, subcircuit):
    """Read the instances of one subcircuit from a SPICE file, in file order, keyed by lower-case name."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    instances = {}
    inside = False
    for line in lines:
        words = line.replace(" = ", "=").split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subcircuit.lower()
        elif keyword == ".ends":
            if inside:
                return instances
        elif inside and keyword[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    parameters[name.lower()] = number(value)
            instances[keyword] = Instance(keyword, [net.lower() for net in plain[:-1]], plain[-1].lower(), parameters)
    raise ValueError(f"no subcircuit {subcircuit} in {path}")


def guard_ring(cell, box, width=0.6):
    """Draw a p+ substrate ring on a box's outline, contacted to local interconnect and first metal.

    Returns the first-metal boxes of the bottom, right, top and left sides."""
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + width), (x1 - width, y0, x1, y1), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1)]
    for side in sides:
        sx0, sy0, sx1, sy1 = side
        rect(cell, "tap", *side)
        rect(cell, "psdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        rect(cell, "li", *side)
        rect(cell, "m1", *side)
    # Keep the cuts off the corners, where the sides overlap
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        along_x = index % 2 == 0
        start, end = (x0 + width + 0.3, x1 - width - 0.3)
        if not along_x:
            start, end = (y0 + width + 0.3, y1 - width - 0.3)
        # Snap each cut's low edge and centre line once, so that every cut stays 0.17 um square
        middle = snap((sy0 + sy1) / 2 if along_x else (sx0 + sx1) / 2)
        for name, pitch in (("licon", 0.51), ("mcon", 0.5)):
            count = int((end - start - 0.17) // pitch) + 1
            first = (start + end - (count - 1) * pitch - 0.17) / 2
            for step in range(count):
                low = snap(first + step * pitch)
                if along_x:
                    rect(cell, name, low, middle - 0.085, low + 0.17, middle + 0.085)
                else:
                    rect(cell, name, middle - 0.085, low, middle + 0.085, low + 0.17)
    return sides
