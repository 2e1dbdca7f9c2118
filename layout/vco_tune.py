import os
import subprocess
import sys

import klayout.db as db

import tune_buses

# device sizes, also handed to layout/vco_tune_devices.tcl
SIZES = {
    "switch_w": 5.0, "switch_nf": 8, "switch_l": 0.15,
    "varactor_w": 5.0, "varactor_nf": 2, "varactor_l": 0.5,
    "inverter_wn": 1.0, "inverter_wp": 2.0, "pass_w": 2.0, "level_w": 0.42,
    "follower_w": 5.0, "follower_nf": 2, "follower_l": 0.5,
    "mim_bank": 8, "mim_coupling": 21, "mim_padding": 13.6, "mim_decap": 21, "mim_control": 30,
    "res_bank": 40.0, "res_feed": 390.0, "res_tap": 17.3, "res_gate": 140.7, "res_ref": 270.0, "res_refb": 960.0,
    "res_load": 120.0,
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

# resistors fold into an even number of legs, twenty for the longest, six for the bank's to keep the
# unit short, ten for the others and two for the short one; magic extracts the ten-, six- and two-leg
# ones short of the legs' sum and the twenty-leg ones within 2 um either way, by these lengths in um, read from its
# extraction of each. Legs sit on the 5 nm grid, and the error moves with the leg's last digit (a
# twenty-leg one came out 1.69 um short on a 10 nm leg), so check the extraction after any change of length.
LEGS = {"bank": 6, "feed": 20, "tap": 2, "gate": 20, "ref": 10, "refb": 20, "load": 10}
SHORTFALL = {"bank": 3.51, "feed": -0.06, "tap": 3.85, "gate": 1.73, "ref": 2.99, "refb": -0.06, "load": 2.99}
for name, legs in LEGS.items():
    environment["TUNE_RES_%s_LEGS" % name.upper()] = str(legs)
    leg = round((SIZES["res_" + name] + SHORTFALL[name]) / legs / 0.005) * 0.005
    environment["TUNE_RES_%s_LEG" % name.upper()] = "%.3f" % leg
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
    # on magic's 5 nm grid, or it snaps the device's shapes when it reads them back
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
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


# bank unit: tank mim, switch, tank mim, with the bias resistors beside the switch; p on the left
RES_X = 9.72
RES_Y = -0.705
MIM_X = 19.3
P_BAR = (0.3, 1.6)
LEVEL_BAR = (-4.05, -3.55)
GATE_STRAP = (2.66, 2.98)
VSS_RING = 3.285
# the mims' plates set the pitch; capm wants 1.2 um from its met3 to other met3, and 1.34 um from the cap
# itself. The bank's resistors are placed low to keep their heads on the level bar.
UNIT_PITCH = 9.6
STACK = (11.81, 13.11)

unit = layout.create_cell("tune_unit")
place(unit, "tune_switch", 0, 0)
left = resistor_ends("tune_res_bank", place(unit, "tune_res_bank", -RES_X, RES_Y, flip_x=True))
right = resistor_ends("tune_res_bank", place(unit, "tune_res_bank", RES_X, RES_Y))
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

# substrate ring to the vss line up the axis
rect(unit, "met1", -0.2, VSS_RING - 0.155, 0.2, VSS_RING + 0.165)
cuts(unit, "via", -0.075, VSS_RING - 0.07, 0.075, VSS_RING + 0.08)
rect(unit, "met2", -0.25, VSS_RING - 0.19, 0.25, VSS_RING + 0.75)
cuts(unit, "via2", -0.1, VSS_RING + 0.35, 0.1, VSS_RING + 0.55)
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

# bit lines between the switch and the mims, gates on the left and levels on the right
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

# bank column on the tank's axis, half the bank either side of the ports at the centre slot; bit 3 on
# every other slot and bit 0 at the centre, so every bit's centroid is at the ports
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
CENTRE = len(ORDER) // 2
SLOT_Y = [(slot - CENTRE) * UNIT_PITCH for slot in range(len(ORDER))]
BANK_BOTTOM = SLOT_Y[0] - UNIT_PITCH / 2
BANK_TOP = SLOT_Y[-1] + UNIT_PITCH / 2
LINE_TOP = SLOT_Y[-1] + GATE_STRAP[1] + 0.3
for slot, bit in enumerate(ORDER):
    y = SLOT_Y[slot]
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, y)))
    point(top, "met2", "met3", LINES["g%d" % bit], y + sum(GATE_STRAP) / 2, 0.25)
    point(top, "met2", "met3", LINES["l%d" % bit], y + sum(LEVEL_BAR) / 2, 0.25)
