# Detector pair layout

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

NLVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
COLUMN = 0.37

library = gdstk.Library("detector", unit=1e-6, precision=5e-9)
top = library.new_cell("detector")
devices = kit.Kit(library, "detector")

# Request the device cells
unit = devices.device(PFET, w=0.43, l=1, nf=1)
switch = devices.device(PFET, w=1, l=0.15, nf=1)
hold = devices.device(PFET, w=0.84, l=0.15, nf=1)
inverter_p = devices.device(PFET, w=0.84, l=0.25, nf=1)
inverter_n = devices.device(NFET, w=0.42, l=0.15, nf=1)
diode = devices.device(NLVT, w=2.5, l=0.5, nf=2)
first_resistor = devices.device("sky130_fd_pr__res_high_po_0p69", l=37)
second_resistor = devices.device("sky130_fd_pr__res_high_po_1p41", l=7.5)
coupling = devices.device(MIM, w=12.25, l=12.25)
first_cap = devices.device(MIM, w=14.1, l=14.1)
second_cap = devices.device(MIM, w=22.4, l=22.4)
decoupling = devices.device(MIM, w=22, l=22)
devices.generate()


class Mirrored(kit.Placed):
    """A device cell reflected about its own vertical axis, so that a pair mirrors about the block's axis."""

    def shapes(self, layer):
        return [(self.x - x1, y0 + self.y, self.x - x0, y1 + self.y) for x0, y0, x1, y1 in kit.boxes(self.device, layer)]

    def bbox(self):
        (x0, y0), (x1, y1) = self.device.bounding_box()
        return (self.x - x1, y0 + self.y, self.x - x0, y1 + self.y)


def place(key, x, y, mirror=False):
    if not mirror:
        return devices.place(top, key, x, y)
    device = devices.cells[key]
    top.add(gdstk.Reference(device, (kit.snap(x), kit.snap(y)), rotation=math.pi, x_reflection=True))
    return Mirrored(device, kit.snap(x), kit.snap(y))


def via12(x, y, width=0.26, height=0.32):
    """First to second metal on a narrow strip or pad."""
    box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    kit.cuts(top, "m1", "m2", box)
    return box


# Rows, channel and rails
TRACKS = ["ndet", "nrep", "dl0", "rl0", "dl1", "rl1", "dl2", "rl2", "ibias_det",
          "trim0_b", "trim1_b", "trim2_b", "trim0", "trim1", "trim2", "rf_en"]
Y_VSSA = 2.1
Y_NMOS = 7.2
Y_TRACK0 = 12.2
track_y = {net: Y_TRACK0 + 0.8 * index for index, net in enumerate(TRACKS)}
# The diode nodes also run along the top of the channel, sharing the tracks of the logic lines, which end
# beyond the leg row. Row devices then reach them without crossing the channel.
ROW_TRACK = {"ndet": "ndet_row", "nrep": "nrep_row"}
track_y["ndet_row"] = track_y["rf_en"]
track_y["nrep_row"] = track_y["trim2"]
Y_PMOS = track_y[TRACKS[-1]] + 3.1
Y_VDDA = Y_PMOS + 2.4
columns = []
track_vias = {}


def column(net, x, y_from, y_to, tracks=()):
    """Third-metal column from a device terminal to its channel tracks, or along the passive band."""
    y0, y1 = sorted((y_from, y_to))
    kit.rect(top, "m3", x - COLUMN / 2, y0 - COLUMN / 2, x + COLUMN / 2, y1 + COLUMN / 2)
    columns.append((net, x, y0, y1, tracks))


def to_track(net, x, y_from):
    """Column down or up to the net's track; a column that lands beside one of its own net shares that via.

    A diode node's terminals in the leg row take its row track."""
    track = ROW_TRACK.get(net, net) if y_from > Y_PMOS - 2.0 else net
    kit.via(top, "m2", "m3", x, y_from)
    column(net, x, y_from, track_y[track], (track,))
    if all(abs(x - other) >= 0.6 for other in track_vias.get(track, [])):
        kit.via(top, "m2", "m3", x, track_y[track])
        track_vias.setdefault(track, []).append(x)


