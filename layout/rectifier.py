import os
import sys

import gdstk

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rectifier.gds"

# GDS layers of the kit (libs.tech/klayout/tech/sky130A.lyp)
L = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

lib = gdstk.Library("rectifier", unit=1e-6, precision=5e-9)
top = lib.new_cell("rectifier")
wires = []  # (layer, x0, y0, x1, y1, net) of every routed wire and pad


def snap(v):
    return round(v * 200) / 200


def rect(layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    lay, dt = L[layer]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    if net is not None:
        wires.append((layer, x0, y0, x1, y1, net))


def label(layer, x, y, text):
    lay, tt = TEXT[layer]
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=tt))


def grid(layer, x0, y0, x1, y1, size, pitch):
    """Cuts of one size on a pitch, centred in the box."""
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    ox = x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2
    oy = y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


# CONTACT STACK: one cut per level, 0.6 um pads
STACK = ["li", "m1", "m2", "m3", "m4"]
CUT = {"li": ("mcon", 0.17), "m1": ("via1", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}


def stack(x, y, lo, hi, net):
    a, b = STACK.index(lo), STACK.index(hi)
    for k in range(a, b + 1):
        rect(STACK[k], x - 0.3, y - 0.3, x + 0.3, y + 0.3, net if STACK[k] in ("m2", "m4") else None)
    for k in range(a, b):
        cut, s = CUT[STACK[k]]
        rect(cut, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def wire(layer, x0, y0, x1, y1, net, w=0.3):
    """Straight wire between two points on one axis."""
    if abs(y0 - y1) < 1e-9:
        rect(layer, min(x0, x1) - w / 2, y0 - w / 2, max(x0, x1) + w / 2, y0 + w / 2, net)
    else:
        rect(layer, x0 - w / 2, min(y0, y1) - w / 2, x0 + w / 2, max(y0, y1) + w / 2, net)


# TRUNKS: one vertical met3 line per net between the array and the devices
# The clamp's gate nodes sit on quiet neighbours: PG between VDD and SENSE with a spare pitch on
# each side, and CG (0.45 MOhm to VSS) last, 2.4 um from a VSS shield line, since 25 fF from PG
# and from a ladder tap along the whole trunk took the clamp loop's phase margin from 51 to 30 deg.
SLOTS = ["VSS", "LA", "RFX", "N2", "N3", "G1", "G2", "G3", "G4", "T2", "T4", "VDD", "PG", "SENSE", "shield", "CG"]
SPARE = {"PG": 1.2, "SENSE": 1.2, "CG": 1.2}  # space left before these trunks
PITCH_MIM = 32.0
COLS, ROWS = 7, 8
ARRAY_W = COLS * PITCH_MIM - 1.6
X_TRUNK0 = ARRAY_W + 4.0
TRUNK = {}
x_slot = X_TRUNK0
for k, slot in enumerate(SLOTS):
    if k:
        x_slot += 1.2 + SPARE.get(slot, 0.0)
    TRUNK[slot] = x_slot
X_SHIELD = TRUNK.pop("shield")  # a second VSS line
X_COL = TRUNK["CG"] + 4.0  # left edge of the device column


def to_trunk(x, y, net, layer="m2"):
    """A met2 (or met4) wire from a pad at (x, y) to its trunk."""
    xt = TRUNK[net]
    wire(layer, x, y, xt, y, net)
    stack(xt, y, "m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4", net)


# MIM UNIT: met3 bottom plate 30.4 um, capm 30 x 30 um, met4 top with via3 cuts
def mim_unit(x, y, size=30.0):
    rect("m3", x, y, x + size + 0.4, y + size + 0.4)
    rect("capm", x + 0.2, y + 0.2, x + size + 0.2, y + size + 0.2)
    rect("m4", x + 0.395, y + 0.395, x + size + 0.005, y + size + 0.005)
    grid("via3", x + 0.6, y + 0.6, x + size - 0.2, y + size - 0.2, 0.2, 1.6)


# C1, C2, C3 ARRAY: rows 1-2 C1 (RFX over LA), 3-4 C2 (N2 over VSS), 5-6 C3 (N3 over LA)
GROUP = {1: ("RFX", "LA"), 2: ("RFX", "LA"), 3: ("N2", "VSS"), 4: ("N2", "VSS"), 5: ("N3", "LA"), 6: ("N3", "LA")}
P = PITCH_MIM
for c in range(COLS):
    for r in range(ROWS):
        mim_unit(c * P, r * P)
dummy = lambda c, r: c in (0, COLS - 1) or r in (0, ROWS - 1)
for c in range(COLS):
    for r in range(ROWS):
        x, y = c * P, r * P
        if dummy(c, r):
            # top plate to its own bottom plate, through a tab on the outer side of the ring
            if r == 0:
                rect("m4", x + 14, y - 2.6, x + 16, y + 1.0)
                rect("m3", x + 14, y - 2.6, x + 16, y + 0.4)
                rect("via3", x + 14.9, y - 2.1, x + 15.1, y - 1.9)
            elif r == ROWS - 1:
                rect("m4", x + 14, y + 29.4, x + 16, y + 33.0)
                rect("m3", x + 14, y + 30.0, x + 16, y + 33.0)
                rect("via3", x + 14.9, y + 32.3, x + 15.1, y + 32.5)
            elif c == 0:
                rect("m4", x - 2.6, y + 14, x + 1.0, y + 16)
                rect("m3", x - 2.6, y + 14, x + 0.4, y + 16)
                rect("via3", x - 2.1, y + 14.9, x - 1.9, y + 15.1)
            else:
                rect("m4", x + 29.4, y + 14, x + 33.0, y + 16)
                rect("m3", x + 30.0, y + 14, x + 33.0, y + 16)
                rect("via3", x + 32.3, y + 14.9, x + 32.5, y + 15.1)
# bottom plates: met3 straps across the column gaps along each row, the working rows only
# between their own units, the dummy rows and C2 rows from end to end (all VSS)
for r in range(ROWS):
    for c in range(COLS - 1):
        if r in (0, ROWS - 1) or GROUP.get(r, ("", ""))[1] == "VSS" or 1 <= c < COLS - 2:
            rect("m3", c * P + 30.0, r * P + 10, (c + 1) * P + 0.4, r * P + 20)
# dummy columns: met3 straps across the row gaps
for c in (0, COLS - 1):
    for r in range(ROWS - 1):
        rect("m3", c * P + 10, r * P + 30.0, c * P + 20, (r + 1) * P + 0.4)
# the pair of rows of one capacitor: bottoms joined across their gap, and that gap carries
# the met4 wire of the tops (stubs up and down) and the met2 wire of the bottoms
for r, (tnet, bnet) in ((1, GROUP[1]), (3, GROUP[3]), (5, GROUP[5])):
    yg = (r + 1) * P - 0.8  # centre of the gap between rows r and r + 1
    for c in range(1, COLS - 1):
        x = c * P
        rect("m4", x + 5, yg - 0.4, x + 7, (r + 1) * P + 1.0)  # stub up
        rect("m4", x + 5, r * P + 29.4, x + 7, yg + 0.4)  # stub down
        if bnet == "LA":
            rect("m3", x + 20, r * P + 30.0, x + 24, (r + 1) * P + 0.4)
    wire("m4", P + 5, yg, TRUNK[tnet], yg, tnet, w=0.8)
    stack(TRUNK[tnet], yg, "m3", "m4", tnet)
    if bnet == "LA":
        # met2 under the gap, via2 up into each bottom strap
        for c in range(1, COLS - 1):
            rect("via2", c * P + 21.9, yg - 0.1, c * P + 22.1, yg + 0.1)
        wire("m2", P + 21, yg, TRUNK["LA"], yg, "LA", w=0.6)
        stack(TRUNK["LA"], yg, "m2", "m3", "LA")
# VSS: the right dummy column joins the VSS trunk on met3 (the leftmost trunk)
rect("m3", (COLS - 1) * P + 30.0, 3 * P + 14, TRUNK["VSS"] + 0.3, 3 * P + 16)


# DEVICE: nf fingers, sources on even strips with the body tap, drains on odd strips
def mos(x, y, w, l, nf, kind, nets, lvt=False):
    """Fingered MOSFET with a body-tap strip right of it, tied to the source.

    (x, y) is the lower left of the diffusion. Pads on met2 left of the device: S at the
    source bar, G at the gate bar, D at the drain bar. Returns the outline.
    """
    s_net, g_net, d_net = nets
    sd = 0.29
    pitch = sd + l
    xd1 = x + sd + nf * pitch
    impl, timpl = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    rect("diff", x, y, xd1, y + w)
    rect(impl, x - 0.125, y - 0.125, xd1 + 0.125, y + w + 0.125)
    # gates and the gate bar above the diffusion
    for i in range(nf):
        gx = x + sd + i * pitch
        rect("poly", gx, y - 0.13, gx + l, y + w + 0.64)
        rect("licon", gx + l / 2 - 0.085, y + w + 0.39, gx + l / 2 + 0.085, y + w + 0.56)
    # the end gate contacts sit centred on their fingers; li must enclose them by 0.08 um (li.5),
    # so the bar runs on past a finger narrower than that allows (0.01 um beyond the rule)
    ext = max(0.0, 0.085 + 0.08 + 0.01 - l / 2)
    rect("poly", x + sd - ext, y + w + 0.31, xd1 - sd + ext, y + w + 0.64)
    rect("npc", x + sd - ext - 0.1, y + w + 0.29, xd1 - sd + ext + 0.1, y + w + 0.66)
    xg = x - 1.0
    rect("li", xg - 0.3, y + w + 0.39, xd1 - sd + ext, y + w + 0.56)
    stack(xg, y + w + 0.475, "li", "m2", g_net)
    if lvt:
        rect("lvtn", x + sd - 0.18, y - 0.18, xd1 - sd + 0.18, y + w + 0.18)
    # source/drain strips
    for i in range(nf + 1):
        cx = x + sd / 2 + i * pitch
        grid("licon", cx - 0.085, y + 0.12, cx + 0.085, y + w - 0.12, 0.17, 0.34)
        rect("li", cx - 0.085, y + 0.04, cx + 0.085, y + w - 0.04)
        grid("mcon", cx - 0.085, y + 0.14, cx + 0.085, y + w - 0.14, 0.17, 0.36)
        if i % 2 == 0:
            rect("m1", cx - 0.115, y - 0.9, cx + 0.115, y + w - 0.08)
        else:
            rect("m1", cx - 0.115, y + 0.08, cx + 0.115, y + w + 1.4)
    # body tap strip
    tx = xd1 + 0.4
    rect("tap", tx, y, tx + 0.5, y + w)
    rect(timpl, xd1 + 0.125, y - 0.125, tx + 0.625, y + w + 0.125)
    grid("licon", tx + 0.165, y + 0.12, tx + 0.335, y + w - 0.12, 0.17, 0.34)
    rect("li", tx + 0.165, y + 0.04, tx + 0.335, y + w - 0.04)
    grid("mcon", tx + 0.165, y + 0.14, tx + 0.335, y + w - 0.14, 0.17, 0.36)
    rect("m1", tx + 0.135, y - 0.9, tx + 0.365, y + w - 0.08)
    # source bar below, drain bar above, both run left to their pads
    rect("m1", xg - 0.3, y - 0.9, tx + 0.365, y - 0.6)
    stack(xg, y - 0.75, "m1", "m2", s_net)
    rect("m1", xg - 0.3, y + w + 1.1, xd1 - sd / 2 + (0.115 if nf % 2 else -pitch + 0.115), y + w + 1.4)
    stack(xg, y + w + 1.25, "m1", "m2", d_net)
    pads = {"S": (xg, y - 0.75), "G": (xg, y + w + 0.475), "D": (xg, y + w + 1.25)}
    for k, net in zip("SGD", nets):
        px, py = pads[k]
        to_trunk(px, py, net)
    return (xg - 0.3, y - 0.9, tx + 0.625, y + w + 1.55)


def nwell_for(box):
    """N-well around a pfet box; its body tap strip ties it to the source."""
    x0, y0, x1, y1 = box
    rect("nwell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


def ring(x0, y0, x1, y1, kind, net, ypad=None):
    """Tap ring (0.5 um) with li and met1, inner edge at the box; pad on its left side."""
    impl = "nsdm" if kind == "n" else "psdm"
    t = 0.5
    for a, b, c, d in ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                       (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)):
        rect("tap", a, b, c, d)
        rect("li", a, b, c, d)
        rect("m1", a, b, c, d)
        grid("licon", a + 0.04, b + 0.04, c - 0.04, d - 0.04, 0.17, 0.5)
        grid("mcon", a + 0.04, b + 0.04, c - 0.04, d - 0.04, 0.17, 0.5)
    rect(impl, x0 - t - 0.125, y0 - t - 0.125, x1 + t + 0.125, y0 + 0.125)
    rect(impl, x0 - t - 0.125, y1 - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    rect(impl, x0 - t - 0.125, y0 + 0.125, x0 + 0.125, y1 - 0.125)
    rect(impl, x1 - 0.125, y0 + 0.125, x1 + t + 0.125, y1 - 0.125)
    if ypad is not None:
        stack(x0 - t / 2, ypad, "m1", "m2", net)
        to_trunk(x0 - t / 2, ypad, net)


def dn_pocket(box, ypad):
    """P-well pocket in deep n-well around a device box, n-well ring with n+ tap on VDD."""
    x0, y0, x1, y1 = box
    i0, j0, i1, j1 = x0 - 1.2, y0 - 1.2, x1 + 1.2, y1 + 1.2  # inner edge of the n-well ring
    w = 1.6  # ring width
    for a, b, c, d in ((i0 - w, j0 - w, i1 + w, j0), (i0 - w, j1, i1 + w, j1 + w),
                       (i0 - w, j0, i0, j1), (i1, j0, i1 + w, j1)):
        rect("nwell", a, b, c, d)
    rect("dnwell", i0 - 1.05, j0 - 1.05, i1 + 1.05, j1 + 1.05)
    # n+ tap ring in the middle of the n-well ring
    ring(i0 - 0.45, j0 - 0.45, i1 + 0.45, j1 + 0.45, "n", "VDD", ypad)
    return (i0 - w, j0 - w, i1 + w, j1 + w)


# RESISTOR SEGMENT: res_high_po, w 0.35, one drawn length
SEG_L = 50.0
SEG_PITCH = 0.83
HEAD = 2.08


def segment(x, y):
    """One res_high_po segment, body SEG_L long, heads of 2.08 um; lower left of poly at (x, y)."""
    top_y = y + SEG_L + 2 * HEAD
    rect("poly", x, y, x + 0.35, top_y)
    rect("polyres", x, y + HEAD, x + 0.35, y + HEAD + SEG_L)
    rect("npc", x - 0.095, y - 0.095, x + 0.445, top_y + 0.095)
    for hy in (y, top_y - 2.16):
        rect("licon", x + 0.08, hy + 0.08, x + 0.27, hy + 2.08)
        rect("li", x, hy, x + 0.35, hy + 2.16)
        for k in range(6):
            rect("mcon", x + 0.09, hy + 0.095 + 0.36 * k, x + 0.26, hy + 0.265 + 0.36 * k)
        rect("m1", x + 0.02, hy + 0.03, x + 0.33, hy + 2.13)


def bank_row(x, y, chains, level0):
    """A row of segments in chains; chains = [(nets at top joints, [counts])].

    Each chain starts at the top of its first segment; counts are even, so every joint
    named in nets is a top link. A count may be odd only for the last part; its end is then
    a bottom terminal. Returns (terminals, x_end).
    """
    n = 0
    terms = []
    for nets, counts in chains:
        total = sum(counts)
        x_first = x + n * SEG_PITCH
        for k in range(total):
            segment(x + (n + k) * SEG_PITCH, y)
        top_y = y + SEG_L + 2 * HEAD
        # links: between segment k and k+1, at the top when k is odd, at the bottom when even
        for k in range(total - 1):
            xa = x + (n + k) * SEG_PITCH
            if k % 2 == 1:
                rect("m1", xa + 0.02, top_y - 0.33, xa + SEG_PITCH + 0.33, top_y - 0.03)
            else:
                rect("m1", xa + 0.02, y + 0.03, xa + SEG_PITCH + 0.33, y + 0.33)
        # terminals: chain start, every joint, chain end
        ends = [0]
        for cnt in counts:
            ends.append(ends[-1] + cnt)
        for j, net in zip(ends, nets):
            if j == 0:
                terms.append((x_first + 0.175, top_y - 0.6, net, "top"))
            elif j == total:
                xa = x + (n + j - 1) * SEG_PITCH + 0.175
                side = "top" if total % 2 == 0 else "bottom"
                terms.append((xa, top_y - 0.6 if side == "top" else y + 0.6, net, side))
            else:
                xa = x + (n + j - 1) * SEG_PITCH + SEG_PITCH / 2 + 0.175
                terms.append((xa, top_y - 0.18, net, "top"))
        n += total + 1
    x_end = x + n * SEG_PITCH
    rect("rpm", x - 0.46, y - 0.2, x_end - 2 * SEG_PITCH + 0.81, y + SEG_L + 2 * HEAD + 0.2)
    rect("psdm", x - 0.11, y - 0.11, x_end - 2 * SEG_PITCH + 0.46, y + SEG_L + 2 * HEAD + 0.11)
    # terminals: via1 on the head, met2 stub up (or down) to its own level, then right to
    # the trunks; the rightmost terminal takes the nearest level, so no stub crosses a wire
    top_y = y + SEG_L + 2 * HEAD
    tops = sorted([t for t in terms if t[3] == "top"], key=lambda t: -t[0])
    for k, (tx, ty, net, _) in enumerate(tops):
        rect("via1", tx - 0.075, ty - 0.075, tx + 0.075, ty + 0.075)
        lev = top_y + level0 + 0.8 * k
        rect("m2", tx - 0.15, ty - 0.2, tx + 0.15, lev + 0.15, net)
        to_trunk(tx, lev, net)
    bots = sorted([t for t in terms if t[3] == "bottom"], key=lambda t: -t[0])
    for k, (tx, ty, net, _) in enumerate(bots):
        rect("via1", tx - 0.075, ty - 0.075, tx + 0.075, ty + 0.075)
        lev = y - level0 - 0.8 * k
        rect("m2", tx - 0.15, lev - 0.15, tx + 0.15, ty + 0.2, net)
        to_trunk(tx, lev, net)
    return top_y + level0 + 0.8 * len(tops), y - level0 - 0.8 * len(bots)


# BIAS AND SMOOTHING CAPACITORS: a MIM unit with its plates lifted to met2 pads on the left
def cap(x, y, size, tnet, bnet):
    mim_unit(x, y, size)
    # top: met4 tab to the left, down to met2 beyond the bottom plate's keep-out
    yt = y + size * 0.7
    rect("m4", x - 3.0, yt - 0.5, x + 1.0, yt + 0.5)
    stack(x - 2.6, yt, "m2", "m4", tnet)
    to_trunk(x - 2.6, yt, tnet)
    # bottom: a met3 tab left of the plate (no via2 under capm), via2 down to met2
    yb = y + size * 0.3
    rect("m3", x - 1.0, yb - 0.4, x + 0.4, yb + 0.4)
    stack(x - 0.6, yb, "m2", "m3", bnet)
    to_trunk(x - 0.6, yb, bnet)


# PLACEMENT OF THE COLUMN, bottom to top
X = X_COL + 4.0
y = 0.0
cap(X, y, 30.0, "G2", "RFX")  # Cb2, flying gate of stage 2
y += 34.0
cap(X, y, 30.0, "G4", "N3")  # Cb4, flying gate of stage 4
y += 34.0

# stage 1 and its replica in the substrate
mos(X + 2, y + 2, 15, 0.5, 4, "n", ("VSS", "G1", "RFX"), lvt=True)
mos(X + 14, y + 2, 10, 0.5, 2, "n", ("VSS", "G1", "G1"), lvt=True)
y += 24.0

# stages 2 and 4, each in its pocket; stage 3 shares its pocket with its replica on N2
for nets in (("RFX", "G2", "N2"), ("N3", "G4", "VDD")):
    box = mos(X + 4, y + 4, 15, 0.5, 4, "n", nets, lvt=True)
    dn_pocket(box, y + 8.0)
    y += 33.0
box3 = mos(X + 4, y + 4, 15, 0.5, 4, "n", ("N2", "G3", "N3"), lvt=True)
boxr = mos(X + 4, y + 22, 10, 0.5, 2, "n", ("N2", "G3", "G3"), lvt=True)
dn_pocket((box3[0], box3[1], max(box3[2], boxr[2]), boxr[3]), y + 8.0)
y += 44.0

# clamp: gain nfet in the substrate, sense pfet in its n-well on SENSE, shunt pfet on VDD
Y_CLAMP = y
mos(X + 2, y, 6, 0.5, 1, "n", ("VSS", "CG", "PG"))
nwell_for(mos(X + 20, y + 1.225, 4, 2.0, 2, "p", ("SENSE", "CG", "CG")))  # sense diode, w 8 as two fingers
y += 12.0
nwell_for(mos(X + 4, y, 7, 0.25, 4, "p", ("VDD", "PG", "VSS")))

# RESISTOR BANK below the array: ladders N2-T2-G1 and VDD-T4-G3, the taps to G2 and G4,
# rpull and rsense; one row of equal segments
Y_BANK = -4.0 - 14 * 0.8 - 1.0 - (SEG_L + 2 * HEAD)
bank_row(1.0, Y_BANK, [(("N2", "T2", "G1"), [20, 78]), (("T2", "G2"), [10]), (("VDD", "PG"), [3]),
                       (("VDD", "T4", "G3"), [30, 68]), (("T4", "G4"), [10]), (("CG", "VSS"), [10])], 1.0)

# smoothing capacitors of the static gates, below the column
cap(X, -34.0, 20.0, "G1", "VSS")  # Cg1
cap(X, -60.0, 20.0, "G3", "N2")  # Cg3

# substrate tap ring around the whole core on VSS, joined to the VSS trunk at the bottom
(bx0, by0), (bx1, by1) = top.bounding_box()
ring(bx0 - 3.0, by0 - 3.0, bx1 + 3.0, by1 + 3.0, "p", "VSS")
for xv in (TRUNK["VSS"], X_SHIELD):
    stack(xv, by0 - 3.25, "m1", "m3", "VSS")
    rect("m3", xv - 0.3, by0 - 3.5, xv + 0.3, by0)
rect("m3", X_SHIELD - 0.3, by0 - 1.0, X_SHIELD + 0.3, by1 + 1.0)

# TRUNKS and labels
# CG runs only from the resistor bank up to the clamp
for net, xt in TRUNK.items():
    top_y = Y_CLAMP + 14.0 if net == "CG" else by1 + 1.0
    rect("m3", xt - 0.3, by0 - 1.0, xt + 0.3, top_y)
    label("m3", xt, top_y - 1.0, net)


# Wires are not checked by a router, so every registered met2 and met4 wire is compared with
# the others before the file is written.
def check():
    """No two nets' wires or pads closer than the metal's spacing."""
    space = {"m2": 0.14, "m4": 0.3}
    by = {}
    for w_ in wires:
        by.setdefault(w_[0], []).append(w_)
    bad = 0
    for layer, ws in by.items():
        s = space.get(layer, 0.3)
        ws.sort(key=lambda t: t[1])
        for i, a in enumerate(ws):
            for b in ws[i + 1:]:
                if b[1] > a[3] + s:
                    break
                if a[5] != b[5] and b[2] < a[4] + s and a[2] < b[4] + s:
                    print("conflict", layer, a, b)
                    bad += 1
    return bad


if check():
    sys.exit("wires of different nets touch")
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
lib.write_gds(OUT)
(bx0, by0), (bx1, by1) = top.bounding_box()
print(f"{OUT}: {bx1 - bx0:.1f} x {by1 - by0:.1f} um = {(bx1 - bx0) * (by1 - by0) / 1e6:.4f} mm2")