for name, x in LINES.items():
    rect(top, "met3", x - LINE_HALF, BANK_BOTTOM, x + LINE_HALF, LINE_TOP)
for bit in range(4):
    x = LINES["g%d" % bit]
    text = db.Text("b%d_gate" % bit, db.Trans(um(x), um(LINE_TOP - 0.5)))
    top.shapes(layout.layer(LAYERS["met3"][0], 5)).insert(text)

# the first unit of each bit named on its p and n bars, for the benches that probe a unit's nodes
for bit in range(4):
    y = SLOT_Y[ORDER.index(bit)]
    for name, bar in (("p%d_0" % bit, P_BAR), ("n%d_0" % bit, (-P_BAR[1], -P_BAR[0]))):
        x = outer_p.center().x if name[0] == "p" else outer_n.center().x
        top.shapes(layout.layer(LAYERS["met2"][0], 5)).insert(db.Text(name, db.Trans(um(x), um(y + sum(bar) / 2))))


# free met4 between the units' mims, where nets cross the column
def lane_y(slot):
    return SLOT_Y[slot] + UNIT_PITCH / 2


LANE_HALF = 0.5
NECK_HALF = 0.35

# tank pair on met5 up the axis, tankp on the left; sign -1 is the p side and +1 the n side
STRIP = (tune_buses.GAP / 2, tune_buses.GAP / 2 + tune_buses.WIDTH)
STUB_HALF = tune_buses.STUB_WIDTH / 2
HEAD_HALF = 1.6
BANK_PLATE = MIM_X + 4.43
STUB_END = BANK_PLATE + 1.47
PLATE_CLEAR = BANK_PLATE - 0.9


# unit branches run in the gaps between the units' mims, clear of the top plates, which would otherwise
# load the tank. Two units share a branch, paired outward from the ports, and the padding lane takes the
# gap beside the centre unit on one side, so that side pairs from the next unit out.
def branches(sign):
    rows = []
    for step in (sign, -sign):
        first = CENTRE if step == sign else CENTRE + step
        slots = list(range(first, CENTRE + step * (CENTRE + 1), step))
        for index in range(0, len(slots), 2):
            pair = slots[index:index + 2]
            y = SLOT_Y[pair[-1]] - step * UNIT_PITCH / 2
            rows.append((y, pair))
    return rows


BRANCHES = {sign: branches(sign) for sign in (-1, 1)}


def span(sign, d0, d1):
    return sorted((sign * d0, sign * d1))


def via4(sign, d0, y, rows):
    for row in rows:
        x0, x1 = span(sign, d0, d0 + 0.8)
        top.shapes(layer["via4"]).insert(db.DBox(x0, y + row, x1, y + row + 0.8))


# narrow between the top plates, full width past them for the vias
def stub(sign, y, pad_end, reach=STUB_END):
    x0, x1 = span(sign, STRIP[1], PLATE_CLEAR)
    rect(top, "met5", x0, y - STUB_HALF, x1, y + STUB_HALF)
    x0, x1 = span(sign, PLATE_CLEAR, reach)
    rect(top, "met5", x0, y - HEAD_HALF, x1, y + HEAD_HALF)
    x0, x1 = span(sign, BANK_PLATE, pad_end)
    rect(top, "met4", x0, y - HEAD_HALF, x1, y + HEAD_HALF)
    via4(sign, STUB_END - 1.13, y, (-1.2, 0.4))


