# LNA layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
STRAP = 1.0

library = gdstk.Library("lna", unit=1e-6, precision=5e-9)
top = library.new_cell("lna")
devices = kit.Kit(library, "lna")

# Request the device cells
amp1n = devices.device(NLVT, w=9, l=0.18, nf=60)
amp1p = devices.device(PLVT, w=8, l=0.35, nf=60)
header1 = devices.device(PFET, w=4, l=0.5, nf=38)
amp2n = devices.device(NLVT, w=6.5, l=0.35, nf=8)
refn = devices.device(NLVT, w=6.5, l=0.35, nf=2)
amp2p = devices.device(PLVT, w=11, l=0.35, nf=8)
refp = devices.device(PLVT, w=11, l=0.35, nf=2)
header2 = devices.device(PFET, w=4, l=0.5, nf=24)
header_ref = devices.device(PFET, w=4, l=0.5, nf=6)
mirror = devices.device(PFET, w=4, l=0.5, nf=1)
small_n = devices.device(NFET, w=0.42, l=0.15, nf=1)
small_p = devices.device(PFET, w=0.84, l=0.15, nf=1)
pullup = devices.device(PFET, w=1, l=0.15, nf=1)
feedback1 = devices.device("sky130_fd_pr__res_high_po_2p85", l=1.145)
feedback2 = devices.device("sky130_fd_pr__res_high_po_0p35", l=12.47)
feedback_ref = devices.device("sky130_fd_pr__res_high_po_0p35", l=51.65)
cap20 = devices.device(MIM, w=20, l=20)
cap25 = devices.device(MIM, w=25, l=25)
cap30 = devices.device(MIM, w=30, l=30)
devices.generate()


def strap(x, y0, y1):
    return kit.rect(top, "m3", x - STRAP / 2, y0, x + STRAP / 2, y1)


def resistor_pads(placed):
    pads = sorted(placed.shapes("m1"), key=lambda box: box[1])
    return pads[-1], pads[0]


# Stage 1 column: amplifier pair, feedback resistor, header rows
a1n = devices.place(top, amp1n, 15.7, 6.5)
r1 = devices.place(top, feedback1, 8.0, 16.25)
a1p = devices.place(top, amp1p, 20.5, 25.8)
rows = [devices.place(top, header1, 16.5, 36.0 + 6.6 * index) for index in range(7)]
kit.rect(top, "nwell", rows[0].bbox()[0], rows[0].bbox()[1], rows[-1].bbox()[2], rows[-1].bbox()[3])

t1n = kit.connect_mos(top, a1n)
t1p = kit.connect_mos(top, a1p)
t_rows = [kit.connect_mos(top, row) for row in rows]
column1_top = rows[-1].bbox()[3]

x_vssa1, x_rf, x_stage1, x_rail1, x_vdda1, x_gate1 = 3.0, 5.8, 10.2, 13.0, 16.0, 19.0
x_vssa1b, x_rail1b = 27.0, 30.0
for x in (x_vssa1, x_vssa1b):
    kit.drop(top, t1n["b"], "m1", x, align="high")
    kit.drop(top, t1n["s"], "m2", x)
kit.drop(top, t1n["g"], "m1", x_rf, align="low")
kit.drop(top, t1p["g"], "m1", x_rf, align="low")
kit.drop(top, t1n["d"], "m2", x_stage1)
kit.drop(top, t1p["d"], "m2", x_stage1)
for x in (x_rail1, x_rail1b):
    kit.drop(top, t1p["s"], "m2", x)
    kit.drop(top, t1p["b"], "m1", x, align="high")
    for terminals in t_rows:
        kit.drop(top, terminals["d"], "m2", x)
for terminals in t_rows:
    kit.drop(top, terminals["s"], "m2", x_vdda1)
    kit.drop(top, terminals["b"], "m1", x_vdda1, align="high")
    kit.drop(top, terminals["g"], "m1", x_gate1, align="low")