def to_rail(x, y_from, rail_y):
    """Second-metal strap from a terminal box to the rail of its row."""
    y0, y1 = sorted((y_from, rail_y))
    kit.rect(top, "m2", x - 0.13, y0 - 0.16, x + 0.13, y1 + 0.16)


def ring_bar(placed, side):
    x0, y0, x1, y1 = placed.ring()
    band = (x0 + 0.17, y1 - 0.17, x1 - 0.17, y1) if side == "top" else (x0 + 0.17, y0, x1 - 0.17, y0 + 0.17)
    bar = kit.body_bar(top, band)
    return (bar[1] + bar[3]) / 2


def small(placed, gate, drain, source, upward, side=1):
    """Join a one-finger transistor: gate and drain to the channel, source to the channel or its rail.

    side -1 takes a mirrored cell and draws the mirror image of the wiring."""
    source_strip, drain_strip = placed.strips()[::side]
    above, below = placed.gate_pads()
    x, y = placed.x, placed.y
    rail = Y_VSSA if upward else Y_VDDA
    sx = (source_strip[0] + source_strip[2]) / 2
    dx = (drain_strip[0] + drain_strip[2]) / 2

    # Drain sideways to its column
    via12(dx, y)
    kit.rect(top, "m2", min(dx - 0.13, x + side), y - 0.13, max(dx + 0.13, x + side), y + 0.13)
    to_track(drain, x + side, y)

    # Gate from the pad on the channel's side, the via grown away from the fingers
    pad = above[0] if upward else below[0]
    pad_y = pad[1] + 0.16 if upward else pad[3] - 0.16
    via12(x, pad_y)
    to_track(gate, x, pad_y)
    # Widen the unused pad, which alone is under the least first-metal area
    lone = below[0] if upward else above[0]
    kit.rect(top, "m1", lone[0] - 0.045, lone[1], lone[2] + 0.045, lone[3])

    # Source to the channel or to the rail, body to the rail
    via12(sx, y)
    bar_y = ring_bar(placed, "bottom" if upward else "top")
    if source in ("vdda", "vssa"):
        to_rail(sx, y, rail)
        via12(sx, bar_y)
    else:
        kit.rect(top, "m2", min(sx - 0.13, x - side), y - 0.13, max(sx + 0.13, x - side), y + 0.13)
        to_track(source, x - side, y)
        via12(x + 0.3 * side, bar_y)
        to_rail(x + 0.3 * side, bar_y, rail)


# Current legs, trim switches and the mirror input, one row
# Each leg's detector and replica units sit symmetric about the axis, and the odd counts pair up beside it.
# The base units and the switches sit at the middle, so that the diode nodes stay short and the long leg
# nets lie behind the switches, which the carrier does not cross.
LEFT = ["dl2", "rl2", "dl1", "rl1", "rl2", "dl2", "dl0"]
RIGHT = ["rl0", "dl2", "rl2", "rl1", "dl1", "rl2", "dl2"]
MIDDLE = ["switch2", "switch1", "switch0", "nrep", "ndet", "ndet", "nrep", "ndet", "nrep", "switch0", "switch1", "switch2"]
ROW = ["dummy"] + ["ibias_det"] * 4 + LEFT + MIDDLE + RIGHT + ["ibias_det"] * 4 + ["dummy"]
PITCH = 3.56
units = []
gate_segments = [[]]
for index, net in enumerate(ROW):
    x = (index - (len(ROW) - 1) / 2) * PITCH

    # Trim switch, the detector's left of the axis and the replica's mirrored right of it
    if net.startswith("switch"):
        bit = net[-1]
        side = 1 if x < 0 else -1
        node, leg = ("ndet", f"dl{bit}") if x < 0 else ("nrep", f"rl{bit}")
        small(place(switch, x, Y_PMOS, mirror=side < 0), f"trim{bit}_b", node, leg, upward=False, side=side)
        if gate_segments[-1]:
            gate_segments.append([])
        continue

    placed = place(unit, x, Y_PMOS)
    units.append(placed)
    bar_y = ring_bar(placed, "top")
    via12(x - 0.645, Y_PMOS)
    via12(x - 0.645, bar_y)
    to_rail(x - 0.645, Y_PMOS, Y_VDDA)
    if net == "dummy":
        kit.rect(top, "m1", x - 0.76, Y_PMOS - 0.215, x + 0.76, Y_PMOS + 0.65)
        continue
    gate_segments[-1].append(x)
    via12(x + 0.645, Y_PMOS)
    to_track(net, x + 0.645, Y_PMOS)
    if net == "ibias_det":
        kit.rect(top, "m1", x + 0.3, Y_PMOS - 0.65, x + 0.76, Y_PMOS - 0.42)
        kit.rect(top, "m1", x + 0.53, Y_PMOS - 0.65, x + 0.76, Y_PMOS - 0.215)