for sign in (-1, 1):
    ys = [y for y, _ in BRANCHES[sign]]
    x0, x1 = span(sign, STRIP[0], STRIP[1])
    rect(top, "met5", x0, min(ys) - STUB_HALF, x1, max(ys) + STUB_HALF)

# tank ports on the pair at the centre unit
for sign, name in ((-1, "TANKP"), (1, "TANKN")):
    x0, x1 = span(sign, STRIP[0], STRIP[1])
    label(name, "met5", x0, -1.0, x1, 1.0)

# side columns, mirrored about the axis: padding mim at the ports with the coupling mims about it,
# varactor rows above and below, the feeds on top and a tap decap at the foot
SIDE = BANK_PLATE + 0.5 + 1.3 + 11.43
MIM_HALF = 10.7
PAD_HALF = SIZES["mim_padding"] / 2 + 0.2
PAD_WIDE = SIZES["mim_padding"] / 2 + 0.93
PAD_D = SIDE - 11.43 + PAD_WIDE
ROW_HALF = 3.42
ROW_PITCH = 8.5
ROW_INNER = SIDE - 11.43 + 1.67
VARACTOR_PITCH = 3.4
TRACK = {"vss": SIDE + 13.04, "vctrl": SIDE + 14.14, 0: SIDE + 15.24, 1: SIDE + 16.34, 2: SIDE + 17.44,
         "vtap": SIDE + 18.54}
TRACK_HALF = 0.25
EDGE_D = TRACK["vtap"] + 0.9
# devices in each row, by group
ROWS = {0: (4, 4), 1: (4,), 2: (6, 6)}

mim_y = {1: PAD_HALF + 1.3 + MIM_HALF}
mim_y[0] = mim_y[1] + 2 * MIM_HALF + 1.3
mim_y[2] = -mim_y[1]
above = mim_y[0] + MIM_HALF + 1.0 + ROW_HALF
row_y = {0: [above, above + ROW_PITCH], 1: [above + 2 * ROW_PITCH]}
below = mim_y[2] - MIM_HALF - 1.0 - ROW_HALF
row_y[2] = [below, below - ROW_PITCH]
DECAP_Y = row_y[2][-1] - ROW_HALF - 1.0 - MIM_HALF
feed_box = device("tune_res_feed").dbbox()
feed_y = {2: row_y[1][0] + ROW_HALF + 1.35 + feed_box.top}
feed_y[1] = feed_y[2] + feed_box.height() + 1.3
feed_y[0] = feed_y[1] + feed_box.height() + 1.3
RISER = {2: SIDE - 10.66, 1: SIDE - 9.66, 0: SIDE - 8.66}
CONTROL_HALF = SIZES["mim_control"] / 2 + 0.2
CONTROL_WIDE = SIZES["mim_control"] / 2 + 0.93
CONTROL_Y = [BANK_TOP + 1.5 + CONTROL_HALF]
CONTROL_Y.append(CONTROL_Y[0] + 2 * CONTROL_HALF + 1.3)
DECAP_TOP = CONTROL_Y[1] + CONTROL_HALF + 1.3 + MIM_HALF
BAND = {"vtap2": max(feed_y[0] - feed_box.bottom, DECAP_TOP + MIM_HALF) + 1.5}
BAND["vtap1"] = BAND["vtap2"] + 1.4
BAND["vtap0"] = BAND["vtap1"] + 1.4
BAND["vctrl"] = BAND["vtap0"] + 1.4
BAND_HALF = 0.4

# branches that reach a coupling mim's bottom-plate strip as well; the centre unit's branch goes on to
# the padding mim instead
coupled = {}
for sign in (-1, 1):
    for k, y in mim_y.items():
        coupled[sign, k] = [yb for yb, slots in BRANCHES[sign]
                            if abs(yb - y) + HEAD_HALF <= 10.64 and CENTRE not in slots]
        assert coupled[sign, k], "coupling mim %d has no branch" % k
    linked = {yb for (side, k), ys in coupled.items() if side == sign for yb in ys}
    for y, slots in BRANCHES[sign]:
        if CENTRE not in slots:
            stub(sign, y, SIDE - 10.93 if y in linked else STUB_END)

