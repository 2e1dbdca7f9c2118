import os
import subprocess
import sys

import klayout.db as db

# device sizes, also handed to layout/vco_tune_devices.tcl
SIZES = {
    "switch_w": 5.0, "switch_nf": 8, "switch_l": 0.15,
    "varactor_w": 5.0, "varactor_nf": 2, "varactor_l": 0.5,
    "inverter_wn": 1.0, "inverter_wp": 2.0, "level_w": 0.42,
    "mim_bank": 8, "mim_coupling": 26, "mim_padding": 14.1, "mim_gate": 13,
    "res_bank": 80.0, "res_feed": 150.0, "res_tap": 10.0, "res_top": 20.0, "res_mid": 85.0, "res_bottom": 115.0,
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = os.path.join(ROOT, "build", "tune_devices")
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "vco_tune.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44),
}
CUT = {"mcon": (0.17, 0.36), "via": (0.15, 0.32), "via2": (0.2, 0.4), "via3": (0.2, 0.4), "via4": (0.8, 1.6)}
MARGIN = {"mcon": 0.06, "via": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
VIAS = ["mcon", "via", "via2", "via3", "via4"]

# devices from magic's generators
environment = dict(os.environ)
for name, value in SIZES.items():
    environment["TUNE_" + name.upper()] = str(value)

# resistors fold into an even number of legs, ten for the long ones and two for the short ones;
# magic extracts less than the legs' sum, by these lengths in um, read from its extraction of each
LEGS = {"bank": 10, "feed": 10, "tap": 2, "top": 2, "mid": 10, "bottom": 10}
SHORTFALL = {"bank": 2.99, "feed": 2.99, "tap": 3.944, "top": 3.857, "mid": 2.99, "bottom": 2.99}
for name, legs in LEGS.items():
    environment["TUNE_RES_%s_LEGS" % name.upper()] = str(legs)
    environment["TUNE_RES_%s_LEG" % name.upper()] = "%.3f" % ((SIZES["res_" + name] + SHORTFALL[name]) / legs)
# magic draws over a cell it finds on disk, so start from an empty folder
os.makedirs(DEVICES, exist_ok=True)
for stale in os.listdir(DEVICES):
    if stale.endswith((".mag", ".gds")):
        os.remove(os.path.join(DEVICES, stale))
with open(os.path.join(DEVICES, "magic.log"), "w") as log:
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc"),
                    os.path.join(ROOT, "layout", "vco_tune_devices.tcl")],
                   cwd=DEVICES, env=environment, check=True, stdout=log, stderr=subprocess.STDOUT)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_tune")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def cuts(cell, name, x0, y0, x1, y1):
    # as many square cuts as fit, centred in the box
    size, pitch = CUT[name]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - size) // pitch + 1))
    ny = max(1, int((y1 - y0 - size) // pitch + 1))
    sx = um((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2) // 5 * 5
    sy = um((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2) // 5 * 5
    for i in range(nx):
        for j in range(ny):
            x = sx + i * um(pitch)
            y = sy + j * um(pitch)
            cell.shapes(layer[name]).insert(db.Box(x, y, x + um(size), y + um(size)))


def stack(cell, bottom, top_metal, x0, y0, x1, y1):
    # landing metal on every level from one metal up to another, with cuts between
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for k in range(first, last + 1):
        rect(cell, METALS[k], x0, y0, x1, y1)
    for k in range(first, last):
        m = MARGIN[VIAS[k]]
        cuts(cell, VIAS[k], min(x0, x1) + m, min(y0, y1) + m, max(x0, x1) - m, max(y0, y1) - m)


def point(cell, bottom, top_metal, x, y, half=0.25):
    stack(cell, bottom, top_metal, x - half, y - half, x + half, y + half)


def label(name, metal, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 16)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    top.shapes(layout.layer(number, 5)).insert(db.Text(name, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))


devices = {}


def device(name):
    if name not in devices:
        source = db.Layout()
        source.read(os.path.join(DEVICES, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        cell.flatten(True)
        boundary = layout.find_layer(235, 4)
        if boundary is not None:
            cell.shapes(boundary).clear()
        devices[name] = cell
    return devices[name]


def shapes(name, metal):
    # merged boxes of one layer of a device, in its own um
    cell = device(name)
    region = db.Region(cell.begin_shapes_rec(layer[metal])).merged()
    return sorted([polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()], key=lambda b: (b.left, b.bottom))


def place(cell, name, x, y, flip_x=False, flip_y=False):
    if flip_x and flip_y:
        trans = db.DCplxTrans(1.0, 180, False, x, y)
    elif flip_x:
        trans = db.DCplxTrans(1.0, 180, True, x, y)
    elif flip_y:
        trans = db.DCplxTrans(1.0, 0, True, x, y)
    else:
        trans = db.DCplxTrans(1.0, 0, False, x, y)
    cell.insert(db.DCellInstArray(device(name).cell_index(), trans))
    return trans


def resistor_ends(name, trans):
    # li heads of a folded resistor, contacted to met1; returns them left to right
    ends = []
    for head in shapes(name, "li"):
        box = head.transformed(trans)
        ends.append(box)
    return sorted(ends, key=lambda b: b.left)


def contact_end(cell, box):
    rect(cell, "met1", box.left, box.bottom, box.right, box.top)
    cuts(cell, "mcon", box.left + 0.09, box.bottom + 0.06, box.right - 0.09, box.top - 0.06)


# bank unit: tank mim, switch, tank mim, with the bias resistors beside the switch and the
# gate mim over it; p on the left
GATE_MIM_X = 0.73
RES_X = 10.55
MIM_X = 19.3
BUS = (MIM_X + 4.43, MIM_X + 8.47)
P_BAR = (0.3, 1.6)
LEVEL_BAR = (-4.05, -3.55)
GATE_STRAP = (2.66, 2.98)
GATE_PLATE = (4.0, 5.0)
VSS_RING = 3.285
UNIT_PITCH = 14.6
# capm wants 1.2 um from its met3 to other met3, and 1.34 um from the cap itself
STACK = (11.81, 13.11)

# capm may not straddle poly, li or met1, so the switch lies wholly under the gate mim
# (centred there by its offset) and the resistors wholly outside it
unit = layout.create_cell("tune_unit")
place(unit, "tune_switch", 0, 0)
place(unit, "tune_mim_gate", GATE_MIM_X, 0)
left = resistor_ends("tune_res_bank", place(unit, "tune_res_bank", -RES_X, 0, flip_x=True))
right = resistor_ends("tune_res_bank", place(unit, "tune_res_bank", RES_X, 0))
place(unit, "tune_mim_bank", -MIM_X, 0, flip_x=True)
place(unit, "tune_mim_bank", MIM_X, 0)

# switch drains (p) on the inner strips, sources (n) on the outer ones
strips = [b for b in shapes("tune_switch", "met1") if b.height() > 2.0]
for index, strip in enumerate(strips):
    x = strip.center().x
    y0, y1 = (P_BAR if index % 2 else (-P_BAR[1], -P_BAR[0]))
    rect(unit, "met1", x - 0.13, y0, x + 0.13, y1)
    cuts(unit, "via", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)

# gates, contacted alternately above and below, strapped on both sides and joined on the left
for sign in (1, -1):
    rect(unit, "met1", -3.2, sign * GATE_STRAP[0], 2.6, sign * GATE_STRAP[1])
rect(unit, "met1", -3.2, -GATE_STRAP[1], -2.9, GATE_STRAP[1])

# substrate ring up to the gate mim's plate, clear of the capm
rect(unit, "met1", -0.2, VSS_RING - 0.155, 0.2, VSS_RING + 0.165)
cuts(unit, "via", -0.075, VSS_RING - 0.07, 0.075, VSS_RING + 0.08)
rect(unit, "met2", -0.25, VSS_RING - 0.19, 0.25, 6.95)
cuts(unit, "via2", -0.1, 6.65, 0.1, 6.85)

# plates of the gate mims joined up the axis as the vss line
rect(unit, "met3", -0.5, -UNIT_PITCH / 2, 0.5, UNIT_PITCH / 2)

# bias resistors: outer ends to p and n, inner ends to the bit's level
for box in left + right:
    contact_end(unit, box)
outer_p, inner_p = left
inner_n, outer_n = right
rect(unit, "met1", outer_p.left, outer_p.bottom, outer_p.right, P_BAR[1])
cuts(unit, "via", outer_p.left + 0.1, P_BAR[0] + 0.3, outer_p.right - 0.1, P_BAR[1] - 0.3)
rect(unit, "met1", outer_n.left, outer_n.bottom, outer_n.right, -P_BAR[0])
cuts(unit, "via", outer_n.left + 0.1, -P_BAR[1] + 0.3, outer_n.right - 0.1, -P_BAR[0] - 0.3)
for box in (inner_p, inner_n):
    cuts(unit, "via", box.left + 0.1, LEVEL_BAR[0] + 0.1, box.right - 0.1, LEVEL_BAR[1] - 0.1)

# p and n bars out to the resistors, then up to the mims' top plates, which face the switch
rect(unit, "met2", outer_p.left, P_BAR[0], strips[-1].right + 0.17, P_BAR[1])
rect(unit, "met2", strips[0].left - 0.17, -P_BAR[1], outer_n.right, -P_BAR[0])
for sign, (y0, y1) in ((-1, P_BAR), (1, (-P_BAR[1], -P_BAR[0]))):
    x0, x1 = sorted((sign * STACK[0], sign * STACK[1]))
    stack(unit, "met2", "met4", x0, y0, x1, y1)
    x0, x1 = sorted((sign * STACK[0], sign * (MIM_X - 4.535 + 0.4)))
    rect(unit, "met4", x0, y0, x1, y1)

# bit lines beside the gate mim, gates on the left and levels on the right
LINE_HALF = 0.2
LINES = {}
for rank in range(4):
    LINES["g%d" % rank] = -(8.86 + 0.8 * rank)
    LINES["l%d" % rank] = 8.86 + 0.8 * rank
LINE_SPAN = (min(LINES.values()) - LINE_HALF, max(LINES.values()) + LINE_HALF)

# gate and level bars cross every line, so each unit taps its own bit in the top cell
rect(unit, "met2", LINE_SPAN[0], GATE_STRAP[0], -0.6, GATE_STRAP[1])
cuts(unit, "via", -2.5, GATE_STRAP[0] + 0.085, -0.7, GATE_STRAP[1] - 0.085)
rect(unit, "met2", inner_p.left - 0.05, LEVEL_BAR[0], LINE_SPAN[1], LEVEL_BAR[1])

# bit 3 on every other slot and bit 0 at the centre, so each bit's centroid is the column's
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
BANK_TOP = (len(ORDER) - 1) * UNIT_PITCH
plate_left = min(b.left for b in shapes("tune_mim_gate", "met4")) + GATE_MIM_X
for slot, bit in enumerate(ORDER):
    y = slot * UNIT_PITCH
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, y)))
    xg = LINES["g%d" % bit]
    point(top, "met2", "met3", xg, y + sum(GATE_STRAP) / 2, 0.25)
    rect(top, "met4", xg - 0.25, y + GATE_PLATE[0], plate_left + 0.5, y + GATE_PLATE[1])
    cuts(top, "via3", xg - 0.1, y + sum(GATE_PLATE) / 2 - 0.1, xg + 0.1, y + sum(GATE_PLATE) / 2 + 0.1)
    xl = LINES["l%d" % bit]
    point(top, "met2", "met3", xl, y + sum(LEVEL_BAR) / 2, 0.25)
for name, x in LINES.items():
    rect(top, "met3", x - LINE_HALF, -UNIT_PITCH / 2, x + LINE_HALF, BANK_TOP + GATE_PLATE[1])

# the first unit of each bit named on its p and n bars, for the benches that probe a unit's nodes
for bit in range(4):
    y = ORDER.index(bit) * UNIT_PITCH
    for name, bar in (("p%d_0" % bit, P_BAR), ("n%d_0" % bit, (-P_BAR[1], -P_BAR[0]))):
        x = outer_p.center().x if name[0] == "p" else outer_n.center().x
        top.shapes(layout.layer(LAYERS["met2"][0], 5)).insert(db.Text(name, db.Trans(um(x), um(y + sum(bar) / 2))))

# floor plan; the drivers' top channel keeps 1.34 um from the lowest gate mim
Y_DRIVER = -22.0
PAD_Y = BANK_TOP + UNIT_PITCH / 2 + 1.5 + 8.2
COUPLING_Y = (PAD_Y + 8.2 + 1.5 + 13.2, PAD_Y + 8.2 + 1.5 + 13.2 + 26.4 + 1.0)
VARACTOR_Y = (COUPLING_Y[1] + 13.2 + 4.9, COUPLING_Y[1] + 13.2 + 4.9 + 8.5)
FEED_Y = VARACTOR_Y[1] + 3.42 + 1.5 + 7.96
TOP_EDGE = FEED_Y + 7.7 + 1.5
MET4_END = PAD_Y + 8.7

# tank buses: met3 joins the bank's bottom plates, met4 and met5 run to the top edge
for sign in (-1, 1):
    x0, x1 = sorted((sign * BUS[0], sign * BUS[1]))
    rect(top, "met3", x0, -4.2, x1, COUPLING_Y[1] + 13.2)
    stack(top, "met4", "met5", x0, -4.2, x1, MET4_END)
    xa, xb = sorted((sign * (BUS[0] + 0.9), sign * BUS[1]))
    cuts(top, "via3", xa + 0.09, -4.2 + 0.09, xb - 0.09, MET4_END - 0.09)
    rect(top, "met5", x0, MET4_END, x1, TOP_EDGE)
    stack(top, "met4", "met5", x0, TOP_EDGE - 4.0, x1, TOP_EDGE)
    # bank bottom plates out to the bus
    for slot in range(len(ORDER)):
        y = slot * UNIT_PITCH
        xa, xb = sorted((sign * (MIM_X + 4.9), sign * BUS[0]))
        rect(top, "met3", xa, y - 4.2, xb, y + 4.2)

# padding mims, each top plate on its own side's bus and each bottom plate bridged across on met5
PAD_HALF = SIZES["mim_padding"] / 2
PAD_X = BUS[0] - 1.4 - (PAD_HALF + 0.93)
for sign, name in ((-1, "pad0"), (1, "pad1")):
    place(top, "tune_mim_padding", sign * PAD_X, PAD_Y, flip_x=(sign > 0))
    x0, x1 = sorted((sign * BUS[0], sign * (PAD_X + PAD_HALF + 0.535)))
    rect(top, "met4", x0, PAD_Y - (PAD_HALF - 0.2), x1, PAD_Y + (PAD_HALF - 0.2))
    band = (PAD_Y - (PAD_HALF - 1.6), PAD_Y - 3.2) if sign < 0 else (PAD_Y + 3.2, PAD_Y + (PAD_HALF - 1.6))
    inner = PAD_X - (PAD_HALF + 0.93)
    x0, x1 = sorted((sign * (inner + 0.1), sign * (inner - 2.1)))
    rect(top, "met3", x0, band[0], x1, band[1])
    cuts(top, "via3", x0 + 0.09, band[0] + 0.09, x1 - 0.09, band[1] - 0.09)
    x0, x1 = sorted((sign * (PAD_X - (PAD_HALF + 0.91)), sign * (inner - 2.1)))
    stack(top, "met4", "met5", x0, band[0], x1, band[1])
    far = -sign * (PAD_X - (PAD_HALF - 0.925) + 0.2)
    x0, x1 = sorted((far, far - sign * 2.8))
    stack(top, "met4", "met5", x0, band[0], x1, band[1])
    x0, x1 = sorted((sign * (PAD_X - (PAD_HALF + 0.91)), far - sign * 2.8))
    rect(top, "met5", x0, band[0], x1, band[1])

# coupling mims, bottom plates on the bus met3, top plates to the varactor gates
COUPLING_X = 0.6 + 13.93
GATE_RISER = (21.5, 23.0)
for sign in (-1, 1):
    for y in COUPLING_Y:
        place(top, "tune_mim_coupling", sign * COUPLING_X, y, flip_x=(sign < 0))
    x0, x1 = sorted((sign * (COUPLING_X + 13.93), sign * 0.6))
    rect(top, "met3", x0, COUPLING_Y[0] + 13.0, x1, COUPLING_Y[1] - 13.0)
    x0, x1 = sorted((sign * GATE_RISER[0], sign * GATE_RISER[1]))
    rect(top, "met4", x0, COUPLING_Y[0], x1, VARACTOR_Y[1] + 3.2)
    # the varactor gates named in the top cell, for the model's probe of their swing and noise
    y = (COUPLING_Y[0] + VARACTOR_Y[1] + 3.2) / 2
    top.shapes(layout.layer(LAYERS["met4"][0], 5)).insert(
        db.Text("gatep" if sign < 0 else "gaten", db.Trans(um((x0 + x1) / 2), um(y))))

# varactors, two rows a side, each device in its own tap ring on a shared well
for sign in (-1, 1):
    for row, (y, count) in enumerate(zip(VARACTOR_Y, (6, 6))):
        xs = [sign * (2.6 + 3.4 * j) for j in range(count)]
        for x in xs:
            place(top, "tune_varactor", x, y)
            rect(top, "met1", x - 0.625, y + 2.525, x + 0.625, y + 2.845)
            cuts(top, "via", x - 0.075, y + 2.61, x + 0.075, y + 2.76)
            for strip in (-0.79, 0.0, 0.79):
                rect(top, "met1", x + strip - 0.115, y - 3.1, x + strip + 0.115, y - 2.6)
        for x in xs[:-1]:
            x0, x1 = sorted((x + sign * 1.5, x + sign * 1.9))
            rect(top, "nsdm", x0, y - 3.54, x1, y + 3.54)
        far = max(xs, key=abs)
        x0, x1 = sorted((far + sign * 1.625, sign * 0.975))
        rect(top, "nwell", x0, y - 3.42, x1, y + 3.42)
        x0, x1 = sorted((sign * 1.975, sign * GATE_RISER[1]))
        rect(top, "met2", x0, y + 2.435, x1, y + 2.935)
        x0, x1 = sorted((sign * GATE_RISER[0], sign * GATE_RISER[1]))
        stack(top, "met2", "met4", x0, y + 2.2, x1, y + 3.2)
        x0, x1 = sorted((far + sign * 1.335, 0.0))
        rect(top, "met1", x0, y - 3.27, x1, y - 3.04)
    for y in VARACTOR_Y:
        rect(top, "met1", -0.3, y - 3.35, 0.3, y - 2.96)
        cuts(top, "via", -0.075, y - 3.23, 0.075, y - 3.08)

# varactor control, up the axis to the top edge
rect(top, "met2", -0.3, VARACTOR_Y[0] - 3.35, 0.3, TOP_EDGE)
label("VCTRL", "met2", -0.3, TOP_EDGE - 1.0, 0.3, TOP_EDGE)

# gate feeds: outer ends down to the gate buses, inner ends on vbias
VBIAS_X = -35.55
VBIAS_Y = FEED_Y - 6.4
for sign in (-1, 1):
    trans = place(top, "tune_res_feed", sign * 10.0, FEED_Y)
    ends = resistor_ends("tune_res_feed", trans)
    for box in ends:
        contact_end(top, box)
    outer = ends[0] if sign < 0 else ends[-1]
    inner = ends[-1] if sign < 0 else ends[0]
    x = outer.center().x
    rect(top, "met2", x - 0.25, VARACTOR_Y[1] + 2.435, x + 0.25, outer.bottom + 0.6)
    cuts(top, "via", x - 0.075, outer.bottom + 0.2, x + 0.075, outer.bottom + 0.45)
    x = inner.center().x
    stack(top, "met1", "met3", x - 0.25, VBIAS_Y - 0.5, x + 0.25, VBIAS_Y + 0.5)
rect(top, "met3", VBIAS_X - 0.25, VBIAS_Y - 0.25, 10.0 - 3.5, VBIAS_Y + 0.25)
point(top, "met2", "met3", VBIAS_X, VBIAS_Y)


# bit drivers: inverter, buffer and level pair in a row, tracks above, rails below
TRACKS = {"b": 3.0, "bar": 3.8, "gate": 4.6, "level": 5.4, "vmid": 6.2, "vgate": 7.0}
RAILS = {"vss": -2.6, "vdd": -3.6}
DEVICE_PITCH = 2.7
ROW = [
    ("tune_inv_n", {"g": "b", "b": "bar", "a": "vss"}),
    ("tune_inv_p", {"g": "b", "b": "bar", "a": "vdd"}),
    ("tune_inv_n", {"g": "bar", "b": "gate", "a": "vss"}),
    ("tune_inv_p", {"g": "bar", "b": "gate", "a": "vgate"}),
    ("tune_level_n", {"g": "bar", "b": "vmid", "a": "level"}),
    ("tune_level_n", {"g": "gate", "b": "level", "a": "vss"}),
]
DRIVER_SPAN = (-1.2, DEVICE_PITCH * (len(ROW) - 1) + 1.2)

driver = layout.create_cell("tune_driver")
for index, (name, nets) in enumerate(ROW):
    x = index * DEVICE_PITCH
    place(driver, name, x, 0.0)
    metal = shapes(name, "met1")
    ring = min(metal, key=lambda b: b.bottom)
    a, b = sorted([s for s in metal if s.height() > 0.35 and s is not ring], key=lambda s: s.left)
    pad = max(metal, key=lambda s: s.top)
    rail = nets.get("a") if nets["a"] in RAILS else ("vss" if "_n" in name else "vdd")
    # ring down to its rail
    rect(driver, "met1", x - 0.145, RAILS[rail] - 0.3, x + 0.145, ring.top)
    cuts(driver, "via", x - 0.075, RAILS[rail] - 0.2, x + 0.075, RAILS[rail] + 0.2)
    if nets["a"] in RAILS:
        rect(driver, "met1", x + a.left, ring.top - 0.05, x + a.right, a.bottom + 0.05)
    else:
        rect(driver, "met1", x - 0.86, a.top - 0.32, x + a.right, a.top)
        rect(driver, "met1", x - 0.86, a.top - 0.32, x - 0.57, TRACKS[nets["a"]] + 0.2)
        cuts(driver, "via", x - 0.79, TRACKS[nets["a"]] - 0.075, x - 0.64, TRACKS[nets["a"]] + 0.075)
    rect(driver, "met1", x + b.left, b.top - 0.32, x + 0.86, b.top)
    rect(driver, "met1", x + 0.57, b.top - 0.32, x + 0.86, TRACKS[nets["b"]] + 0.2)
    cuts(driver, "via", x + 0.64, TRACKS[nets["b"]] - 0.075, x + 0.79, TRACKS[nets["b"]] + 0.075)
    rect(driver, "met1", x - 0.145, pad.bottom, x + 0.145, TRACKS[nets["g"]] + 0.2)
    cuts(driver, "via", x - 0.075, TRACKS[nets["g"]] - 0.075, x + 0.075, TRACKS[nets["g"]] + 0.075)
for net in ("b", "bar", "gate", "level"):
    rect(driver, "met2", DRIVER_SPAN[0], TRACKS[net] - 0.2, DRIVER_SPAN[1], TRACKS[net] + 0.2)

DRIVER_X = [-32.4, -16.2, 1.2, 17.4]
VMID_X = -34.2
VGATE_X = -33.2
EDGE = (VMID_X - 0.5, 33.5)
for bit, x in enumerate(DRIVER_X):
    top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(x, Y_DRIVER)))
    y = Y_DRIVER + TRACKS["b"]
    label("B%d" % bit, "met2", x + DRIVER_SPAN[0], y - 0.2, x + DRIVER_SPAN[0] + 0.6, y + 0.2)
rect(top, "met2", VMID_X - 0.25, Y_DRIVER + TRACKS["vmid"] - 0.2, EDGE[1], Y_DRIVER + TRACKS["vmid"] + 0.2)
rect(top, "met2", VGATE_X - 0.25, Y_DRIVER + TRACKS["vgate"] - 0.2, EDGE[1], Y_DRIVER + TRACKS["vgate"] + 0.2)
for net, y in RAILS.items():
    rect(top, "met2", EDGE[0] + 0.6, Y_DRIVER + y - 0.3, EDGE[1], Y_DRIVER + y + 0.3)
    label(net.upper(), "met2", EDGE[1] - 1.0, Y_DRIVER + y - 0.3, EDGE[1], Y_DRIVER + y + 0.3)

# driver outputs to the bit lines: met3 up from each driver, met2 across in a channel of its own;
# the risers stand clear of the line columns
SOURCES = {0: (-25.4, -24.4), 1: (-13.4, -12.4), 2: (5.0, 6.0), 3: (24.4, 25.4)}
CHANNEL = Y_DRIVER + 8.1
for rank, name in enumerate(["g0", "g1", "g2", "g3", "l0", "l1", "l2", "l3"]):
    bit = int(name[1])
    xs = SOURCES[bit][0 if name[0] == "g" else 1]
    ys = Y_DRIVER + TRACKS["gate" if name[0] == "g" else "level"]
    yc = CHANNEL + 0.8 * rank
    xc = LINES[name]
    point(top, "met2", "met3", xs, ys)
    rect(top, "met3", xs - LINE_HALF, ys, xs + LINE_HALF, yc)
    point(top, "met2", "met3", xs, yc)
    rect(top, "met2", min(xs, xc) - LINE_HALF, yc - LINE_HALF, max(xs, xc) + LINE_HALF, yc + LINE_HALF)
    point(top, "met2", "met3", xc, yc)
    rect(top, "met3", xc - LINE_HALF, yc, xc + LINE_HALF, -UNIT_PITCH / 2)
rect(top, "met3", -0.5, Y_DRIVER + RAILS["vss"] - 0.25, 0.5, -UNIT_PITCH / 2)
point(top, "met2", "met3", 0.0, Y_DRIVER + RAILS["vss"])

# bias string below the rails, ends up, in the order vdd, vgate, vbias, vmid, vss
STRING_Y = Y_DRIVER + RAILS["vdd"] - 1.0
ends = []
string_x = -30.0
for name in ("tune_res_tap", "tune_res_top", "tune_res_mid", "tune_res_bottom"):
    half = max(b.right for b in shapes(name, "li")) + 0.46
    string_x += half if ends else 0.0
    y = STRING_Y + min(b.bottom for b in shapes(name, "li"))
    trans = place(top, name, string_x, y, flip_y=True)
    for box in resistor_ends(name, trans):
        contact_end(top, box)
        ends.append(box)
    string_x += half + 1.0
vdd_end, vgate_a, vgate_b, vbias_a, vbias_b, vmid_a, vmid_b, vss_end = ends
for box, rail in ((vdd_end, "vdd"), (vss_end, "vss")):
    x = box.center().x
    rect(top, "met1", box.left, box.top - 0.3, box.right, Y_DRIVER + RAILS[rail] + 0.3)
    cuts(top, "via", x - 0.075, Y_DRIVER + RAILS[rail] - 0.2, x + 0.075, Y_DRIVER + RAILS[rail] + 0.2)
wire_y = vbias_a.center().y
rect(top, "met1", vbias_a.left, wire_y - 0.3, vbias_b.right, wire_y + 0.3)
rect(top, "met1", vmid_a.left, wire_y - 0.3, vmid_b.right, wire_y + 0.3)
rect(top, "met1", vgate_a.left, wire_y - 0.3, vgate_b.right, wire_y + 0.3)
x = (vbias_a.right + vbias_b.left) / 2
point(top, "met1", "met2", x, wire_y - 0.5)
rect(top, "met2", VBIAS_X - 0.25, wire_y - 0.75, x + 0.25, wire_y - 0.25)
rect(top, "met2", VBIAS_X - 0.25, wire_y - 0.75, VBIAS_X + 0.25, VBIAS_Y + 0.25)
x = (vmid_a.right + vmid_b.left) / 2
point(top, "met1", "met3", x, wire_y + 0.5)
rect(top, "met3", x - 0.25, wire_y + 0.25, x + 0.25, wire_y + 1.6)
rect(top, "met3", VMID_X - 0.25, wire_y + 1.1, x + 0.25, wire_y + 1.6)
rect(top, "met3", VMID_X - 0.25, wire_y + 1.1, VMID_X + 0.25, Y_DRIVER + TRACKS["vmid"] + 0.25)
point(top, "met2", "met3", VMID_X, Y_DRIVER + TRACKS["vmid"])
# vgate on met4, under the vmid band and over the vbias one, up to its track
x = (vgate_a.right + vgate_b.left) / 2
point(top, "met1", "met4", x, wire_y + 0.5)
rect(top, "met4", VGATE_X - 0.3, wire_y + 0.2, x + 0.25, wire_y + 0.8)
rect(top, "met4", VGATE_X - 0.3, wire_y + 0.2, VGATE_X + 0.3, Y_DRIVER + TRACKS["vgate"] + 0.3)
point(top, "met2", "met4", VGATE_X, Y_DRIVER + TRACKS["vgate"])

# tank ports on the top edge
for sign, name in ((-1, "TANKP"), (1, "TANKN")):
    x0, x1 = sorted((sign * BUS[0], sign * BUS[1]))
    for metal in ("met4", "met5"):
        label(name, metal, x0, TOP_EDGE - 2.0, x1, TOP_EDGE)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("wrote %s, %.2f x %.2f um" % (OUTPUT, box.width(), box.height()))
