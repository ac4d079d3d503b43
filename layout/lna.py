# LNA layout

import math
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
STRAP = 1.0
PITCH = 2.0
GAP = 0.4
WELL_GAP = 1.4
EDGE = 0.6
MARGIN = 2.0
ROW_GAP = 0.45
UNIT_GAP = 1.6
CELL_EDGE = 1.68
MIM_CLEARANCE = 1.4
MIM_SIDE = 30.0

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna.gds"
schematic = sys.argv[2] if len(sys.argv) > 2 else os.environ.get("LNA_SCHEMATIC", "ip/lna.spice")
netlist = kit.read_netlist(schematic, "lna")
print(f"drawing the LNA of {schematic}", file=sys.stderr)

library = gdstk.Library("lna", unit=1e-6, precision=5e-9)
top = library.new_cell("lna")
devices = kit.Kit(library, "lna")


def size(value):
    return round(value, 3)


def fingers(name):
    return int(round(netlist[name].get("nf", 1)))


def transistor(name, count=None):
    item = netlist[name]
    return devices.device(item.model, w=size(item["w"] / fingers(name)), l=size(item["l"]), nf=count or fingers(name))


def resistor(name):
    item = netlist[name]
    return devices.device(f"{item.model}_{item['w']:.2f}".replace(".", "p"), l=size(item["l"]))


def pieces(item):
    """Units that a MIM capacitor is drawn in, since the kit's generator stops at 30 um a side."""
    return 1 if max(item["w"], item["l"]) <= MIM_SIDE else math.ceil(item["w"] * item["l"] / MIM_SIDE ** 2)


def capacitor(item):
    """Request one unit of a MIM capacitor, of its whole area or of an equal share of it."""
    area = item["w"] * item["l"] / pieces(item)
    if pieces(item) == 1:
        return devices.device(item.model, w=size(item["w"]), l=size(item["l"]))
    width = size(math.sqrt(area))
    return devices.device(item.model, w=width, l=size(area / width))


def diode(name):
    """Request a diode of the netlist's area and perimeter, drawn as the rectangle that has both."""
    item = netlist[name]
    area, perimeter = item["area"], item["perim"]
    # Magic writes um2 as 1e12 and um as 1e6; plain SI values and plain microns are read too
    area *= 1e-12 if area > 1e6 else 1e12 if area < 1e-6 else 1.0
    perimeter *= 1e-6 if perimeter > 1e4 else 1e6 if perimeter < 1e-3 else 1.0
    mean = perimeter / 4
    spread = math.sqrt(max(mean * mean - area, 0.0))
    return devices.device(item.model, w=size(mean + spread), l=size(area / (mean + spread)))


def units(top_net, bottom_net):
    """The capacitor units between two nets, top plate first."""
    found = [item for item in netlist.values() if item.model == MIM and item.nets == [top_net, bottom_net]]
    if not found:
        raise ValueError(f"no capacitor from {top_net} to {bottom_net} in {schematic}")
    return found


def pitch_of(name):
    return netlist[name]["l"] + 0.29