# padding mims beside the ports: each top plate on its own side's centre branch, each bottom plate across a
# lane under the other strip (pad0 has its top plate on tankp, pad1 on tankn)
for sign, lane in ((-1, CENTRE), (1, CENTRE - 1)):
    place(top, "tune_mim_padding", sign * PAD_D, 0, flip_x=(sign > 0))
    # the top plate is reached past its outer edge, since magic refuses via4 over the plate's contacts
    plate = PAD_D + SIZES["mim_padding"] / 2 + 0.535
    y = [yb for yb, slots in BRANCHES[sign] if CENTRE in slots][0]
    stub(sign, y, STUB_END, plate + 2.2)
    x0, x1 = span(sign, plate - 0.5, plate + 2.2)
    rect(top, "met4", x0, y - HEAD_HALF, x1, y + HEAD_HALF)
    via4(sign, plate + 1.0, y, (-1.2, 0.4))

    # the lane necks down between the bank mims' bottom-plate strips, which are only 1.32 um apart
    yl = lane_y(lane)
    neck = (BANK_PLATE + 0.78, BANK_PLATE - 0.3)
    for d0, d1, half in ((PAD_D - PAD_WIDE + 0.5, neck[0], LANE_HALF), (neck[0], neck[1], NECK_HALF),
                         (neck[1], -STRIP[1], LANE_HALF)):
        x0, x1 = span(sign, d0, d1)
        rect(top, "met4", x0, yl - half, x1, yl + half)
    x0, x1 = span(-sign, STRIP[0], STRIP[1])
    rect(top, "met4", x0, yl - 0.6, x1, yl + 0.6)
    via4(-sign, STRIP[0] + 0.4, yl - 0.4, (0.0,))
    via4(-sign, STRIP[0] + 2.0, yl - 0.4, (0.0,))

# varactor row: devices in their own tap rings on a shared well, sources and drains to vss on met2,
# gates to met2 above, rings joined on met1 below
varactor_metal = shapes("tune_varactor", "met1")
SD_STRIPS = sorted(b.center().x for b in varactor_metal if b.height() > 2.0)


def varactor_row(sign, y, count, gate_track):
    xs = [sign * (ROW_INNER + 1.625 + VARACTOR_PITCH * j) for j in range(count)]
    for x in xs:
        place(top, "tune_varactor", x, y)
        rect(top, "met1", x - 0.625, y + 2.525, x + 0.625, y + 2.845)
        cuts(top, "via", x - 0.075, y + 2.61, x + 0.075, y + 2.76)
        for strip in SD_STRIPS:
            rect(top, "met1", x + strip - 0.145, y - 1.25, x + strip + 0.145, y - 0.55)
            cuts(top, "via", x + strip - 0.075, y - 0.975, x + strip + 0.075, y - 0.825)
    for x in xs[:-1]:
        x0, x1 = sorted((x + sign * 1.5, x + sign * 1.9))
        rect(top, "nsdm", x0, y - 3.54, x1, y + 3.54)
    near, far = xs[0], xs[-1]
    x0, x1 = sorted((near - sign * 1.625, far + sign * 1.625))
    rect(top, "nwell", x0, y - ROW_HALF, x1, y + ROW_HALF)
    x0, x1 = sorted((near - sign * 0.625, sign * (gate_track + TRACK_HALF)))
    rect(top, "met2", x0, y + 2.435, x1, y + 2.935)
    point(top, "met2", "met3", sign * gate_track, y + 2.685)
    x0, x1 = sorted((near - sign * 0.95, sign * (TRACK["vss"] + TRACK_HALF)))
    rect(top, "met2", x0, y - 1.06, x1, y - 0.74)
    point(top, "met2", "met3", sign * TRACK["vss"], y - 0.9)
    x0, x1 = sorted((near - sign * 1.335, sign * TRACK["vctrl"]))
    rect(top, "met1", x0, y - 3.27, x1, y - 3.04)
    point(top, "met1", "met3", sign * TRACK["vctrl"], y - 3.155)


