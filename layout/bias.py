# Bias reference layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
STUB = 0.8
PITCH = 2.0

library = gdstk.Library("bias", unit=1e-6, precision=5e-9)
top = library.new_cell("bias")
devices = kit.Kit(library, "bias")

# Request the device cells
unit_n = devices.device(NFET, w=8, l=4, nf=2)
unit_p = devices.device(PLVT, w=6.7, l=4, nf=2)
small_n = devices.device(NFET, w=0.42, l=0.15, nf=1)
small_p = devices.device(PFET, w=0.42, l=0.15, nf=1)
enable_p = devices.device(PFET, w=0.84, l=0.25, nf=1)
start_pullup = devices.device(PFET, w=0.42, l=8, nf=1)
start_sense = devices.device(NLVT, w=4, l=0.5, nf=1)
start_kick = devices.device(NFET, w=0.42, l=0.5, nf=1)
degeneration = devices.device("sky130_fd_pr__res_high_po_0p69", l=23.7)
cm_resistor = devices.device("sky130_fd_pr__res_high_po_0p35", l=125)
cm_filter = devices.device("sky130_fd_pr__res_high_po_0p35", l=54)
cap15 = devices.device(MIM, w=15, l=15)
cap30 = devices.device(MIM, w=30, l=30)
devices.generate()

# Rows of units: the core and its sinks interdigitated about the row's centre, dummies at the ends
N_ORDER = ["dummy", "core1", "core2a", "core2b", "core2c", "core2d", "sink_lna", "sink_det", "sink_g1", "sink_g2",
           "sink_slc"]
N_ORDER = N_ORDER + N_ORDER[::-1]
N_NETS = {"dummy": ("vssa", "vssa", "vssa"), "core1": ("vbn", "vbn", "vssa"),
          "core2a": ("vbp", "vbn", "ndeg"), "core2b": ("vbp", "vbn", "ndeg"),
          "core2c": ("vbp", "vbn", "ndeg"), "core2d": ("vbp", "vbn", "ndeg"),
          "sink_lna": ("ibias_lna", "vbn", "vssa"), "sink_det": ("ibias_det", "vbn", "vssa"),
          "sink_g1": ("ibias_g1", "vbn", "vssa"), "sink_g2": ("ibias_g2", "vbn", "vssa"),
          "sink_slc": ("ibias_slc", "vbn", "vssa")}
P_ORDER = ["dummy", "core3", "core4", "cm_src", "cm_src", "core4", "core3", "dummy"]
P_NETS = {"dummy": ("vdda", "vdda", "vdda"), "core3": ("vbp", "vbp", "vdda"), "core4": ("vbn", "vbp", "vdda"),
          "cm_src": ("ncm", "vbp", "vdda")}

# Bus order, bottom to top: the NMOS row's nets, then the PMOS row's, so no two stubs meet
N_BUSES = ["vssa", "ndeg", "vbn", "vbp", "ibias_lna", "ibias_det", "ibias_g1", "ibias_g2", "ibias_slc"]
P_BUSES = ["vbn_p", "vbp_p", "ncm", "vcm_q", "vdda"]


def row(key, order, x0, y):
    (cx0, _), (cx1, _) = devices.cells[key].bounding_box()
    width = cx1 - cx0 + 0.6
    return [devices.place(top, key, x0 + index * width - cx0, y) for index in range(len(order))]


(_, ny0), (_, ny1) = devices.cells[unit_n].bounding_box()
n_units = row(unit_n, N_ORDER, 0.0, -ny0)
n_top = n_units[0].bbox()[3]
bus_y = {}
for index, net in enumerate(N_BUSES + P_BUSES):
    bus_y[net] = n_top + 2.0 + PITCH * index
band_top = bus_y["vdda"] + 1.0
(_, py0), (px0, _) = devices.cells[unit_p].bounding_box()[0], devices.cells[unit_p].bounding_box()[1]
(pcx0, _), (pcx1, _) = devices.cells[unit_p].bounding_box()
p_width = len(P_ORDER) * (pcx1 - pcx0 + 0.6)
n_width = n_units[-1].bbox()[2] - n_units[0].bbox()[0]
p_units = row(unit_p, P_ORDER, (n_width - p_width) / 2, band_top + 2.0 - py0)
kit.rect(top, "nwell", p_units[0].bbox()[0], p_units[0].bbox()[1], p_units[-1].bbox()[2], p_units[-1].bbox()[3])
stub_ends = {}