# Gate line in three pieces between the switch groups, the middle one tied down to the bias track
for segment in gate_segments:
    kit.rect(top, "m1", segment[0] - 0.48, Y_PMOS - 0.65, segment[-1] + 0.48, Y_PMOS - 0.42)
via12(0.0, Y_PMOS - 0.535)
to_track("ibias_det", 0.0, Y_PMOS - 0.535)
row_left = units[0].bbox()[0]
row_right = units[-1].bbox()[2]
x_logic = row_right + 3.0

# Line hold-off, then the trim inverters over their n devices
placed = place(hold, x_logic, Y_PMOS)
small(placed, "rf_en", "ibias_det", "vdda", upward=False)
for bit in range(3):
    x = x_logic + 3.4 * (bit + 1)
    small(place(inverter_p, x, Y_PMOS), f"trim{bit}", f"trim{bit}_b", "vdda", upward=False)
    small(place(inverter_n, x, Y_NMOS), f"trim{bit}", f"trim{bit}_b", "vssa", upward=True)
x_end = x_logic + 3.4 * 3 + 1.5
kit.rect(top, "nwell", row_left - 2.5, Y_PMOS - 1.8, x_end + 0.8, Y_PMOS + 1.8)

# Square-law devices, detector and replica in common centroid between dummies
# Each unit is two fingers about a shared drain, which halves the drain junction on the diode node.
QUAD = ["dummy", "ndet", "nrep", "nrep", "ndet", "dummy"]
for index, net in enumerate(QUAD):
    x = (index - (len(QUAD) - 1) / 2) * 4.5
    placed = place(diode, x, Y_NMOS)

    # Strap the gates to the shared drain
    kit.rect(top, "m1", x - 0.625, Y_NMOS + 1.41, x + 0.625, Y_NMOS + 1.64)
    kit.rect(top, "m1", x - 0.115, Y_NMOS + 1.2, x + 0.115, Y_NMOS + 1.64)

    # Tie the sources and the ring to the rail
    bar_y = ring_bar(placed, "bottom")
    for source_x in (x - 0.79, x + 0.79):
        via12(source_x, Y_NMOS - 0.6)
        to_rail(source_x, Y_NMOS - 0.6, Y_VSSA)
    via12(x - 0.79, bar_y)
    if net == "dummy":
        via12(x, Y_NMOS - 0.6)
        kit.rect(top, "m2", x - 0.92, Y_NMOS - 0.76, x + 0.92, Y_NMOS - 0.44)
        continue
    via12(x, Y_NMOS + 0.5)
    to_track(net, x, Y_NMOS + 0.5)