def track(sign, name, y0, y1):
    x = sign * TRACK[name]
    rect(top, "met3", x - TRACK_HALF, min(y0, y1) - 0.25, x + TRACK_HALF, max(y0, y1) + 0.25)


# feed, heads up: the outer one to its gate track and the inner one up a riser to its tap's band
def feed(sign, k):
    y = feed_y[k]
    trans = place(top, "tune_res_feed", sign * SIDE, y, flip_x=(sign > 0), flip_y=True)
    ends = sorted(resistor_ends("tune_res_feed", trans), key=lambda b: abs(b.center().x))
    for box in ends:
        contact_end(top, box)
    inner, outer = ends
    yh = inner.center().y
    for box, target in ((inner, RISER[k]), (outer, TRACK[k])):
        point(top, "met1", "met2", box.center().x, yh)
        x0, x1 = sorted((box.center().x, sign * target))
        rect(top, "met2", x0 - 0.25, yh - 0.25, x1 + 0.25, yh + 0.25)
        point(top, "met2", "met3", sign * target, yh)
    band = BAND["vtap%d" % k]
    x = sign * RISER[k]
    rect(top, "met3", x - 0.25, yh, x + 0.25, band)
    point(top, "met3", "met4", x, band)
    return yh


for sign in (-1, 1):
    side = "p" if sign < 0 else "n"
    for k in range(3):
        # coupling mim, bottom-plate strip toward the bank, top plate out to the gate track
        place(top, "tune_mim_coupling", sign * SIDE, mim_y[k], flip_x=(sign > 0))
        x0, x1 = span(sign, SIDE + 10.535, TRACK[k] + TRACK_HALF)
        rect(top, "met4", x0, mim_y[k] - 0.5, x1, mim_y[k] + 0.5)
        point(top, "met3", "met4", sign * TRACK[k], mim_y[k])
        for y, count in zip(row_y[k], ROWS[k]):
            varactor_row(sign, y, count, TRACK[k])
        head = feed(sign, k)
        track(sign, k, min([mim_y[k]] + row_y[k]), head)
        top.shapes(layout.layer(LAYERS["met3"][0], 5)).insert(
            db.Text("gate%d%s" % (k, side), db.Trans(um(sign * TRACK[k]), um(mim_y[k]))))
    rows = [y for k in range(3) for y in row_y[k]]
    track(sign, "vctrl", min(rows) - 3.155, BAND["vctrl"])
    point(top, "met3", "met4", sign * TRACK["vctrl"], BAND["vctrl"])

    # tap decap at the foot, top plate out to this side's tap track, bottom plate strapped to vss
    place(top, "tune_mim_decap", sign * SIDE, DECAP_Y, flip_x=(sign > 0))
    x0, x1 = span(sign, SIDE + 10.535, TRACK["vtap"] + TRACK_HALF)
    rect(top, "met4", x0, DECAP_Y + 1.5, x1, DECAP_Y + 2.5)
    point(top, "met3", "met4", sign * TRACK["vtap"], DECAP_Y + 2.0)
    x0, x1 = span(sign, SIDE + 11.0, TRACK["vss"] + TRACK_HALF)
    rect(top, "met3", x0, DECAP_Y - 2.5, x1, DECAP_Y - 1.5)
    band = BAND["vtap0" if sign < 0 else "vtap1"]
    track(sign, "vtap", DECAP_Y + 2.0, band)
    point(top, "met3", "met4", sign * TRACK["vtap"], band)