def stub(net, x, y_from):
    """Run a strap from a terminal at y_from to its bus and drop onto the bus."""
    y_bus = bus_y[net]
    kit.rect(top, "m3", x - STUB / 2, min(y_from, y_bus) - 0.4, x + STUB / 2, max(y_from, y_bus) + 0.4)
    kit.via(top, "m3", "m4", x, y_bus, STUB, STUB)
    stub_ends.setdefault(net, []).append(x)


def wire_unit(placed, nets, bus_names, bulk):
    drain, gate, source = nets
    terminals = kit.connect_mos(top, placed)
    middle = placed.x
    for offset, name, net, layer, align in ((-3.0, "b", bulk, "m1", "high"), (-1.0, "s", source, "m2", "middle"),
                                            (1.0, "g", gate, "m1", "low"), (3.0, "d", drain, "m2", "middle")):
        bar = terminals[name]
        if layer == "m2" and not bar[0] <= middle + offset - 0.4 <= middle + offset + 0.4 <= bar[2]:
            bar = kit.rect(top, "m2", min(bar[0], middle + offset - 0.4), bar[1], max(bar[2], middle + offset + 0.4), bar[3])
        y = kit.drop(top, bar, layer, middle + offset, align=align)
        stub(bus_names.get(net, net), middle + offset, y)


for placed, name in zip(n_units, N_ORDER):
    wire_unit(placed, N_NETS[name], {}, "vssa")
for placed, name in zip(p_units, P_ORDER):
    wire_unit(placed, P_NETS[name], {"vbn": "vbn_p", "vbp": "vbp_p"}, "vdda")


# Enable, start-up and power-down switches, stacked beside their straps
x_logic = n_units[-1].bbox()[2] + 6.0
LOGIC_NETS = ["bias_en", "bias_en_b", "sense", "smid", "vbn", "vbp", "ibias_lna", "ibias_det", "ibias_g1", "ibias_g2",
              "ibias_slc", "vdda", "vssa"]
strap_x = {net: x_logic + 5.0 + PITCH * index for index, net in enumerate(LOGIC_NETS)}
logic = (
    (small_n, {"g": "bias_en", "d": "bias_en_b", "s": "vssa", "b": "vssa"}),
    (enable_p, {"g": "bias_en", "d": "bias_en_b", "s": "vdda", "b": "vdda"}),
    (small_n, {"g": "bias_en_b", "d": "sense", "s": "vssa", "b": "vssa"}),
    (start_pullup, {"g": "bias_en_b", "d": "sense", "s": "smid", "b": "vdda"}),
    (start_pullup, {"g": "bias_en_b", "d": "smid", "s": "vdda", "b": "vdda"}),
    (start_kick, {"g": "sense", "d": "vbp", "s": "vssa", "b": "vssa"}),
    (small_n, {"g": "bias_en_b", "d": "vbn", "s": "vssa", "b": "vssa"}),
    (small_p, {"g": "bias_en", "d": "vbp", "s": "vdda", "b": "vdda"}),
) + tuple((small_p, {"g": "bias_en", "d": line, "s": "vdda", "b": "vdda"})
          for line in ("ibias_lna", "ibias_det", "ibias_g1", "ibias_g2", "ibias_slc"))
y = 1.0
for key, nets in logic:
    (_, cy0), _ = devices.cells[key].bounding_box()
    placed = devices.place(top, key, x_logic, y + 0.9 - cy0)
    ends = kit.connect_small(top, placed)
    for name, net in nets.items():
        kit.hook(top, ends[name], "m1" if name == "b" else "m2", strap_x[net], "high")
    y = placed.bbox()[3] + 2.6

# Start-up sense device, wide enough for bars
(_, cy0), _ = devices.cells[start_sense].bounding_box()
placed = devices.place(top, start_sense, x_logic, y + 0.5 - cy0)
ends = kit.connect_mos(top, placed)
kit.hook(top, ends["d"], "m2", strap_x["sense"])
kit.hook(top, ends["s"], "m2", strap_x["vssa"])
kit.hook(top, ends["g"], "m1", strap_x["vbn"], "low")
kit.hook(top, ends["b"], "m1", strap_x["vssa"], "high")
logic_top = placed.bbox()[3] + 1.0

# Straps of the switches, down to the row's buses where they meet one
for net, x in strap_x.items():
    reach = [bus_y[name] for name in (net, net + "_p") if name in bus_y]
    kit.rect(top, "m3", x - STUB / 2, 0.5, x + STUB / 2, max([logic_top] + [value + 0.4 for value in reach]))
    for value in reach:
        kit.via(top, "m3", "m4", x, value, STUB, STUB)
        stub_ends.setdefault(net if value == bus_y.get(net) else net + "_p", []).append(x)