# Join the feedback resistor to the input and output straps
rf_pad, out_pad = resistor_pads(r1)
kit.via(top, "m1", "m2", 8.0, (rf_pad[1] + rf_pad[3]) / 2, 0.6, 0.6)
kit.rect(top, "m2", x_rf - 0.3, (rf_pad[1] + rf_pad[3]) / 2 - 0.3, 8.3, (rf_pad[1] + rf_pad[3]) / 2 + 0.3)
kit.via(top, "m2", "m3", x_rf, (rf_pad[1] + rf_pad[3]) / 2, 0.6, 0.6)
kit.via(top, "m1", "m2", 8.0, (out_pad[1] + out_pad[3]) / 2, 0.6, 0.6)
kit.rect(top, "m2", 7.7, (out_pad[1] + out_pad[3]) / 2 - 0.3, x_stage1 + 0.3, (out_pad[1] + out_pad[3]) / 2 + 0.3)
kit.via(top, "m2", "m3", x_stage1, (out_pad[1] + out_pad[3]) / 2, 0.6, 0.6)
r1_body = kit.ring_bar(top, r1)
kit.rect(top, "m1", x_vssa1 - 0.4, r1_body[1], r1_body[0] + 0.2, r1_body[3])
kit.drop(top, (x_vssa1 - 0.4, r1_body[1], r1_body[0] + 0.2, r1_body[3]), "m1", x_vssa1, align="high")

# Stage 2 column: the replica's devices beside stage 2's, each row in one orientation
x_ref_straps = [49.0 + 2.0 * index for index in range(6)]
x_ref_in, x_gate_ref, x_vdda_ref, x_rail_ref, x_vssa_ref, x_lna_ref = x_ref_straps
left = x_ref_straps[-1] + 2.0
cells = {}
for name, key, y in (("refn", refn, 6.5), ("refp", refp, 19.0), ("header_ref", header_ref, 31.0)):
    size = devices.cells[key].bounding_box()
    cells[name] = devices.place(top, key, left - size[0][0], y)
for name, key, partner in (("a2n", amp2n, "refn"), ("a2p", amp2p, "refp"), ("header2", header2, "header_ref")):
    size = devices.cells[key].bounding_box()
    gap = 2.0 if name == "a2p" else 0.6
    cells[name] = devices.place(top, key, cells[partner].bbox()[2] + gap - size[0][0], cells[partner].y)
kit.rect(top, "nwell", cells["header_ref"].bbox()[0], cells["header_ref"].bbox()[1],
         cells["header2"].bbox()[2], cells["header2"].bbox()[3])
right = max(cells[name].bbox()[2] for name in ("a2n", "a2p", "header2")) + 2.0
x_amp_straps = [right + 2.0 * index for index in range(6)]
x_lna_out, x_vssa2, x_rail2, x_vdda2, x_gate2, x_stage2 = x_amp_straps
terms = {name: kit.connect_mos(top, placed, gate_side="right" if name in ("refn", "refp", "header_ref") else "left")
         for name, placed in cells.items()}

for group, straps in ((("refn", "refp", "header_ref"), (x_vssa_ref, x_ref_in, x_lna_ref, x_rail_ref, x_vdda_ref, x_gate_ref)),
                      (("a2n", "a2p", "header2"), (x_vssa2, x_stage2, x_lna_out, x_rail2, x_vdda2, x_gate2))):
    n, p, h = group
    vssa, gate_in, out, rail, vdda, header_gate = straps
    kit.hook(top, terms[n]["b"], "m1", vssa, "high")
    kit.hook(top, terms[n]["s"], "m2", vssa)
    kit.hook(top, terms[n]["g"], "m1", gate_in, "low")
    kit.hook(top, terms[p]["g"], "m1", gate_in, "low")
    kit.hook(top, terms[n]["d"], "m2", out)
    kit.hook(top, terms[p]["d"], "m2", out)
    kit.hook(top, terms[p]["s"], "m2", rail)
    kit.hook(top, terms[p]["b"], "m1", rail, "high")
    kit.hook(top, terms[h]["d"], "m2", rail)
    kit.hook(top, terms[h]["s"], "m2", vdda)
    kit.hook(top, terms[h]["b"], "m1", vdda, "high")
    kit.hook(top, terms[h]["g"], "m1", header_gate, "low")
column2_top = cells["header2"].bbox()[3]

# Feedback resistors of stage 2 and the replica, beside their straps
# Keep each output strap short: the output takes the resistor's lower end, between the source
# and drain hooks of the PMOS row, where the ring's own hook also finds room
y_low_pad = (terms["a2p"]["s"][3] + terms["a2p"]["d"][1]) / 2
placed_pads = []
for key, x in ((feedback2, x_amp_straps[-1] + 3.0), (feedback_ref, x_ref_straps[0] - 3.5)):
    probe = kit.Placed(devices.cells[key], 0.0, 0.0)
    low_middle = (resistor_pads(probe)[1][1] + resistor_pads(probe)[1][3]) / 2
    placed_pads.append(devices.place(top, key, x, y_low_pad - low_middle))