# over the bank's top on the axis: the control decaps and the third tap decap, their bottom plates on
# the vss line up the axis, the control's top plates out to a riser on met3 under the taps' bands
x = -(CONTROL_WIDE + 1.57)
for y in CONTROL_Y:
    place(top, "tune_mim_control", 0, y)
    rect(top, "met4", x - 0.25, y - 0.5, -(CONTROL_WIDE - 0.4 - 0.5), y + 0.5)
    point(top, "met3", "met4", x, y)
rect(top, "met3", x - 0.25, CONTROL_Y[0] - 0.25, x + 0.25, BAND["vctrl"] + 0.25)
point(top, "met3", "met4", x, BAND["vctrl"])
place(top, "tune_mim_decap", 0, DECAP_TOP)
rect(top, "met3", -0.5, BANK_TOP - 0.5, 0.5, DECAP_TOP - MIM_HALF + 0.5)
rect(top, "met4", -0.5, DECAP_TOP + 9.8, 0.5, BAND["vtap2"])

# bands along the top edge, ports labelled at the left end
for name, reach in (("vtap0", RISER[0]), ("vtap1", TRACK["vtap"]), ("vtap2", RISER[2]), ("vctrl", TRACK["vctrl"])):
    y = BAND[name]
    rect(top, "met4", -EDGE_D, y - BAND_HALF, reach + 0.25, y + BAND_HALF)
    label(name.upper(), "met4", -EDGE_D, y - BAND_HALF, -EDGE_D + 1.0, y + BAND_HALF)

# bit drivers: inverter, buffer (four 2 um pfets in parallel on one well) and level pair in a row,
# tracks above, rails below
TRACKS = {"b": 3.0, "bar": 3.8, "gate": 4.6, "level": 5.4, "vmid": 6.2, "vgate": 7.0}
RAILS = {"vss": -2.6, "vdd": -3.6}
DEVICE_PITCH = 2.7
BUFFER = range(3, 7)
ROW = [
    ("tune_inv_n", {"g": "b", "b": "bar", "a": "vss"}),
    ("tune_inv_p", {"g": "b", "b": "bar", "a": "vdd"}),
    ("tune_inv_n", {"g": "bar", "b": "gate", "a": "vss"}),
] + [("tune_inv_p", {"g": "bar", "b": "gate", "a": "vgate"})] * len(BUFFER) + [
    ("tune_pass_n", {"g": "bar", "b": "vmid", "a": "level"}),
    ("tune_level_n", {"g": "gate", "b": "level", "a": "vss"}),
]
DRIVER_SPAN = (-1.2, DEVICE_PITCH * (len(ROW) - 1) + 1.2)
Y_DRIVER = SLOT_Y[0] - 20.0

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
well = device("tune_inv_p").dbbox()
rect(driver, "nwell", BUFFER[0] * DEVICE_PITCH + well.left, well.bottom,
     BUFFER[-1] * DEVICE_PITCH + well.right, well.top)

DRIVER_X = [-51.0, -25.0, 1.0, 27.0]
VMID_X = -34.2
VGATE_X = -33.2
EDGE = (DRIVER_X[0] + DRIVER_SPAN[0] - 0.6, TRACK["vss"] + 0.3)
for bit, x in enumerate(DRIVER_X):
    top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(x, Y_DRIVER)))
    y = Y_DRIVER + TRACKS["b"]
    label("B%d" % bit, "met2", x + DRIVER_SPAN[0], y - 0.2, x + DRIVER_SPAN[0] + 0.6, y + 0.2)
for net in ("vmid", "vgate"):
    y = Y_DRIVER + TRACKS[net]
    rect(top, "met2", EDGE[0] + 0.6, y - 0.2, EDGE[1], y + 0.2)
    top.shapes(layout.layer(LAYERS["met2"][0], 5)).insert(db.Text(net, db.Trans(um(EDGE[1] - 0.5), um(y))))
for net, y in RAILS.items():
    rect(top, "met2", EDGE[0] + 0.6, Y_DRIVER + y - 0.3, EDGE[1], Y_DRIVER + y + 0.3)
    label(net.upper(), "met2", EDGE[1] - 1.0, Y_DRIVER + y - 0.3, EDGE[1], Y_DRIVER + y + 0.3)