# Resistors, each with two straps to its right
x_resistor = max(strap_x.values()) + 4.0
for key, high_net, low_net in ((degeneration, "ndeg", "vssa"), (cm_resistor, "ncm", "vssa"), (cm_filter, "ncm", "vcm_q")):
    (_, cy0), _ = devices.cells[key].bounding_box()
    placed = devices.place(top, key, x_resistor, 0.5 - cy0)
    pads = sorted(placed.shapes("m1"), key=lambda box: box[1])
    for pad, net, x in ((pads[-1], high_net, x_resistor + 2.5), (pads[0], low_net, x_resistor + 4.5)):
        middle = (pad[1] + pad[3]) / 2
        kit.via(top, "m1", "m2", x_resistor, middle, 0.5, 0.6)
        kit.rect(top, "m2", x_resistor - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
        kit.via(top, "m2", "m3", x, middle, 0.6, 0.6)
        stub(net, x, middle if pad is pads[-1] else 0.5)
    kit.hook(top, kit.ring_bar(top, placed), "m1", x_resistor + 4.5 if low_net == "vssa" else x_resistor + 6.5, "high")
    if low_net != "vssa":
        stub("vssa", x_resistor + 6.5, 0.5)
    x_resistor += 9.0

# Decoupling and filter capacitors above the band, beside the PMOS row, reached between the NMOS units
boundaries = [(left.bbox()[2] + right.bbox()[0]) / 2 for left, right in zip(n_units, n_units[1:])]
y_caps = max(unit.bbox()[3] for unit in p_units) + 3.0
x_cap = 0.0
for key, top_net, bottom_net in ((cap30, "ncm", "vssa"), (cap30, "vcm_q", "vssa"), (cap15, "vbn", "vssa"),
                                 (cap15, "vbp", "vdda")):
    (cx0, cy0), (cx1, cy1) = devices.cells[key].bounding_box()
    if x_cap + cx1 - cx0 > p_units[0].bbox()[0] - 3.0 and x_cap < p_units[-1].bbox()[2] + 3.0:
        x_cap = p_units[-1].bbox()[2] + 4.0
    unit = devices.place(top, key, x_cap - cx0, y_caps - cy0)
    box = unit.bbox()
    plate = max(unit.shapes("m4"), key=lambda shape: shape[2] - shape[0])
    bus_top = top_net + "_p" if top_net + "_p" in bus_y else top_net
    bus_bottom = bottom_net + "_p" if bottom_net + "_p" in bus_y else bottom_net
    # A riser from a bus of the NMOS row must stay between its units, clear of their stubs
    x_top = (plate[0] + plate[2]) / 2
    if bus_bottom in N_BUSES:
        x_bottom = min((x for x in boundaries if box[0] + 1.0 < x < box[2] - 1.0), key=lambda x: abs(x - x_top - 6.0))
    else:
        x_bottom = box[0] + 2.0

    # Move the top plate's riser off the bottom plate's, or the two straps touch
    if abs(x_top - x_bottom) < 2.5:
        x_top = x_bottom + 3.0 if x_bottom + 3.5 < plate[2] else x_bottom - 3.0
    kit.rect(top, "m3", x_bottom - STUB / 2, bus_y[bus_bottom] - 0.4, x_bottom + STUB / 2, box[1] + 1.0)
    kit.via(top, "m3", "m4", x_bottom, bus_y[bus_bottom], STUB, STUB)
    stub_ends.setdefault(bus_bottom, []).append(x_bottom)
    y_via = box[1] - 2.0
    kit.rect(top, "m3", x_top - STUB / 2, bus_y[bus_top] - 0.4, x_top + STUB / 2, y_via + 0.5)
    kit.via(top, "m3", "m4", x_top, bus_y[bus_top], STUB, STUB)
    kit.via(top, "m3", "m4", x_top, y_via, 1.0, 1.0)
    kit.rect(top, "m4", x_top - 0.5, y_via - 0.5, x_top + 0.5, plate[1] + 0.5)
    stub_ends.setdefault(bus_top, []).append(x_top)
    x_cap = box[2] + 3.0

# Buses across every stub that reaches them
for net, xs in stub_ends.items():
    kit.rect(top, "m4", min(xs) - 0.5, bus_y[net] - 0.5, max(xs) + 0.5, bus_y[net] + 0.5)

# Ports
for net in ("ibias_lna", "ibias_det", "ibias_g1", "ibias_g2", "ibias_slc", "vcm_q", "vdda", "vssa"):
    kit.label(top, net, "m4", max(stub_ends[net]), bus_y[net])
kit.label(top, "bias_en", "m3", strap_x["bias_en"], 1.0)

kit.write(library, sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds")