# Carrier filters and coupling, mirrored about the axis
Y_BAND = -1.5
X_NODE = 10.5
X_VSSA = 31.0
passive_bottom = 0.0
for sign, node, mid, out, source in ((-1, "ndet", "dmid", "det_out", "lna_out"), (1, "nrep", "rmid", "rep_out", "lna_ref")):
    mirror = sign < 0

    # Resistors stacked near the axis, joined end to end on first metal
    r1 = place(first_resistor, sign * 2.5, Y_BAND - 21.355)
    r2 = place(second_resistor, sign * 2.5, r1.bbox()[1] - 1.0 - 6.605)
    r1_high, r1_low = sorted(r1.shapes("m1"), key=lambda box: -box[1])
    r2_high, r2_low = sorted(r2.shapes("m1"), key=lambda box: -box[1])
    kit.rect(top, "m1", sign * 2.5 - 0.295, r2_high[1], sign * 2.5 + 0.295, r1_low[3])
    # Tie each ring on the side away from the joint, which the joint's first metal crosses
    for placed, side in ((r1, "top"), (r2, "bottom")):
        bar_y = ring_bar(placed, side)
        kit.rect(top, "m1", min(0.0, sign * 2.5), bar_y - 0.115, max(0.0, sign * 2.5), bar_y + 0.115)
        via12(0.0, bar_y)
        passive_bottom = min(passive_bottom, bar_y)

    # Coupling capacitor with its top plate on the node, so the bottom plate's load to the substrate
    # falls on the LNA's output instead
    cc = place(coupling, sign * 12.5, -12.0, mirror)
    y_landing = cc.bbox()[3] + 1.6
    node_tracks = (node, ROW_TRACK[node])
    for track in node_tracks:
        kit.via(top, "m2", "m3", sign * X_NODE, track_y[track])
    column(node, sign * X_NODE, track_y[ROW_TRACK[node]], y_landing, node_tracks)
    cc_plate = max(cc.shapes("m4"), key=lambda box: box[2] - box[0])
    kit.via(top, "m3", "m4", sign * X_NODE, y_landing)
    kit.rect(top, "m4", sign * X_NODE - 0.25, cc_plate[3] - 0.5, sign * X_NODE + 0.25, y_landing + 0.19)
    y_pad = (r1_high[1] + r1_high[3]) / 2
    via12(sign * 2.5, y_pad, 0.5, 0.6)
    kit.rect(top, "m2", min(sign * 2.5, sign * X_NODE) - 0.25, y_pad - 0.25, max(sign * 2.5, sign * X_NODE) + 0.25, y_pad + 0.25)
    kit.via(top, "m2", "m3", sign * X_NODE, y_pad)
    cc_strap = min(cc.shapes("m4"), key=lambda box: box[2] - box[0])
    kit.label(top, source, "m4", (cc_strap[0] + cc_strap[2]) / 2, (cc_strap[1] + cc_strap[3]) / 2, cc_strap)

    # Filter capacitors beside the resistors, top plates reached on fourth metal
    y_mid = (r1_low[1] + r1_low[3]) / 2
    y_out = (r2_low[1] + r2_low[3]) / 2
    c1 = place(first_cap, sign * 12.5, y_mid + 4.0, mirror)
    c2 = place(second_cap, sign * 17.0, y_out - 6.0, mirror)
    for placed, y, net in ((c1, y_mid, mid), (c2, y_out, out)):
        plate = max(placed.shapes("m4"), key=lambda box: box[2] - box[0])
        inner = plate[0] if sign > 0 else plate[2]
        kit.via(top, "m1", "m4", sign * 2.5, y, 0.5, 0.6)
        kit.rect(top, "m4", min(sign * 2.5, inner) - 0.3, y - 0.4, max(sign * 2.5, inner) + 0.3, y + 0.4)
        x0, y0, x1, y1 = placed.bbox()
        outer = x1 if sign > 0 else x0
        middle = (y0 + y1) / 2
        kit.rect(top, "m3", min(outer, sign * X_VSSA) - 0.3, middle - 1.0, max(outer, sign * X_VSSA) + 0.3, middle + 1.0)
        passive_bottom = min(passive_bottom, y0)
    out_plate = max(c2.shapes("m4"), key=lambda box: box[2] - box[0])
    kit.label(top, out, "m4", (out_plate[0] + out_plate[2]) / 2, (out_plate[1] + out_plate[3]) / 2, out_plate)