# driver outputs to the bit lines: met3 up from each driver, met2 across in a channel of its own;
# the risers stand clear of the line columns
SOURCES = {0: (-40.0, -39.0), 1: (-14.0, -13.0), 2: (5.0, 6.0), 3: (38.0, 39.0)}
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
    rect(top, "met3", xc - LINE_HALF, yc, xc + LINE_HALF, BANK_BOTTOM)
rect(top, "met3", -0.5, Y_DRIVER + RAILS["vss"] - 0.25, 0.5, BANK_BOTTOM)
point(top, "met2", "met3", 0.0, Y_DRIVER + RAILS["vss"])

# bias strings below the rails, heads up: vdd, vgate, vss, then vdd, vmidref, vss, then the follower
# and its load
STRING_Y = Y_DRIVER + RAILS["vdd"] - 1.0
STRING = [("tune_res_tap", "vdd", "vgate"), ("tune_res_gate", "vgate", "vss"), ("tune_res_ref", "vdd", "vmidref"),
          ("tune_res_refb", "vmidref", "vss"), ("tune_follower", None, None), ("tune_res_load", "vmid", "vss")]
ends = {}
string_x = -30.0
for name, left_net, right_net in STRING:
    if name == "tune_follower":
        half = device(name).dbbox().right
        string_x += half
        follower_x, follower_y = string_x, STRING_Y - 0.8 - device(name).dbbox().top
        place(top, name, follower_x, follower_y, flip_y=True)
        string_x += half + 1.0
        continue
    half = max(b.right for b in shapes(name, "li")) + 0.46
    string_x += half
    y = STRING_Y + min(b.bottom for b in shapes(name, "li"))
    trans = place(top, name, string_x, y, flip_y=True)
    for box, net in zip(resistor_ends(name, trans), (left_net, right_net)):
        contact_end(top, box)
        ends.setdefault(net, []).append(box)
    string_x += half + 1.0

# ends up to the rails on met2 (vdd) and met4 (vss), clear of the drivers' met1
for box in ends["vdd"]:
    x = box.center().x
    point(top, "met1", "met2", x, box.center().y)
    rect(top, "met2", x - 0.25, box.center().y, x + 0.25, Y_DRIVER + RAILS["vdd"])


def vss_riser(x, y):
    point(top, "met1", "met4", x, y)
    rect(top, "met4", x - 0.25, y, x + 0.25, Y_DRIVER + RAILS["vss"])
    point(top, "met2", "met4", x, Y_DRIVER + RAILS["vss"])


for box in ends["vss"]:
    vss_riser(box.center().x, box.center().y)

# the strings' junctions joined on met1
vgate_a, vgate_b = ends["vgate"]
ref_a, ref_b = ends["vmidref"]
vmid_end = ends["vmid"][0]
wire_y = ref_a.center().y
rect(top, "met1", ref_a.left, wire_y - 0.3, ref_b.right, wire_y + 0.3)
rect(top, "met1", vgate_a.left, wire_y - 0.3, vgate_b.right, wire_y + 0.3)

# follower, flipped: ring on top to vss, drain (middle strip) up to vdd on met2, sources to vmid on
# met2 below, gates at the foot from vmidref
fx, fy = follower_x, follower_y
follower_metal = shapes("tune_follower", "met1")
f_ring = min(follower_metal, key=lambda b: b.bottom)
f_strips = sorted(b.center().x for b in follower_metal if b.height() > 2.0)
vss_riser(fx - 1.0, fy - (f_ring.top + f_ring.bottom) / 2)
for strip in f_strips:
    yv = fy + 1.55 if abs(strip) < 0.1 else fy - 1.55
    rect(top, "met1", fx + strip - 0.145, yv - 0.35, fx + strip + 0.145, yv + 0.35)
    cuts(top, "via", fx + strip - 0.075, yv - 0.075, fx + strip + 0.075, yv + 0.075)