r2, rref = placed_pads
for placed, high_net, low_net, vssa in ((r2, x_stage2, x_lna_out, x_vssa2), (rref, x_ref_in, x_lna_ref, x_vssa_ref)):
    high, low = resistor_pads(placed)
    for pad, x in ((high, high_net), (low, low_net)):
        middle = (pad[1] + pad[3]) / 2
        kit.via(top, "m1", "m2", placed.x, middle, 0.5, 0.6)
        kit.rect(top, "m2", min(placed.x, x) - 0.3, middle - 0.3, max(placed.x, x) + 0.3, middle + 0.3)
        kit.via(top, "m2", "m3", x, middle, 0.6, 0.6)
    body = kit.ring_bar(top, placed)
    kit.hook(top, body, "m1", vssa, "high")


# Enable buffer, header switches and the bias mirror, stacked beside their straps
x_logic = x_amp_straps[-1] + 8.0
x_logic_straps = [x_logic + 4.0 + 2.0 * index for index in range(7)]
x_rf_en, x_en_b, x_en, x_ibias, x_gate3, x_vdda3, x_vssa3 = x_logic_straps
logic = (
    (small_n, {"g": x_rf_en, "d": x_en_b, "s": x_vssa3, "b": x_vssa3}),
    (small_p, {"g": x_rf_en, "d": x_en_b, "s": x_vdda3, "b": x_vdda3}),
    (small_n, {"g": x_en_b, "d": x_en, "s": x_vssa3, "b": x_vssa3}),
    (small_p, {"g": x_en_b, "d": x_en, "s": x_vdda3, "b": x_vdda3}),
    (small_n, {"g": x_en, "d": x_ibias, "s": x_gate3, "b": x_vssa3}),
    (small_p, {"g": x_en_b, "d": x_ibias, "s": x_gate3, "b": x_vdda3}),
    (pullup, {"g": x_en, "d": x_gate3, "s": x_vdda3, "b": x_vdda3}),
)
y = 1.0
for key, nets in logic:
    size = devices.cells[key].bounding_box()
    placed = devices.place(top, key, x_logic, y + 0.9 - size[0][1])
    ends = kit.connect_small(top, placed)
    for name, x in nets.items():
        kit.hook(top, ends[name], "m1" if name == "b" else "m2", x, "high")
    y = placed.bbox()[3] + 2.6
size = devices.cells[mirror].bounding_box()
placed = devices.place(top, mirror, x_logic, y + 0.5 - size[0][1])
ends = kit.connect_mos(top, placed)
kit.hook(top, ends["s"], "m2", x_vdda3)
kit.hook(top, ends["b"], "m1", x_vdda3, "high")
kit.hook(top, ends["d"], "m2", x_ibias)
kit.hook(top, ends["g"], "m1", x_ibias, "low")
column3_top = placed.bbox()[3]

# Decoupling and coupling capacitors, in banks of units
region_top = max(column1_top, column2_top, column3_top) + 1.5
BAND = ["vssa", "vdda", "header_gate", "stage1_out", "stage2_in", "ref_in", "rail2", "rail_ref", "rail1"]
band_y = {net: region_top + 1.0 + 2.0 * index for index, net in enumerate(BAND)}
caps_bottom = band_y["rail1"] + 3.5


def bank(key, columns, rows, x0, y0, top_net, bottom_net, below=False):
    """Place capacitor units in a grid, join their plates, and return the points the band reaches."""
    (cx0, cy0), (cx1, cy1) = devices.cells[key].bounding_box()
    width, height = cx1 - cx0, cy1 - cy0
    units = [[devices.place(top, key, x0 + column * (width + 1.6) - cx0, y0 + row * (height + 1.6) - cy0)
              for column in range(columns)] for row in range(rows)]
    plates = [[max(unit.shapes("m4"), key=lambda box: box[2] - box[0]) for unit in line] for line in units]
    for row in range(rows):
        for column in range(columns):
            x_a, y_a, x_b, y_b = units[row][column].bbox()
            if column + 1 < columns:
                kit.rect(top, "m3", x_b - 0.1, y_a + 2.0, units[row][column + 1].bbox()[0] + 0.1, y_b - 2.0)
            if row + 1 < rows:
                kit.rect(top, "m3", x_a + 2.0, y_b - 0.1, x_b - 2.0, units[row + 1][column].bbox()[1] + 0.1)
                plate, above = plates[row][column], plates[row + 1][column]
                middle = (plate[0] + plate[2]) / 2
                kit.rect(top, "m4", middle - 2.0, plate[3] - 0.1, middle + 2.0, above[1] + 0.1)
    edge_row = rows - 1 if below else 0
    bar_y = units[edge_row][0].bbox()[3] + 2.5 if below else units[0][0].bbox()[1] - 2.5
    middles = [(plate[0] + plate[2]) / 2 for plate in plates[edge_row]]
    for middle, plate in zip(middles, plates[edge_row]):
        y_plate = plate[3] - 0.1 if below else plate[1] + 0.1
        kit.rect(top, "m4", middle - 1.0, min(bar_y, y_plate), middle + 1.0, max(bar_y, y_plate))
    kit.rect(top, "m4", middles[0] - 1.0, bar_y - 0.5, middles[-1] + 1.0, bar_y + 0.5)
    unit = units[edge_row][0].bbox()
    risers[top_net].append((middles[-1], bar_y, "m4"))
    y_plate = unit[3] - 1.0 if below else unit[1] + 1.0
    risers[bottom_net].append((unit[0] + 3.0, y_plate, "m3"))
    return units