def middle_out(count):
    """Indices from the middle outward, alternating sides."""
    order = [count // 2] if count % 2 else []
    for offset in range(1, count):
        for index in (count // 2 - offset, (count - 1) // 2 + offset):
            if 0 <= index < count and index not in order:
                order.append(index)
    return order


def spread_evenly(total, count):
    """Split a count into parts that differ by at most one, the larger ones mirrored about the middle."""
    base, extra = divmod(total, count)
    parts = [base] * count
    order = middle_out(count)
    for index in order[:extra]:
        parts[index] += 1
    return parts


def diode_slots(count, rows):
    """Side and centre slots of the reference diode in each header row.

    Side slots come in twos, a quarter of the way in from each end of a row, and rows take them in pairs
    mirrored about the middle row, alternate rows first. What is left sits at the centre of the middle row."""
    side = [0] * rows
    centre = [0] * rows
    groups = [(row, rows - 1 - row) for row in range(0, rows // 2, 2)]
    if rows % 2:
        groups.append((rows // 2,))
    groups += [(row, rows - 1 - row) for row in range(1, rows // 2, 2)]
    left = count
    while True:
        placed = False
        for group in groups:
            if left >= 2 * len(group):
                for row in group:
                    side[row] += 1
                left -= 2 * len(group)
                placed = True
        if not placed:
            break
    middle = [rows // 2] if rows % 2 else [rows // 2 - 1, rows // 2]
    for index, row in enumerate(middle):
        centre[row] += (left + len(middle) - 1 - index) // len(middle)
    return side, centre


def row_pattern(header, side, centre):
    """Header and diode segments of one row, left to right."""
    if not side and not centre:
        return [("header", header)]
    if not side:
        first = header // 2
        return [("header", first), ("diode", centre), ("header", header - first)]
    outer = max(1, round((header + 2 * side + centre) / 4 - side / 2))
    inner = header - 2 * outer
    if inner < (2 if centre else 1):
        raise ValueError(f"a header row of {header} fingers can't hold diode slots of {side} and {centre}")
    if not centre:
        return [("header", outer), ("diode", side), ("header", inner), ("diode", side), ("header", outer)]
    first = inner // 2
    return [("header", outer), ("diode", side), ("header", first), ("diode", centre),
            ("header", inner - first), ("diode", side), ("header", outer)]


def plan_header(header, diode, rows, pitch):
    """Segments of each header row, the reference diode among them, rows of equal width.

    A row with diode segments has more cells, each with its own guard ring, so it takes fewer header fingers."""
    side, centre = diode_slots(diode, rows)
    segments = [len(row_pattern(header, s, c)) for s, c in zip(side, centre)]
    cost = CELL_EDGE + GAP
    width = ((header + diode) * pitch + sum(segments) * cost) / rows
    ideal = [(width - count * cost) / pitch - 2 * s - c for count, s, c in zip(segments, side, centre)]
    counts = [round(value) for value in ideal]
    order = middle_out(rows)
    step = 0
    while sum(counts) != header:
        counts[order[step % rows]] += 1 if sum(counts) < header else -1
        step += 1
    return [row_pattern(count, s, c) for count, s, c in zip(counts, side, centre)]


# Plan the header rows of stage 1, with the reference diode among them
header_fingers, diode_fingers = fingers("xheader1"), fingers("xbias_diode")
stage1_width = fingers("xamp1p") * pitch_of("xamp1p") + CELL_EDGE
row_count = max(1, round((header_fingers + diode_fingers) * pitch_of("xheader1") / (stage1_width - 5 * CELL_EDGE)))
header1_plan = plan_header(header_fingers, diode_fingers, row_count, pitch_of("xheader1"))
segment_model = {"diode": "xbias_diode", "out": "xbias_out", "n1": "xbias_n1", "pa": "xbias_pa", "pb": "xbias_pb"}


def pair_plan(outer, inner):
    """Rows of a mirror output with its input in the middle of each row, two input fingers a row."""
    count = max(1, fingers(inner) // 2)
    plan = []
    for inner_part, outer_part in zip(spread_evenly(fingers(inner), count), spread_evenly(fingers(outer), count)):
        left = outer_part // 2
        plan.append([("out", left), ("n1", inner_part), ("out", outer_part - left)])
    return plan


# Plan the threshold mirror rows and the loop's diode beside its copy
bias_pair_plan = pair_plan("xbias_out", "xbias_n1")
loop_plan = [[("pa", fingers("xbias_pa")), ("pb", fingers("xbias_pb"))]]


def header_rows(name, amplifier):
    """Rows of a header as wide as its amplifier's PMOS, each wide enough for three straps."""
    per_row = max(8, int((fingers(amplifier) * pitch_of(amplifier)) // pitch_of(name)))
    count = max(1, fingers(name) // per_row)
    return [[("header", part)] for part in spread_evenly(fingers(name), count)]


header2_plan = header_rows("xheader2", "xamp2p")
header_ref_plan = header_rows("xheader_ref", "xrefp")

# Request the device cells
amp1n, amp1p = transistor("xamp1n"), transistor("xamp1p")
amp2n, amp2p = transistor("xamp2n"), transistor("xamp2p")
refn, refp = transistor("xrefn"), transistor("xrefp")
segment_keys = {}
for plan, owner in ((header1_plan, "xheader1"), (header2_plan, "xheader2"), (header_ref_plan, "xheader_ref"),
                    (bias_pair_plan, "xbias_out"), (loop_plan, "xbias_pa")):
    for row in plan:
        for kind, count in row:
            name = owner if kind == "header" else segment_model[kind]
            segment_keys[(owner, kind, count)] = transistor(name, count)
feedback1 = [resistor(name) for name in ("xfeedback1a", "xfeedback1b")]
feedback2, feedback_ref, bias_resistor = resistor("xfeedback2"), resistor("xfeedback_ref"), resistor("xbias_res")
esd_n, esd_p = diode("xesd_n"), transistor("xesd_p")
LOGIC = ["xenable1n", "xenable1p", "xenable2n", "xenable2p", "xpassn", "xpassp", "xpullup", "xbias_off", "xbias_up",
         "xstart_off", "xstart_kick", "xstart_sense", "xstart_up1", "xstart_up2", "xbias_sw", "xbias_n2"]
logic_keys = {name: transistor(name) for name in LOGIC}
couple = units("stage1_out", "stage2_in")
rail1_caps, rail2_caps = units("rail1", "vssa"), units("rail2", "vssa")
couple_key = capacitor(couple[0])
rail1_key, rail2_key = capacitor(rail1_caps[0]), capacitor(rail2_caps[0])
rail_ref_item = units("rail_ref", "vssa")[0]
rail_ref_key = capacitor(rail_ref_item)
hold_key = capacitor(units("ref_in", "vssa")[0])
gate_cap_key = capacitor(units("header_gate", "vdda")[0])
bias_caps = units("bias_b", "vssa")
bias_cap_key = capacitor(bias_caps[0])
devices.generate()


def extent(key):
    (x0, y0), (x1, y1) = devices.cells[key].bounding_box()
    return x0, y0, x1, y1


def width_of(key):
    x0, _, x1, _ = extent(key)
    return x1 - x0


def height_of(key):
    _, y0, _, y1 = extent(key)
    return y1 - y0


def place(key, left, bottom):
    """Place a device cell by the lower left corner of its bounding box."""
    x0, y0, _, _ = extent(key)
    return devices.place(top, key, left - x0, bottom - y0)


def probe(key):
    return kit.Placed(devices.cells[key], 0.0, 0.0)


def strap(x, y0, y1):
    return kit.rect(top, "m3", x - STRAP / 2, min(y0, y1), x + STRAP / 2, max(y0, y1))


def middle(box):
    return (box[1] + box[3]) / 2


def spans(bar, x, margin=0.3):
    return bar[0] + margin <= x <= bar[2] - margin


def top_body_bar(placed):
    """Contact the top side of a device's guard ring, away from the drain bar near the bottom."""
    x0, _, x1, y1 = placed.ring()
    return kit.body_bar(top, (x0 + 0.17, y1 - 0.17, x1 - 0.17, y1))


def pads(placed):
    """A resistor's two first-metal pads, upper one first."""
    found = sorted(placed.shapes("m1"), key=lambda box: box[1])
    return found[-1], found[0]


def pad_via(pad):
    """First to second metal over a resistor or diode pad, filling its middle."""
    x0, y0, x1, y1 = pad
    kit.via(top, "m1", "m2", (x0 + x1) / 2, middle(pad), x1 - x0 - 0.12, min(y1 - y0, 0.6))
    return middle(pad)


def link(layer, x0, x1, y, height=0.6):
    return kit.rect(top, layer, x0, y - height / 2, x1, y + height / 2)


def tie_down(bar, xs, floor):
    """Run first-metal links from a body bar down to the guard ring."""
    for x in xs:
        kit.rect(top, "m1", x - 0.3, floor, x + 0.3, bar[3])


def plan_width(owner, plan):
    return sum(width_of(segment_keys[(owner, kind, count)]) for kind, count in plan) + GAP * (len(plan) - 1)


class Row:
    """A row of segment cells, joined on gate, source and body, and on drains where neighbours share a kind."""

    def __init__(self, owner, plan, x_centre, bottom):
        keys = [segment_keys[(owner, kind, count)] for kind, count in plan]
        total = sum(width_of(key) for key in keys) + GAP * (len(keys) - 1)
        x = x_centre - total / 2
        self.cells = []
        for (kind, _), key in zip(plan, keys):
            placed = place(key, x, bottom)
            self.cells.append((kind, placed, kit.connect_mos(top, placed)))
            x += width_of(key) + GAP
        self.box = (x_centre - total / 2, bottom, x_centre + total / 2, bottom + max(height_of(key) for key in keys))
        for (kind_a, _, a), (kind_b, _, b) in zip(self.cells, self.cells[1:]):
            for name, layer in (("g", "m1"), ("s", "m2"), ("b", "m1")):
                kit.rect(top, layer, a[name][2] - 0.05, a[name][1], b[name][0] + 0.05, a[name][3])
            if kind_a == kind_b:
                kit.rect(top, "m2", a["d"][2] - 0.05, a["d"][1], b["d"][0] + 0.05, a["d"][3])
        # Join a diode segment's drain to its own gate bar
        for kind, placed, terminals in self.cells:
            drain, gate = netlist[owner if kind == "header" else segment_model[kind]].nets[:2]
            if drain == gate:
                x = (terminals["d"][0] + terminals["d"][2]) / 2
                y_gate = kit.drop(top, terminals["g"], "m1", x, "m2", align="low")
                kit.rect(top, "m2", x - 0.13, terminals["d"][1], x + 0.13, y_gate)
        self.gate = (self.cells[0][2]["g"][0], self.cells[0][2]["g"][1], self.cells[-1][2]["g"][2], self.cells[0][2]["g"][3])
        self.source = (self.cells[0][2]["s"][0], self.cells[0][2]["s"][1], self.cells[-1][2]["s"][2], self.cells[0][2]["s"][3])
        self.body = (self.cells[0][2]["b"][0], self.cells[0][2]["b"][1], self.cells[-1][2]["b"][2], self.cells[0][2]["b"][3])

    def runs(self):
        """Header drain bars grouped into the runs that the second metal joins."""
        found, current = [], []
        for kind, _, terminals in self.cells:
            if kind == "header":
                current.append(terminals["d"])
            elif current:
                found.append(current)
                current = []
        if current:
            found.append(current)
        return found


def header_block(owner, plan, x_centre, bottom):
    rows = []
    for pattern in plan:
        row = Row(owner, pattern, x_centre, bottom)
        rows.append(row)
        bottom = row.box[3] + ROW_GAP
    box = (min(r.box[0] for r in rows), rows[0].box[1], max(r.box[2] for r in rows), rows[-1].box[3])
    kit.rect(top, "nwell", *box)
    return rows, box


def drop_rows(rows, net, x):
    """Drop a strap onto every row bar of its net that it crosses, and return the lowest and highest drops."""
    found = []
    for row in rows:
        if net == "drain":
            for run in row.runs():
                for bar in run:
                    if spans(bar, x):
                        kit.drop(top, bar, "m2", x)
                        found.append(middle(bar))
        elif net == "source":
            kit.drop(top, row.source, "m2", x)
            kit.drop(top, row.body, "m1", x, align="high")
            found += [middle(row.source), middle(row.body)]
        else:
            kit.drop(top, row.gate, "m1", x, align="low")
            found.append(middle(row.gate))
    if not found:
        return None, None
    return min(found), max(found)


def check_runs(rows, xs, owner):
    for index, row in enumerate(rows):
        for run in row.runs():
            if not any(spans(bar, x) for bar in run for x in xs):
                raise RuntimeError(f"{owner} row {index}: a run of header fingers has no drain strap")


y_base = EDGE + MARGIN
x_ring0 = 0.0
straps = {net: [] for net in ("vssa", "vdda", "header_gate", "bias_b", "rail1", "rail2")}
ring_ties = []

# Left column: the straps of the input diodes and resistors, the diodes, then the feedback resistors above them
x_vdda_left = EDGE + MARGIN + STRAP / 2
x_vssa_left = x_vdda_left + PITCH
column_left = x_vssa_left + STRAP / 2 + 1.2
diode_height = max(height_of(esd_n), height_of(esd_p))
resistor_width = sum(width_of(key) for key in feedback1) + GAP
column_width = max(resistor_width, width_of(esd_p) + GAP + width_of(esd_n))
x_rf = column_left + column_width + 1.3

# Stage 1 amplifier pair, raised if the resistors' upper pads would not reach the PMOS drain bar
x_stage1 = x_rf + STRAP / 2 + 1.2
n1_probe, p1_probe, resistor_probe = probe(amp1n), probe(amp1p), probe(feedback1[0])
_, p_bottom, _, p_top = p1_probe.diffusion()
drain_above_cell = p_bottom + 0.25 * (p_top - p_bottom) - extent(amp1p)[1]
upper_pad_above_cell = middle(pads(resistor_probe)[0]) - extent(feedback1[0])[1]
resistor_floor = y_base + diode_height + GAP + 0.6
y_p1 = max(y_base + height_of(amp1n) + 1.0, resistor_floor + upper_pad_above_cell - drain_above_cell)
a1n = place(amp1n, x_stage1, y_base)
a1p = place(amp1p, x_stage1, y_p1)
t1n = kit.connect_mos(top, a1n)
t1p = kit.connect_mos(top, a1p, source_at=0.75, drain_at=0.25)
t1p["top"] = top_body_bar(a1p)
y_drain1 = middle(t1p["d"])

# Input protection on the floor of the left column: the PMOS held off at the left, the n diode at the right,
# the diode's pad and the PMOS's drain bar each on a line to the rf_in strap
y_diodes = y_base + diode_height / 2
esd_p_cell = place(esd_p, column_left, y_base)
esd_n_cell = devices.place(top, esd_n, column_left + width_of(esd_p) + GAP - extent(esd_n)[0], y_diodes)
pad = esd_n_cell.shapes("m1")[0]
pad_via(pad)
bar = kit.ring_bar(top, esd_n_cell)
tie_down(bar, [(bar[0] + bar[2]) / 2], EDGE / 2)
link("m2", (pad[0] + pad[2]) / 2, x_rf, y_diodes)
kit.via(top, "m2", "m3", x_rf, y_diodes, STRAP, 0.6)
esd_terms = kit.connect_mos(top, esd_p_cell)
y_esd_drain = middle(esd_terms["d"])
if abs(y_esd_drain - y_diodes) < 1.0:
    raise RuntimeError("the protection PMOS's drain link would run beside the n diode's pad link")
link("m2", esd_terms["d"][2] - 0.1, x_rf, y_esd_drain)
kit.via(top, "m2", "m3", x_rf, y_esd_drain, STRAP, 0.6)
# Gate, source and n-well ring to the vdda strap at the left, so the PMOS stays off
kit.hook(top, esd_terms["s"], "m2", x_vdda_left)
kit.hook(top, esd_terms["g"], "m1", x_vdda_left, "low")
kit.hook(top, esd_terms["b"], "m1", x_vdda_left, "high")
straps["vdda"].append((x_vdda_left, middle(esd_terms["b"])))

# Feedback resistors: upper pads on the PMOS drain bar, lower pads to rf_in, bodies to the left vssa strap
y_resistors = y_drain1 - upper_pad_above_cell
resistors = []
x = column_left + column_width - resistor_width
for key in feedback1:
    resistors.append(place(key, x, y_resistors))
    x += width_of(key) + GAP
upper = [pads(cell)[0] for cell in resistors]
lower = [pads(cell)[1] for cell in resistors]
for pad in upper + lower:
    pad_via(pad)
link("m2", upper[0][0] + 0.1, t1p["d"][0] + 0.2, y_drain1, t1p["d"][3] - t1p["d"][1])
y_lower = middle(lower[0])
link("m2", lower[0][0] + 0.1, x_rf, y_lower)
kit.via(top, "m2", "m3", x_rf, y_lower, STRAP, 0.6)
bodies = [kit.ring_bar(top, cell) for cell in resistors]
kit.rect(top, "m1", bodies[0][0], bodies[0][1], bodies[-1][2], bodies[0][3])
kit.hook(top, bodies[0], "m1", x_vssa_left, "high")
strap(x_vssa_left, EDGE / 2, middle(bodies[0]))
ring_ties.append((x_vssa_left, "bottom"))

# Stage 1 gates and drains
kit.hook(top, t1n["g"], "m1", x_rf, "low")
kit.hook(top, t1p["g"], "m1", x_rf, "low")
strap(x_rf, 0.0, middle(t1p["g"]) + 0.2)
x_stage1_out = max(a1n.bbox()[2], a1p.bbox()[2]) + 1.2
kit.hook(top, t1n["d"], "m2", x_stage1_out)
kit.hook(top, t1p["d"], "m2", x_stage1_out)
stage1_low, stage1_high = middle(t1n["d"]) - 0.3, middle(t1p["d"]) + 0.3
strap(x_stage1_out, stage1_low, stage1_high)

# Stage 1 NMOS source to the guard ring below
n_strips = a1n.strips()
for x in (n_strips[2][0] + 0.13, (a1n.bbox()[0] + a1n.bbox()[2]) / 2, n_strips[-3][2] - 0.13):
    kit.drop(top, t1n["s"], "m2", x)
    kit.drop(top, t1n["b"], "m1", x, align="high")
    strap(x, EDGE / 2, middle(t1n["s"]))
    ring_ties.append((x, "bottom"))
tie_down(t1n["b"], [a1n.bbox()[0] + 2.0, a1n.bbox()[2] - 2.0], EDGE / 2)

# Stage 1 header rows, the reference diode among them, centred over the PMOS
x_header1 = (a1p.bbox()[0] + a1p.bbox()[2]) / 2
rows1, block1 = header_block("xheader1", header1_plan, x_header1, a1p.bbox()[3] + WELL_GAP)
row_width = sum(row.box[2] - row.box[0] for row in rows1) / len(rows1)
row_left = x_header1 - row_width / 2
rail1_xs = [row_left + row_width * fraction for fraction in (0.125, 0.375, 0.625, 0.875)]
check_runs(rows1, rail1_xs, "header1")
for x in rail1_xs:
    low, high = drop_rows(rows1, "drain", x)
    if spans(t1p["s"], x):
        kit.drop(top, t1p["s"], "m2", x)
        kit.drop(top, t1p["top"], "m1", x, align="low")
    straps["rail1"].append((x, middle(t1p["s"])))
for fraction, net in ((0.25, "vdda"), (0.75, "vdda"), (0.5, "header_gate")):
    x = row_left + row_width * fraction
    low, _ = drop_rows(rows1, "source" if net == "vdda" else "gate", x)
    straps[net].append((x, low))
device_top = block1[3]

# Interstage coupling capacitors beside stage 1: top plates to stage1_out from the left, bottom plates to stage 2
couple_rows = len(couple) if len(couple) <= 4 else math.ceil(len(couple) / math.ceil(len(couple) / 4))
couple_columns = math.ceil(len(couple) / couple_rows)


def array(key, count, columns, rows, left, bottom):
    """Place capacitor units column by column, join their bottom plates on third metal and top plates on fourth."""
    cx0, cy0, cx1, cy1 = extent(key)
    width, height = cx1 - cx0, cy1 - cy0
    grid = {}
    for index in range(count):
        column, row = divmod(index, rows)
        grid[(column, row)] = place(key, left + column * (width + UNIT_GAP), bottom + row * (height + UNIT_GAP))
    plates = {spot: max(unit.shapes("m4"), key=lambda box: box[2] - box[0]) for spot, unit in grid.items()}
    for (column, row), unit in grid.items():
        x_a, y_a, x_b, y_b = unit.bbox()
        if (column + 1, row) in grid:
            kit.rect(top, "m3", x_b - 0.1, y_a + 2.0, grid[(column + 1, row)].bbox()[0] + 0.1, y_b - 2.0)
        if (column, row + 1) in grid:
            kit.rect(top, "m3", x_a + 2.0, y_b - 0.1, x_b - 2.0, grid[(column, row + 1)].bbox()[1] + 0.1)
            plate, above = plates[(column, row)], plates[(column, row + 1)]
            centre = (plate[0] + plate[2]) / 2
            kit.rect(top, "m4", centre - 2.0, plate[3] - 0.1, centre + 2.0, above[1] + 0.1)
    # Join the top plates of neighbouring columns in the gap above the first row, clear of the bottom-plate strips
    if columns > 1 and rows > 1:
        y_gap = grid[(0, 0)].bbox()[3] + UNIT_GAP / 2
        ends = [(plates[(column, 0)][0] + plates[(column, 0)][2]) / 2 for column in range(columns)]
        kit.rect(top, "m4", ends[0] - 2.0, y_gap - 0.4, ends[-1] + 2.0, y_gap + 0.4)
    return grid, plates


x_couple = x_stage1_out + STRAP / 2 + MIM_CLEARANCE
couple_grid, couple_plates = array(couple_key, len(couple), couple_columns, couple_rows, x_couple, y_base)
y_stage1_out = (stage1_low + stage1_high) / 2
kit.via(top, "m3", "m4", x_stage1_out, y_stage1_out, STRAP, STRAP)
kit.rect(top, "m4", x_stage1_out - STRAP / 2, y_stage1_out - 0.5, couple_plates[(0, 0)][0] + 1.0, y_stage1_out + 0.5)
couple_box = (x_couple, y_base, max(unit.bbox()[2] for unit in couple_grid.values()),
              max(unit.bbox()[3] for unit in couple_grid.values()))
device_top = max(device_top, couple_box[3])

# Stage 2: gate strap against the capacitors' bottom plates, devices, output strap, feedback resistor
x_stage2_in = couple_box[2] + STRAP / 2 + 0.5
last_unit = couple_grid[(couple_columns - 1, 0)].bbox()
x_stage2 = x_stage2_in + STRAP / 2 + 1.2


def amplifier(n_key, p_key, left, gate_x):
    """An inverter column: NMOS at the bottom, PMOS above, gates hooked to a strap on the left."""
    n_cell = place(n_key, left, y_base)
    p_cell = place(p_key, left, n_cell.bbox()[3] + 1.0)
    n_terms = kit.connect_mos(top, n_cell)
    p_terms = kit.connect_mos(top, p_cell, source_at=0.75, drain_at=0.25)
    p_terms["top"] = top_body_bar(p_cell)
    kit.hook(top, n_terms["g"], "m1", gate_x, "low")
    kit.hook(top, p_terms["g"], "m1", gate_x, "low")
    strap(gate_x, middle(n_terms["g"]) - 0.3, middle(p_terms["g"]) + 0.3)
    out_x = max(n_cell.bbox()[2], p_cell.bbox()[2]) + 1.2
    kit.hook(top, n_terms["d"], "m2", out_x)
    kit.hook(top, p_terms["d"], "m2", out_x)
    strap(out_x, 0.0, middle(p_terms["d"]) + 0.3)
    # NMOS source to the guard ring, through the device
    x_source = n_cell.strips()[2][0] + 0.13 if len(n_cell.strips()) > 2 else (n_cell.bbox()[0] + n_cell.bbox()[2]) / 2
    kit.drop(top, n_terms["s"], "m2", x_source)
    kit.drop(top, n_terms["b"], "m1", x_source, align="high")
    strap(x_source, EDGE / 2, middle(n_terms["s"]))
    ring_ties.append((x_source, "bottom"))
    tie_down(n_terms["b"], [n_cell.bbox()[2] - 1.0], EDGE / 2)
    return n_cell, p_cell, n_terms, p_terms, out_x


def feedback(key, placed_p, p_terms, out_x, left, low_floor):
    """A feedback resistor right of the output strap: upper pad on the PMOS gate bar, lower pad to the output."""
    cell_probe = probe(key)
    upper_above = middle(pads(cell_probe)[0]) - extent(key)[1]
    bottom = max(low_floor, middle(p_terms["g"]) - upper_above)
    placed = place(key, left, bottom)
    high, low = pads(placed)
    if not (high[1] <= middle(p_terms["g"]) <= high[3]):
        raise RuntimeError(f"{key[0]} does not reach its gate bar")
    kit.rect(top, "m1", p_terms["g"][2] - 0.05, p_terms["g"][1], high[0] + 0.1, p_terms["g"][3])
    y_low = pad_via(low)
    link("m2", out_x, (low[0] + low[2]) / 2, y_low)
    kit.via(top, "m2", "m3", out_x, y_low, STRAP, 0.6)
    body = kit.ring_bar(top, placed)
    tie_down(body, [(body[0] + body[2]) / 2], EDGE / 2)
    return placed


def stage_straps(p_terms, rows, rail_net=None):
    """Rail, vdda and header_gate straps over a PMOS and its header rows; returns the rail strap and its span."""
    left = max(p_terms["s"][0], max(row.source[0] for row in rows)) + 0.5
    right = min(p_terms["s"][2], min(row.source[2] for row in rows)) - 0.5
    x_rail = (left + right) / 2
    check_runs(rows, [x_rail], "header")
    kit.drop(top, p_terms["s"], "m2", x_rail)
    kit.drop(top, p_terms["top"], "m1", x_rail, align="low")
    _, high = drop_rows(rows, "drain", x_rail)
    if rail_net:
        straps[rail_net].append((x_rail, middle(p_terms["s"])))
    row_left = max(row.source[0] for row in rows) + 0.5
    row_right = min(row.source[2] for row in rows) - 0.5
    choices = [x for x in (x_rail - 1.5, x_rail + 1.5, x_rail - 3.0, x_rail + 3.0) if row_left <= x <= row_right]
    if len(choices) < 2:
        raise RuntimeError("header rows too narrow for their straps")
    for x, net in zip(choices, ("vdda", "header_gate")):
        low, _ = drop_rows(rows, "source" if net == "vdda" else "gate", x)
        straps[net].append((x, low))
    return x_rail, middle(p_terms["s"]), high


a2n, a2p, t2n, t2p, x_lna_out = amplifier(amp2n, amp2p, x_stage2, x_stage2_in)
kit.rect(top, "m3", last_unit[2] - 0.1, max(last_unit[1] + 1.0, middle(t2n["g"]) - 0.3), x_stage2_in,
         min(last_unit[3] - 1.0, middle(t2p["g"]) + 0.3))
rows2, block2 = header_block("xheader2", header2_plan, (a2p.bbox()[0] + a2p.bbox()[2]) / 2, a2p.bbox()[3] + WELL_GAP)
stage_straps(t2p, rows2, "rail2")
r2 = feedback(feedback2, a2p, t2p, x_lna_out, max(x_lna_out + STRAP / 2 + GAP, block2[2] + GAP), y_base)
device_top = max(device_top, block2[3], r2.bbox()[3])

# Replica: the same column in the same orientation
x_ref_in = max(r2.bbox()[2], block2[2]) + 1.0
# The replica's header rows are wider than its one-finger PMOS, so the column moves right until they clear
# stage 2's header well and the ref_in strap, which rises past them to the replica resistor's upper pad
ref_block_width = max(plan_width("xheader_ref", row) for row in header_ref_plan)
ref_block_left = max(block2[2] + WELL_GAP, x_ref_in + STRAP / 2 + 1.0)
x_replica = max(x_ref_in + STRAP / 2 + 1.2, ref_block_left + ref_block_width / 2 - width_of(refp) / 2)
arn, arp, trn, trp, x_lna_ref = amplifier(refn, refp, x_replica, x_ref_in)
rows_ref, block_ref = header_block("xheader_ref", header_ref_plan, arp.bbox()[0] + width_of(refp) / 2,
                                   arp.bbox()[3] + WELL_GAP)
x_rail_ref, rail_ref_low, rail_ref_high = stage_straps(trp, rows_ref)
resistor_ref = place(feedback_ref, max(x_lna_ref + STRAP / 2 + GAP, block_ref[2] + GAP), y_base)
high, low = pads(resistor_ref)
y_low = pad_via(low)
link("m2", x_lna_ref, (low[0] + low[2]) / 2, y_low)
kit.via(top, "m2", "m3", x_lna_ref, y_low, STRAP, 0.6)
y_ref_in = middle(high)
kit.via(top, "m1", "m4", (high[0] + high[2]) / 2, y_ref_in, high[2] - high[0] - 0.1, 0.7)
body = kit.ring_bar(top, resistor_ref)
tie_down(body, [(body[0] + body[2]) / 2], EDGE / 2)
strap(x_ref_in, middle(trn["g"]) - 0.3, y_ref_in + 0.5)
kit.via(top, "m3", "m4", x_ref_in, y_ref_in, STRAP, STRAP)
device_top = max(device_top, block_ref[3], resistor_ref.bbox()[3])

# Enable buffer, header switches and the bias loop, stacked left of their straps
x_logic = max(resistor_ref.bbox()[2], block_ref[2]) + 2.0
logic_width = max([width_of(key) for key in logic_keys.values()] + [plan_width("xbias_pa", loop_plan[0])]
                  + [plan_width("xbias_out", plan) for plan in bias_pair_plan])
LOGIC_NETS = ["rf_en", "en_b", "en", "ibias_lna", "start", "start_m", "bias_s", "loop_g", "bias_b", "header_gate",
              "vdda", "vssa", "bias_a"]
x_net = {net: x_logic + logic_width + 1.5 + PITCH * index for index, net in enumerate(LOGIC_NETS)}
y = y_base
logic_low = {}
logic_high = {}


hooks = {net: [] for net in LOGIC_NETS}


def reach(net, y_at):
    hooks[net].append(y_at)
    logic_low[net] = min(logic_low.get(net, y_at), y_at)
    logic_high[net] = max(logic_high.get(net, y_at), y_at)


for name in LOGIC:
    key = logic_keys[name]
    placed = place(key, x_logic, y + (0.9 if fingers(name) == 1 else 0.5))
    drain, gate, source, bulk = netlist[name].nets
    if fingers(name) == 1:
        ends = kit.connect_small(top, placed)
        for terminal, net in (("s", source), ("d", drain), ("g", gate), ("b", bulk)):
            kit.hook(top, ends[terminal], "m1" if terminal == "b" else "m2", x_net[net], "high")
            reach(net, middle(ends[terminal]))
    else:
        ends = kit.connect_mos(top, placed)
        for terminal, net, align in (("s", source, "middle"), ("d", drain, "middle"), ("g", gate, "low"),
                                     ("b", bulk, "high")):
            kit.hook(top, ends[terminal], "m1" if terminal in "gb" else "m2", x_net[net], align)
            reach(net, middle(ends[terminal]))
    y = placed.bbox()[3] + 2.6

# Place the loop's diode beside its copy, in one well
loop = Row("xbias_pa", loop_plan[0], x_logic + plan_width("xbias_pa", loop_plan[0]) / 2, y + 0.5)
kit.rect(top, "nwell", *loop.box)
copy_drain = loop.cells[-1][2]["d"]
for bar, layer, net, align in ((copy_drain, "m2", "bias_s", "middle"), (loop.gate, "m1", "loop_g", "low"),
                               (loop.source, "m2", "vdda", "middle"), (loop.body, "m1", "vdda", "high")):
    kit.hook(top, bar, layer, x_net[net], align)
    reach(net, middle(bar))
y = loop.box[3] + 2.6

# Interleave the threshold device with its copy: the copy on both sides of it in every row
pair_width = max(plan_width("xbias_out", plan) for plan in bias_pair_plan)
pair_rows = []
for plan in bias_pair_plan:
    row = Row("xbias_out", plan, x_logic + pair_width / 2, y)
    pair_rows.append(row)
    y = row.box[3] + ROW_GAP
pair_top = max(row.box[3] for row in pair_rows)


def segment_strap(kind, index, at):
    """A point along the drain bar of one segment kind, the same in every pair row."""
    bars = [[terminals["d"] for found, _, terminals in row.cells if found == kind][index] for row in pair_rows]
    x = bars[0][0] + at * (bars[0][2] - bars[0][0])
    if not all(spans(bar, x, 0.0) for bar in bars):
        raise RuntimeError(f"the {kind} segments of the threshold mirror are not aligned")
    return x, bars


# Strap the pair rows in the block, then take each strap to its net on fourth metal above the block
first_source = pair_rows[0].cells[0][2]["s"]
pair_straps = {"header_gate": [segment_strap("out", 0, 0.5), segment_strap("out", 1, 0.5)],
               "bias_b": [segment_strap("n1", 0, 0.5)]}
x_bias_a = segment_strap("out", 1, 0.5)[0] + 2.0
x_vssa = first_source[0] + 0.8
y_bar = pair_top + 1.5
for net, found in pair_straps.items():
    for x, bars in found:
        for bar in bars:
            kit.drop(top, bar, "m2", x)
        strap(x, middle(bars[0]) - 0.3, y_bar + 0.5)
        kit.via(top, "m3", "m4", x, y_bar, STRAP, STRAP)
    link("m4", min(x for x, _ in found) - 0.5, x_net[net] + 0.5, y_bar, 1.0)
    kit.via(top, "m3", "m4", x_net[net], y_bar, STRAP, STRAP)
    reach(net, y_bar)
    y_bar += 1.6
for net, x, terminals in (("bias_a", x_bias_a, ("gate",)), ("vssa", x_vssa, ("source", "body"))):
    for row in pair_rows:
        if "gate" in terminals:
            kit.drop(top, row.gate, "m1", x, align="low")
        else:
            kit.drop(top, row.source, "m2", x)
            kit.drop(top, row.body, "m1", x, align="high")
    strap(x, middle(pair_rows[0].body if net == "vssa" else pair_rows[0].gate) - 0.3, y_bar + 0.5)
    kit.via(top, "m3", "m4", x, y_bar, STRAP, STRAP)
    link("m4", x - 0.5, x_net[net] + 0.5, y_bar, 1.0)
    kit.via(top, "m3", "m4", x_net[net], y_bar, STRAP, STRAP)
    reach(net, y_bar)
    y_bar += 1.6
pair_bars = (pair_top + 1.0, y_bar - 1.1)
logic_top = y_bar

# Bias resistor right of the straps: its upper pad beside bias_a, its lower pad and body down to the guard ring
bias_probe = probe(bias_resistor)
upper_above = middle(pads(bias_probe)[0]) - extent(bias_resistor)[1]
bottom = y_base
while any(abs(bottom + upper_above - y_hook) < 0.8 for y_hook in hooks["bias_a"]):
    bottom += 0.5
bias_res = place(bias_resistor, x_net["bias_a"] + STRAP / 2 + 1.0, bottom)
high, low = pads(bias_res)
y_pad = pad_via(high)
link("m2", x_net["bias_a"], (high[0] + high[2]) / 2, y_pad)
kit.via(top, "m2", "m3", x_net["bias_a"], y_pad, STRAP, 0.6)
reach("bias_a", y_pad)
body = kit.ring_bar(top, bias_res)
x_low = (low[0] + low[2]) / 2
kit.rect(top, "m1", x_low - 0.3, EDGE / 2, x_low + 0.3, low[3])
logic_top = max(logic_top, bias_res.bbox()[3])
for net in ("en_b", "en", "bias_a", "start", "start_m", "bias_s", "loop_g"):
    strap(x_net[net], logic_low[net] - 0.3, logic_high[net] + 0.3)
for net in ("rf_en", "ibias_lna"):
    strap(x_net[net], 0.0, logic_high[net] + 0.3)
strap(x_net["vssa"], EDGE / 2, logic_high["vssa"] + 0.3)
ring_ties.append((x_net["vssa"], "bottom"))
for net in ("vdda", "header_gate", "bias_b"):
    straps[net].append((x_net[net], logic_low[net]))
device_top = max(device_top, logic_top)

# Replica rail, replica hold and header gate capacitors in a column at the right
x_caps = bias_res.bbox()[2] + 2.0
hold_bottom = y_ref_in - height_of(hold_key) / 2
hold = place(hold_key, x_caps, hold_bottom)
rail_ref_height = pieces(rail_ref_item) * (height_of(rail_ref_key) + UNIT_GAP) - UNIT_GAP
if hold_bottom - UNIT_GAP - rail_ref_height >= y_base:
    rail_ref_bottom = hold_bottom - UNIT_GAP - rail_ref_height
    gate_cap = place(gate_cap_key, x_caps, hold.bbox()[3] + UNIT_GAP)
else:
    rail_ref_bottom = hold.bbox()[3] + UNIT_GAP
rail_ref_grid, _ = array(rail_ref_key, pieces(rail_ref_item), 1, pieces(rail_ref_item), x_caps, rail_ref_bottom)
rail_ref_cap = rail_ref_grid[(0, 0)]
rail_ref_top = max(unit.bbox()[3] for unit in rail_ref_grid.values())
if rail_ref_bottom > hold_bottom:
    gate_cap = place(gate_cap_key, x_caps, rail_ref_top + UNIT_GAP)


def top_plate(placed):
    return max(placed.shapes("m4"), key=lambda box: box[2] - box[0])


kit.rect(top, "m4", x_ref_in - STRAP / 2, y_ref_in - 0.5, top_plate(hold)[0] + 1.0, y_ref_in + 0.5)
y_rail_ref = middle(top_plate(rail_ref_cap))
strap(x_rail_ref, min(rail_ref_low, y_rail_ref - 0.5), max(rail_ref_high, y_rail_ref + 0.5))
kit.via(top, "m3", "m4", x_rail_ref, y_rail_ref, STRAP, STRAP)
kit.rect(top, "m4", x_rail_ref - STRAP / 2, y_rail_ref - 0.5, top_plate(rail_ref_cap)[0] + 1.0, y_rail_ref + 0.5)
y_gate_cap = middle(top_plate(gate_cap))
kit.via(top, "m3", "m4", x_net["header_gate"], y_gate_cap, STRAP, STRAP)
kit.rect(top, "m4", x_net["header_gate"] - STRAP / 2, y_gate_cap - 0.5, top_plate(gate_cap)[0] + 1.0, y_gate_cap + 0.5)
for y_link in (y_ref_in, y_rail_ref, y_gate_cap):
    if pair_bars[0] - 1.1 < y_link < pair_bars[1] + 1.1:
        raise RuntimeError(f"a capacitor link at y {y_link:.2f} crosses the threshold mirror's bars")
caps_right = max(cell.bbox()[2] for cell in (hold, rail_ref_cap, gate_cap))
x_ring1 = caps_right + MARGIN + EDGE
for cell in (hold, rail_ref_cap):
    x0, y0, x1, y1 = cell.bbox()
    kit.rect(top, "m3", x1 - 0.5, y0 + 2.0, x_ring1 - EDGE / 2, y0 + 6.0)
    ring_ties.append(((y0 + 4.0), "right"))
device_top = max(device_top, gate_cap.bbox()[3], rail_ref_top)

# Supply and bias band above the devices
BAND = ["vssa", "vdda", "header_gate", "bias_b", "rail2", "rail1"]
band_y = {net: device_top + 2.5 + 2.0 * index for index, net in enumerate(BAND)}
x_gate_cap_riser = gate_cap.bbox()[0] + 3.0
straps["vdda"].append((x_gate_cap_riser, gate_cap.bbox()[3] - 1.0))

# Rail and loop capacitor banks above the band, as many rows as the width needs
caps_bottom = band_y[BAND[-1]] + 4.5
inner_width = x_ring1 - EDGE - MARGIN - (EDGE + MARGIN)
BANKS = [("rail1", rail1_key, len(rail1_caps)), ("bias_b", bias_cap_key, len(bias_caps)),
         ("rail2", rail2_key, len(rail2_caps))]
for bank_rows in range(1, sum(count for _, _, count in BANKS) + 1):
    columns = [math.ceil(count / bank_rows) for _, _, count in BANKS]
    needed = sum(count * (width_of(key) + UNIT_GAP) for count, (_, key, _) in zip(columns, BANKS))
    if needed + 2.0 * (len(BANKS) - 1) <= inner_width:
        break
spare = (inner_width - needed + UNIT_GAP) / (len(BANKS) - 1)
risers = {net: [] for net in BAND}


def bank(key, count, columns, rows, left, net):
    """A rail bank: units joined in an array, a top-plate bar below it, and risers to the band."""
    grid, plates = array(key, count, columns, rows, left, caps_bottom)
    bar_y = caps_bottom - 2.5
    centres = []
    for column in range(columns):
        plate = plates[(column, 0)]
        centre = (plate[0] + plate[2]) / 2
        centres.append(centre)
        kit.rect(top, "m4", centre - 1.0, bar_y, centre + 1.0, plate[1] + 0.1)
    kit.rect(top, "m4", centres[0] - 1.0, bar_y - 0.5, centres[-1] + 1.0, bar_y + 0.5)
    risers[net].append((centres[-1], bar_y))
    return grid


grids = []
x = EDGE + MARGIN
for (net, key, count), column_count in zip(BANKS, columns):
    grids.append(bank(key, count, column_count, math.ceil(count / column_count), x, net))
    x += column_count * (width_of(key) + UNIT_GAP) + spare
banks_top = max(unit.bbox()[3] for grid in grids for unit in grid.values())
y_ring1 = banks_top + MARGIN + EDGE

# Tie the top row of each bank's bottom plates to the guard ring above
for grid in grids:
    last_row = max(row for _, row in grid)
    for (column, row), unit in grid.items():
        if row == last_row:
            x0, _, x1, y1 = unit.bbox()
            kit.rect(top, "m3", x0 + 3.0, y1 - 0.5, x0 + 7.0, y_ring1 - EDGE / 2)
            ring_ties.append(((x0 + 5.0), "top"))

# Straps up to the band, the band across to the risers
for net, found in straps.items():
    y_band = band_y[net]
    ends = []
    for x, y_low in found:
        strap(x, y_low, y_band + 0.5)
        kit.via(top, "m3", "m4", x, y_band, STRAP, STRAP)
        ends.append(x)
    for x, y_end in risers[net]:
        kit.via(top, "m3", "m4", x, y_band, STRAP, STRAP)
        strap(x, y_band - 0.5, y_end + 0.5)
        if y_end < caps_bottom:
            kit.via(top, "m3", "m4", x, y_end, STRAP, STRAP)
        ends.append(x)
    if net == "vssa":
        ends += [EDGE / 2, x_ring1 - EDGE / 2]
    kit.rect(top, "m4", min(ends) - 0.5, y_band - 0.5, max(ends) + 0.5, y_band + 0.5)

# Guard ring around the whole cell, tied to vssa along every side
kit.guard_ring(top, (x_ring0, 0.0, x_ring1, y_ring1), EDGE)
for x, side in ring_ties:
    if side == "bottom":
        kit.via(top, "m1", "m3", x, EDGE / 2, STRAP, EDGE)
    elif side == "top":
        kit.via(top, "m1", "m3", x, y_ring1 - EDGE / 2, STRAP, EDGE)
    else:
        kit.via(top, "m1", "m3", x_ring1 - EDGE / 2, x, EDGE, STRAP)
for x_side in (EDGE / 2, x_ring1 - EDGE / 2):
    kit.via(top, "m1", "m4", x_side, band_y["vssa"], EDGE, STRAP)

# Ports
kit.label(top, "rf_in", "m3", x_rf, 1.0)
kit.label(top, "lna_out", "m3", x_lna_out, 1.0)
kit.label(top, "lna_ref", "m3", x_lna_ref, 1.0)
kit.label(top, "ibias_lna", "m3", x_net["ibias_lna"], 1.0)
kit.label(top, "rf_en", "m3", x_net["rf_en"], 1.0)
kit.label(top, "vdda", "m4", EDGE + MARGIN + 2.0, band_y["vdda"])
kit.label(top, "vssa", "m4", EDGE + MARGIN + 2.0, band_y["vssa"])
print(f"cell {x_ring1:.1f} x {y_ring1:.1f} um, {len(rows1)} header rows, coupling {couple_columns} x {couple_rows}",
      file=sys.stderr)

kit.write(library, output)