rect(top, "met2", fx - 0.25, fy + 1.3, fx + 0.25, Y_DRIVER + RAILS["vdd"] + 0.3)
rect(top, "met2", fx + f_strips[0] - 0.2, fy - 1.71, fx + f_strips[-1] + 0.2, fy - 1.39)
rect(top, "met1", fx - 0.625, fy - 2.845, fx + 0.625, fy - 2.525)
cuts(top, "via", fx - 0.075, fy - 2.76, fx + 0.075, fy - 2.61)
rect(top, "met2", fx - 0.25, fy - 2.935, fx + 0.25, fy - 2.435)

# vmidref from the string's junction down and across to the follower's gates
x = (ref_a.right + ref_b.left) / 2
point(top, "met1", "met2", x, wire_y)
rect(top, "met2", x - 0.25, fy - 2.935, x + 0.25, wire_y)
rect(top, "met2", x - 0.25, fy - 2.935, fx + 0.25, fy - 2.435)

# vmid: follower sources to the load's head, then on met3 to its riser
xv = vmid_end.center().x
rect(top, "met2", fx + f_strips[0] - 0.2, fy - 1.71, xv + 0.25, fy - 1.39)
rect(top, "met2", xv - 0.25, fy - 1.71, xv + 0.25, wire_y)
point(top, "met1", "met3", xv, wire_y + 0.5)
rect(top, "met2", xv - 0.25, wire_y, xv + 0.25, wire_y + 0.75)
rect(top, "met3", xv - 0.25, wire_y + 0.25, xv + 0.25, wire_y + 1.6)
rect(top, "met3", VMID_X - 0.25, wire_y + 1.1, xv + 0.25, wire_y + 1.6)
rect(top, "met3", VMID_X - 0.25, wire_y + 1.1, VMID_X + 0.25, Y_DRIVER + TRACKS["vmid"] + 0.25)
point(top, "met2", "met3", VMID_X, Y_DRIVER + TRACKS["vmid"])

# vgate on met4, under the vmid band, up to its track
x = (vgate_a.right + vgate_b.left) / 2
point(top, "met1", "met4", x, wire_y + 0.5)
rect(top, "met4", VGATE_X - 0.3, wire_y + 0.2, x + 0.25, wire_y + 0.8)
rect(top, "met4", VGATE_X - 0.3, wire_y + 0.2, VGATE_X + 0.3, Y_DRIVER + TRACKS["vgate"] + 0.3)
point(top, "met2", "met4", VGATE_X, Y_DRIVER + TRACKS["vgate"])

# vss tracks of the side columns down to the rail
rows = [y for k in range(3) for y in row_y[k]]
for sign in (-1, 1):
    track(sign, "vss", max(rows) - 0.9, Y_DRIVER + RAILS["vss"])
    point(top, "met2", "met3", sign * TRACK["vss"], Y_DRIVER + RAILS["vss"])

# the bus geometry that the model reads must be what is drawn
drawn = {
    "WIDTH": STRIP[1] - STRIP[0],
    "SPACING": STRIP[0] + STRIP[1],
    "TRUNK": max(abs(y) for rows in BRANCHES.values() for y, _ in rows),
    "UNIT_PITCH": UNIT_PITCH,
    "STUB": STUB_END - STRIP[1],
    "STUB_WIDTH": 2 * STUB_HALF,
    "COUPLING_TRUNK": max(min(abs(y) for y in ys) for ys in coupled.values()),
    "COUPLING_STUB": SIDE - 10.93 - STRIP[1],
    "PADDING_STUB": PAD_D + SIZES["mim_padding"] / 2 + 0.535 + 2.2 - STRIP[1],
    "PADDING_LANE": PAD_D - PAD_WIDE + 0.5 + STRIP[1],
}
for name, value in drawn.items():
    assert abs(getattr(tune_buses, name) - value) < 0.01, "tune_buses.%s is %.3f as drawn" % (name, value)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("wrote %s, %.2f x %.2f um" % (OUTPUT, box.width(), box.height()))