risers = {net: [] for net in BAND}
bank(cap25, 4, 4, 0.0, caps_bottom, "rail1", "vssa")
(cx0, _), (cx1, _) = devices.cells[cap25].bounding_box()
x_right = 4 * (cx1 - cx0 + 1.6) + 3.0
bank(cap20, 2, 2, x_right, caps_bottom, "stage1_out", "stage2_in")
(cx0, _), (cx1, _) = devices.cells[cap20].bounding_box()
x_rail2_bank = x_right + 2 * (cx1 - cx0 + 1.6) + 3.0
bank(cap30, 2, 2, x_rail2_bank, caps_bottom, "rail2", "vssa")

# Small capacitors below the band, right of the logic straps
x_small = x_logic_straps[-1] + 4.0
for key, top_net, bottom_net in ((cap30, "rail_ref", "vssa"), (cap20, "ref_in", "vssa"), (cap20, "header_gate", "vdda")):
    (cx0, cy0), (cx1, cy1) = devices.cells[key].bounding_box()
    bank(key, 1, 1, x_small, region_top - 3.0 - (cy1 - cy0), top_net, bottom_net, below=True)
    x_small += cx1 - cx0 + 3.0

# Straps of each column up to the band, and the band across to the capacitor risers
straps = {
    "vssa": [x_vssa1, x_vssa1b, x_vssa_ref, x_vssa2, x_vssa3],
    "vdda": [x_vdda1, x_vdda_ref, x_vdda2, x_vdda3],
    "header_gate": [x_gate1, x_gate_ref, x_gate2, x_gate3],
    "stage1_out": [x_stage1],
    "stage2_in": [x_stage2],
    "ref_in": [x_ref_in],
    "rail2": [x_rail2],
    "rail_ref": [x_rail_ref],
    "rail1": [x_rail1, x_rail1b],
}
for net, xs in straps.items():
    y_band = band_y[net]
    for x in xs:
        strap(x, 0.5, y_band + 0.5)
        kit.via(top, "m3", "m4", x, y_band, STRAP, STRAP)
    ends = xs + [x for x, _, _ in risers[net]]
    kit.rect(top, "m4", min(ends) - 0.5, y_band - 0.5, max(ends) + 0.5, y_band + 0.5)
    for x, y_end, layer in risers[net]:
        kit.via(top, "m3", "m4", x, y_band, STRAP, STRAP)
        strap(x, min(y_band, y_end) - (0.0 if layer == "m3" else 0.5), max(y_band, y_end) + (0.0 if layer == "m3" else 0.5))
        if layer == "m4":
            kit.via(top, "m3", "m4", x, y_end, STRAP, STRAP)

# Straps that stay inside their column
for x, y1 in ((x_rf, a1p.bbox()[3]), (x_lna_out, cells["a2p"].bbox()[3] - 1.0), (x_lna_ref, cells["refp"].bbox()[3] - 1.0)):
    strap(x, 0.5, y1)
for x in (x_rf_en, x_en_b, x_en, x_ibias):
    strap(x, 0.5, column3_top)

# Ports
kit.label(top, "rf_in", "m3", x_rf, 3.0)
kit.label(top, "lna_out", "m3", x_lna_out, 3.0)
kit.label(top, "lna_ref", "m3", x_lna_ref, 3.0)
kit.label(top, "ibias_lna", "m3", x_ibias, 3.0)
kit.label(top, "rf_en", "m3", x_rf_en, 3.0)
kit.label(top, "vdda", "m4", x_vdda1, band_y["vdda"])
kit.label(top, "vssa", "m4", x_vssa1, band_y["vssa"])

kit.write(library, sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna.gds")