# Ground straps of the passive band
kit.rect(top, "m2", -0.13, passive_bottom - 0.2, 0.13, Y_VSSA)
for sign in (-1, 1):
    column("vssa", sign * X_VSSA, Y_VSSA, passive_bottom)
    kit.via(top, "m2", "m3", sign * X_VSSA, Y_VSSA, COLUMN, 0.8)

# Decoupling capacitor of the bias line, over the supply rail
X_DECAP_COLUMN = x_end + 2.0
decap = place(decoupling, X_DECAP_COLUMN + 16.0, Y_VDDA + 15.0)
d_x0, d_y0, d_x1, d_y1 = decap.bbox()
kit.rect(top, "m3", d_x0 + 2.0, Y_VDDA - 0.4, d_x1 - 2.0, d_y0 + 0.1)
kit.cuts(top, "m2", "m3", (d_x0 + 2.0, Y_VDDA - 0.4, d_x1 - 2.0, Y_VDDA + 0.4))
decap_plate = max(decap.shapes("m4"), key=lambda box: box[2] - box[0])
y_plate = (decap_plate[1] + decap_plate[3]) / 2
kit.rect(top, "m4", X_DECAP_COLUMN - 0.5, y_plate - 0.5, decap_plate[0] + 0.3, y_plate + 0.5)
kit.via(top, "m3", "m4", X_DECAP_COLUMN, y_plate, 0.8, 0.8)
column("ibias_det", X_DECAP_COLUMN, y_plate, track_y["ibias_det"], ("ibias_det",))
kit.via(top, "m2", "m3", X_DECAP_COLUMN, track_y["ibias_det"])

# Rails and tracks
x_left = -(X_VSSA + 0.5)
kit.rect(top, "m2", min(x_left, row_left - 2.0), Y_VDDA - 0.6, d_x1, Y_VDDA + 0.6)
kit.rect(top, "m2", x_left, Y_VSSA - 0.6, x_end, Y_VSSA + 0.6)
track_ends = {}
for _, x, _, _, tracks in columns:
    for track in tracks:
        low, high = track_ends.get(track, (x, x))
        track_ends[track] = (min(low, x), max(high, x))
for net, (low, high) in track_ends.items():
    y = track_y[net]
    if net in ("trim0", "trim1", "trim2", "rf_en", "ibias_det"):
        high = X_DECAP_COLUMN + 1.0
        kit.label(top, net, "m2", high - 0.2, y, (high - 0.4, y - 0.15, high, y + 0.15))
    kit.rect(top, "m2", low - 0.3, y - 0.15, high + 0.3, y + 0.15)

# Check that tracks sharing a height stay apart and that no two nets' columns touch
for track_a, (low_a, high_a) in track_ends.items():
    for track_b, (low_b, high_b) in track_ends.items():
        if track_a < track_b and track_y[track_a] == track_y[track_b] and low_a < high_b + 1.0 and low_b < high_a + 1.0:
            raise SystemExit(f"tracks of {track_a} and {track_b} overlap")
for index, (net_a, x_a, low_a, high_a, _) in enumerate(columns):
    for net_b, x_b, low_b, high_b, _ in columns[index + 1:]:
        if net_a != net_b and abs(x_a - x_b) < COLUMN + 0.3 and low_a < high_b + COLUMN and low_b < high_a + COLUMN:
            raise SystemExit(f"columns of {net_a} and {net_b} touch at x {x_a:.3f} and {x_b:.3f}")

# Ports on the rails
kit.label(top, "vdda", "m2", x_left + 1.0, Y_VDDA, (x_left, Y_VDDA - 0.6, x_left + 2.0, Y_VDDA + 0.6))
kit.label(top, "vssa", "m2", x_left + 1.0, Y_VSSA, (x_left, Y_VSSA - 0.6, x_left + 2.0, Y_VSSA + 0.6))

kit.write(library, sys.argv[1] if len(sys.argv) > 1 else "build/layout/detector.gds")
