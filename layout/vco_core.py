import os
import sys

import klayout.db as db

DEVICES = os.environ.get("CORE_DEVICES", "build/core_devices")
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def cuts(name, size, pitch, x0, y0, x1, y1):
    # as many square cuts as fit, centred in the box
    nx = max(1, int((x1 - x0 - size) // pitch + 1))
    ny = max(1, int((y1 - y0 - size) // pitch + 1))
    sx = um((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2) // 5 * 5
    sy = um((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2) // 5 * 5
    for i in range(nx):
        for j in range(ny):
            x = sx + i * um(pitch)
            y = sy + j * um(pitch)
            top.shapes(layer[name]).insert(db.Box(x, y, x + um(size), y + um(size)))


CUT = {"licon": (0.17, 0.34), "mcon": (0.17, 0.36), "via": (0.15, 0.32),
       "via2": (0.2, 0.4), "via3": (0.2, 0.4), "via4": (0.8, 1.6)}


def via_stack(bottom, top_metal, x0, y0, x1, y1):
    # cuts and landing metal from one metal up to another over a box
    order = ["met1", "met2", "met3", "met4", "met5"]
    vias = ["via", "via2", "via3", "via4"]
    margin = {"via": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
    for k in range(order.index(bottom), order.index(top_metal)):
        rect(order[k], x0, y0, x1, y1)
        rect(order[k + 1], x0, y0, x1, y1)
        m = margin[vias[k]]
        cuts(vias[k], *CUT[vias[k]], x0 + m, y0 + m, x1 - m, y1 - m)


def label(name, metal, x, y, x0, y0, x1, y1):
    datatype = LAYERS[metal][0]
    top.shapes(layout.layer(datatype, 16)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    top.shapes(layout.layer(datatype, 5)).insert(db.Text(name, db.Trans(um(x), um(y))))


def ring(x0, y0, x1, y1, implant, width=0.34):
    # tap ring with its contacts up to met1, inner edge on the box given
    for name in ("tap", "li", "met1"):
        rect(name, x0 - width, y0 - width, x1 + width, y0)
        rect(name, x0 - width, y1, x1 + width, y1 + width)
        rect(name, x0 - width, y0, x0, y1)
        rect(name, x1, y0, x1 + width, y1)
    rect(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    rect(implant, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    rect(implant, x0 - width - 0.125, y0 + 0.125, x0 + 0.125, y1 - 0.125)
    rect(implant, x1 - 0.125, y0 + 0.125, x1 + width + 0.125, y1 - 0.125)
    for cut in ("licon", "mcon"):
        size, pitch = CUT[cut]
        inset = (width - size) / 2
        cuts(cut, size, pitch, x0, y0 - width + inset, x1, y0 - inset)
        cuts(cut, size, pitch, x0, y1 + inset, x1, y1 + width - inset)
        cuts(cut, size, pitch, x0 - width + inset, y0 + 0.1, x0 - inset, y1 - 0.1)
        cuts(cut, size, pitch, x1 + inset, y0 + 0.1, x1 + width - inset, y1 - 0.1)


# finger row geometry
SD = 0.29
STRAP_GAP = 0.40
STRAP = 0.35
RING_GAP = 0.5


def finger_row(y0, width, length, units, implant, buses):
    """One row of fingers sharing diffusion, centred on x = 0.

    units gives the device ("a" or "b") of each two-finger unit, whose drain is the
    unit's middle strip; sources are shared and a dummy gate closes each end.
    Returns the row's bounding box and the met2 box of each device's gate strap.
    """
    gates = ["dummy"]
    for unit in units:
        gates += [unit, unit]
    gates.append("dummy")
    pitch = length + SD
    total = (len(gates) + 1) * SD + len(gates) * length
    left = -total / 2
    strips = []
    gate_x = []
    for index in range(len(gates) + 1):
        x = left + index * pitch
        if index % 2 == 0 and 0 < index < len(gates):
            net = "drain_" + units[index // 2 - 1]
        else:
            net = "source"
        strips.append((x, net))
        if index < len(gates):
            gate_x.append(x + SD)

    y1 = y0 + width
    rect("diff", left, y0, -left, y1)
    rect(implant, left - 0.125, y0 - 0.125, -left + 0.125, y1 + 0.125)
    rect("lvtn", left - 0.3, y0 - 0.3, -left + 0.3, y1 + 0.3)

    # source and drain strips, contacted to met1
    for x, net in strips:
        rect("li", x + 0.06, y0 + 0.05, x + 0.23, y1 - 0.05)
        cuts("licon", 0.17, 0.34, x + 0.06, y0 + 0.06, x + 0.23, y1 - 0.06)
        cuts("mcon", 0.17, 0.36, x + 0.06, y0 + 0.06, x + 0.23, y1 - 0.06)
        rect("met1", x + 0.015, y0, x + 0.275, y1)

    # met2 buses across the fingers, one per net, each via'd to its own strips
    for net, (b0, b1) in buses.items():
        rect("met2", left, y0 + b0, -left, y0 + b1)
        for x, strip_net in strips:
            if strip_net == net:
                cuts("via", 0.15, 0.32, x + 0.07, y0 + b0 + 0.03, x + 0.22, y0 + b1 - 0.03)

    # gates: device a strapped above the row, b below, dummies tied to the outer strips
    top_strap = (y1 + STRAP_GAP, y1 + STRAP_GAP + STRAP)
    bottom_strap = (y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP)
    spans = {"a": [], "b": []}
    for x, device in zip(gate_x, gates):
        if device == "a":
            rect("poly", x, y0 - 0.13, x + length, top_strap[1])
            spans["a"].append(x)
        elif device == "b":
            rect("poly", x, bottom_strap[0], x + length, y1 + 0.13)
            spans["b"].append(x)
        else:
            centre = x + length / 2
            rect("poly", x, bottom_strap[0], x + length, y1 + 0.13)
            rect("poly", centre - 0.165, bottom_strap[0], centre + 0.165, bottom_strap[1])
            cuts("licon", 0.17, 0.34, centre - 0.085, bottom_strap[0] + 0.09, centre + 0.085, bottom_strap[1] - 0.09)
            rect("npc", centre - 0.2, bottom_strap[0] - 0.05, centre + 0.2, bottom_strap[1] + 0.05)
            outer = strips[0][0] if x < 0 else strips[-1][0]
            rect("li", min(outer + 0.06, centre - 0.085), bottom_strap[0],
                 max(outer + 0.23, centre + 0.085), bottom_strap[1])
            rect("li", outer + 0.06, bottom_strap[0], outer + 0.23, y0 + 0.1)

    straps = {}
    for device, (s0, s1) in (("a", top_strap), ("b", bottom_strap)):
        x0 = min(spans[device])
        x1 = max(spans[device]) + length
        rect("poly", x0, s0, x1, s1)
        rect("npc", x0 - 0.05, s0 - 0.05, x1 + 0.05, s1 + 0.05)
        rect("li", x0, s0, x1, s1)
        cuts("licon", 0.17, 0.34, x0 + 0.05, s0 + 0.09, x1 - 0.05, s1 - 0.09)
        cuts("mcon", 0.17, 0.36, x0 + 0.05, s0 + 0.09, x1 - 0.05, s1 - 0.09)
        rect("met1", x0, s0 - 0.01, x1, s1 + 0.01)
        rect("met2", x0, s0 - 0.01, x1, s1 + 0.01)
        cuts("via", 0.15, 0.32, x0 + 0.1, s0 + 0.04, x1 - 0.1, s1 - 0.02)
        straps[device] = (x0, s0 - 0.01, x1, s1 + 0.01)

    box = (left, bottom_strap[0], -left, top_strap[1])
    return box, straps


def place(name, x, y, rotation=0, mirror=False):
    # a device written by magic, flattened into the top cell later
    source = db.Layout()
    source.read(os.path.join(DEVICES, name + ".gds"))
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# floor plan: resistor bank at the bottom, then the MIMs, the nfet row, the pfet row,
# and the tank ports on the top edge; every tank item is mirrored about x = 0
ROW_D, ROW_C, ROW_B, ROW_A = 0.0, 3.0, 6.0, 9.0
CAP_Y = 20.7
CAP_X = 11.5
NFET_Y = 32.5
PFET_Y = 42.2
TOP = 52.6
TRUNK = (17.0, 19.0)
GATE_LINE = 23.28
TAIL_LINE = -28.0

# pfet pair, well on tail
units = ["a", "b"] * 5 + ["b", "a"] * 5
pbox, pstraps = finger_row(PFET_Y, 6.0, 0.35, units, "psdm",
                           {"drain_a": (0.0, 1.8), "source": (2.1, 3.9), "drain_b": (4.2, 6.0)})
inner = (pbox[0] - 0.6, pbox[1] - RING_GAP, pbox[2] + 0.6, pbox[3] + RING_GAP)
ring(*inner, "nsdm")
rect("nwell", inner[0] - 0.54, inner[1] - 0.54, inner[2] + 0.54, inner[3] + 0.54)
pfet_ring = inner

# nfet pair in its p-tap ring
units = ["a", "b"] * 3 + ["b", "a"] * 3
nbox, nstraps = finger_row(NFET_Y, 5.0, 0.15, units, "nsdm",
                           {"drain_a": (0.0, 1.46), "source": (1.77, 3.23), "drain_b": (3.54, 5.0)})
inner = (nbox[0] - 0.6, nbox[1] - RING_GAP, nbox[2] + 0.6, nbox[3] + RING_GAP)
ring(*inner, "psdm")
nfet_ring = inner

# tank trunks on met3 and met4, met5 above the devices up to the ports
for side in (-1, 1):
    x0, x1 = sorted((side * TRUNK[0], side * TRUNK[1]))
    rect("met3", x0, CAP_Y + 10.2, x1, TOP)
    rect("met4", x0, ROW_B - 0.3, x1, TOP)
    cuts("via3", 0.2, 0.4, x0 + 0.09, CAP_Y + 10.29, x1 - 0.09, TOP - 0.09)
    rect("met5", x0, NFET_Y, x1, TOP)
    cuts("via4", 0.8, 1.6, x0 + 0.31, NFET_Y + 0.31, x1 - 0.31, TOP - 0.31)

# tank buses of both rows out to the trunks, doubled on met3 for the tail current;
# device a drains tankp, b drains tankn
row_half = {PFET_Y: pbox[2], NFET_Y: nbox[2]}
for y0, buses in ((PFET_Y, ((0.0, 1.8), (4.2, 6.0))), (NFET_Y, ((0.0, 1.46), (3.54, 5.0)))):
    (a0, a1), (b0, b1) = buses
    via_stack("met2", "met3", -row_half[y0], y0 + a0, TRUNK[1], y0 + a1)
    via_stack("met2", "met3", -TRUNK[1], y0 + b0, row_half[y0], y0 + b1)

# pfet gates: a (xmp1) on tankn above, b (xmp2) on tankp below
x0, y0, x1, y1 = pstraps["a"]
rect("met2", -TRUNK[1], y0, x1, y1)
via_stack("met2", "met3", -TRUNK[1], y0 - 0.2, -TRUNK[0], y1 + 0.2)
x0, y0, x1, y1 = pstraps["b"]
rect("met2", x0, y0, TRUNK[1], y1)
via_stack("met2", "met3", TRUNK[0], y0 - 0.2, TRUNK[1], y1 + 0.2)

# tail: source bus to the n-tap ring, a met3 and met4 strap over the row, and a line to the bias string
s0, s1 = PFET_Y + 2.1, PFET_Y + 3.9
rect("met2", TAIL_LINE - 0.15, s0, pfet_ring[2] + 0.34, s1)
for x in (pfet_ring[0] - 0.34, pfet_ring[2]):
    cuts("via", 0.15, 0.32, x + 0.095, s0 + 0.1, x + 0.245, s1 - 0.1)
rect("met3", -10.0, s0, 10.0, s1)
cuts("via2", 0.2, 0.4, -10.0 + 0.085, s0 + 0.085, 10.0 - 0.085, s1 - 0.085)
rect("met4", -10.0, s0, 10.0, s1)
cuts("via3", 0.2, 0.4, -10.0 + 0.09, s0 + 0.09, 10.0 - 0.09, s1 - 0.09)
label("TAIL", "met4", 0.0, (s0 + s1) / 2, -10.0, s0, 10.0, s1)
rect("met2", TAIL_LINE - 0.15, ROW_D - 0.25, TAIL_LINE + 0.15, s1)

# vss: source bus to the p-tap ring, with a met3 and met4 strap over the row
s0, s1 = NFET_Y + 1.77, NFET_Y + 3.23
rect("met2", nfet_ring[0] - 0.34, s0, nfet_ring[2] + 0.34, s1)
for x in (nfet_ring[0] - 0.34, nfet_ring[2]):
    cuts("via", 0.15, 0.32, x + 0.095, s0 + 0.1, x + 0.245, s1 - 0.1)
rect("met3", -5.0, s0, 5.0, s1)
cuts("via2", 0.2, 0.4, -5.0 + 0.085, s0 + 0.085, 5.0 - 0.085, s1 - 0.085)
rect("met4", -5.0, s0, 5.0, s1)
cuts("via3", 0.2, 0.4, -5.0 + 0.09, s0 + 0.09, 5.0 - 0.09, s1 - 0.09)
label("VSS", "met4", 0.0, (s0 + s1) / 2, -5.0, s0, 5.0, s1)

# nfet gates: a (xmn1) on gatep to the left, b (xmn2) on gaten to the right
x0, y0, x1, y1 = nstraps["a"]
rect("met2", -GATE_LINE - 0.15, y0, x1, y1)
rect("met2", -GATE_LINE - 0.15, ROW_A - 0.25, -GATE_LINE + 0.15, y1)
x0, y0, x1, y1 = nstraps["b"]
rect("met2", x0, y0, GATE_LINE + 0.15, y1)
rect("met2", GATE_LINE - 0.15, ROW_A - 0.25, GATE_LINE + 0.15, y1)

# coupling caps, top plate on the trunk, bottom plate tabbed out to the gate line
place("core_mim", -CAP_X, CAP_Y, mirror=True, rotation=180)
place("core_mim", CAP_X, CAP_Y)
for side in (-1, 1):
    x0, x1 = sorted((side * (CAP_X + 9.43), side * (GATE_LINE + 0.35)))
    rect("met3", x0, CAP_Y - 0.6, x1, CAP_Y + 0.6)
    x0, x1 = sorted((side * (GATE_LINE - 0.15), side * (GATE_LINE + 0.15)))
    rect("met2", x0 - 0.1, CAP_Y - 0.6, x1 + 0.1, CAP_Y + 0.6)
    cuts("via2", 0.2, 0.4, x0 - 0.1 + 0.04, CAP_Y - 0.5, x1 + 0.1 - 0.04, CAP_Y + 0.5)


# resistor bank, each resistor horizontal with its terminals at x +- (length / 2 + 1.0)
def resistor(length, x, y):
    place("core_res_%d" % length, x, y, rotation=90)
    ends = []
    for side in (-1, 1):
        xt = x + side * (length / 2 + 1.0)
        rect("met1", xt - 1.05, y - 0.25, xt + 1.05, y + 0.25)
        ends.append(xt)
    return ends


def drop(x, y):
    # met2 down to a resistor terminal
    rect("met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cuts("via", 0.15, 0.32, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# gate feeds: bias inside, gates outside
left = resistor(19, -(1.0 + 11.78), ROW_A)
right = resistor(19, 1.0 + 11.78, ROW_A)
rect("met1", left[1], ROW_A - 0.2, right[0], ROW_A + 0.2)
drop(-GATE_LINE, ROW_A)
drop(GATE_LINE, ROW_A)

# common-mode tap: cm inside, tank outside under the trunks
left = resistor(9, -(5.72 + 6.78), ROW_B)
right = resistor(9, 5.72 + 6.78, ROW_B)
rect("met1", left[1], ROW_B - 0.2, right[0], ROW_B + 0.2)
for side in (-1, 1):
    x = side * (TRUNK[0] + TRUNK[1]) / 2
    via_stack("met1", "met4", x - 0.45, ROW_B - 0.25, x + 0.45, ROW_B + 0.45)

# level shift, cm to bias, and the top of the string, tail to bias
shift = resistor(44, 0.0, ROW_C)
string = resistor(54, 0.0, ROW_D)
channel_bc = (ROW_B + ROW_C) / 2
channel_cd = (ROW_C + ROW_D) / 2

drop(-1.0, ROW_B)
rect("met2", -1.15, channel_bc - 0.15, -1.0 + 0.15, ROW_B)
rect("met2", shift[0] - 0.15, channel_bc - 0.15, -1.0 + 0.15, channel_bc + 0.15)
rect("met2", shift[0] - 0.15, ROW_C, shift[0] + 0.15, channel_bc + 0.15)
drop(shift[0], ROW_C)

drop(1.0, ROW_A)
rect("met2", 0.85, channel_bc - 0.15, 1.15, ROW_A)
rect("met2", 0.85, channel_bc - 0.15, shift[1] + 0.15, channel_bc + 0.15)
rect("met2", shift[1] - 0.15, channel_cd - 0.15, shift[1] + 0.15, channel_bc + 0.15)
drop(shift[1], ROW_C)
rect("met2", shift[1] - 0.15, channel_cd - 0.15, string[1] + 0.15, channel_cd + 0.15)
rect("met2", string[1] - 0.15, ROW_D, string[1] + 0.15, channel_cd + 0.15)
drop(string[1], ROW_D)
drop(string[0], ROW_D)

# tank ports on the top edge
for side, name in ((-1, "TANKN"), (1, "TANKP")):
    x0, x1 = sorted((side * TRUNK[0], side * TRUNK[1]))
    for metal in ("met4", "met5"):
        label(name, metal, (x0 + x1) / 2, TOP - 1.0, x0, TOP - 2.0, x1, TOP)

# flatten, dropping the generators' boundary layer
top.flatten(True)
boundary = layout.find_layer(235, 4)
if boundary is not None:
    top.shapes(boundary).clear()
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.2f x %.2f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
