import os

import gdstk

# GDS layers of the kit (libs.tech/klayout/tech/sky130A.lyp)
L = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# The script that draws a block fills TRUNK with the x of each net's vertical met3 line.
TRUNK = {}
LANDINGS = {}  # y of every met2 wire that lands on a net's trunk
wires = []  # (layer, x0, y0, x1, y1, net) of every routed wire and pad
_state = {}


def start(name):
    """New library with one top cell; every primitive below draws into it."""
    lib = gdstk.Library(name, unit=1e-6, precision=5e-9)
    _state["lib"] = lib
    _state["top"] = lib.new_cell(name)
    TRUNK.clear()
    LANDINGS.clear()
    wires.clear()
    return _state["top"]


def snap(v):
    return round(v * 200) / 200


def rect(layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    lay, dt = L[layer]
    _state["top"].add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    if net is not None:
        wires.append((layer, x0, y0, x1, y1, net))


def label(layer, x, y, text):
    lay, tt = TEXT[layer]
    _state["top"].add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=tt))


def grid(layer, x0, y0, x1, y1, size, pitch):
    """Cuts of one size on a pitch, centred in the box."""
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    ox = x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2
    oy = y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            # snap the corner first, so that every cut keeps its exact size
            cx, cy = snap(ox + i * pitch), snap(oy + j * pitch)
            rect(layer, cx, cy, cx + size, cy + size)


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


def to_trunk(x, y, net, layer="m2"):
    """A met2 (or met4) wire from a pad at (x, y) to its trunk."""
    xt = TRUNK[net]
    wire(layer, x, y, xt, y, net)
    stack(xt, y, "m2" if layer == "m2" else "m3", "m3" if layer == "m2" else "m4", net)
    LANDINGS.setdefault(net, []).append(y)


def trunks(floor=None, to_floor=(), spans=None):
    """Each net's met3 trunk from its lowest to its highest landing, labelled with its name.

    Trunks of a block run only as far as their wires, because two neighbouring trunks along
    a whole block couple some 0.08 fF per um. The nets in to_floor run down to floor, and
    spans gives (low, high) for a net that must run further, such as a supply.
    """
    spans = spans or {}
    for net, xt in TRUNK.items():
        if net in spans:
            lo, hi = spans[net]
        elif net in LANDINGS:
            lo, hi = min(LANDINGS[net]) - 0.3, max(LANDINGS[net]) + 0.3
        else:
            raise SystemExit(f"trunk {net} has no wire")
        if net in to_floor:
            lo = floor
        rect("m3", xt - 0.3, lo, xt + 0.3, hi)
        label("m3", xt, hi - 0.3, net)


# MIM UNIT: met3 bottom plate 0.4 um over capm, met4 top with via3 cuts
def mim_unit(x, y, size=30.0):
    rect("m3", x, y, x + size + 0.4, y + size + 0.4)
    rect("capm", x + 0.2, y + 0.2, x + size + 0.2, y + size + 0.2)
    rect("m4", x + 0.395, y + 0.395, x + size + 0.005, y + size + 0.005)
    grid("via3", x + 0.6, y + 0.6, x + size - 0.2, y + size - 0.2, 0.2, 1.6)


def cap(x, y, size, tnet, bnet):
    """A MIM unit with its plates lifted to met2 pads on the left, wired to their trunks."""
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


# DEVICE: nf fingers, sources on even strips with the body tap, drains on odd strips
def mos(x, y, w, l, nf, kind, nets, lvt=False, body=None):
    """Fingered MOSFET with a body-tap strip right of it, tied to the source or to body.

    (x, y) is the lower left of the diffusion. Pads on met2 left of the device: S at the
    source bar, G at the gate bar, D at the drain bar; a separate body has its own pad on the
    tap, level with the middle of the channel. Returns the outline.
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
        lo, hi = _strip(cx, y, w)
        if i % 2 == 0:
            rect("m1", cx - 0.115, y - 0.9, cx + 0.115, hi)
        else:
            rect("m1", cx - 0.115, lo, cx + 0.115, y + w + 1.4)
    # body tap strip
    tx = xd1 + 0.4
    rect("tap", tx, y, tx + 0.5, y + w)
    rect(timpl, xd1 + 0.125, y - 0.125, tx + 0.625, y + w + 0.125)
    lo, hi = _strip(tx + 0.25, y, w)
    if body is None:
        rect("m1", tx + 0.135, y - 0.9, tx + 0.365, hi)
        x_bar = tx + 0.365
    else:
        rect("m1", tx + 0.135, lo, tx + 0.365, hi)
        stack(tx + 0.25, y + w / 2, "m1", "m2", body)
        to_trunk(tx + 0.25, y + w / 2, body)
        x_bar = x + sd / 2 + (nf - nf % 2) * pitch + 0.115  # the last source strip
    # source bar below, drain bar above, both run left to their pads
    rect("m1", xg - 0.3, y - 0.9, x_bar, y - 0.6)
    stack(xg, y - 0.75, "m1", "m2", s_net)
    rect("m1", xg - 0.3, y + w + 1.1, xd1 - sd / 2 + (0.115 if nf % 2 else -pitch + 0.115), y + w + 1.4)
    stack(xg, y + w + 1.25, "m1", "m2", d_net)
    pads = {"S": (xg, y - 0.75), "G": (xg, y + w + 0.475), "D": (xg, y + w + 1.25)}
    for k, net in zip("SGD", nets):
        px, py = pads[k]
        to_trunk(px, py, net)
    return (xg - 0.3, y - 0.9, tx + 0.625, y + w + 1.55)


def _strip(cx, y, w):
    """Contacts, li and mcon of one source, drain or tap strip centred at cx.

    Returns the span of met1 that encloses its mcon cuts by 0.06 um at both ends.
    """
    grid("licon", cx - 0.085, y + 0.12, cx + 0.085, y + w - 0.12, 0.17, 0.34)
    rect("li", cx - 0.085, y + 0.04, cx + 0.085, y + w - 0.04)
    grid("mcon", cx - 0.085, y + 0.14, cx + 0.085, y + w - 0.14, 0.17, 0.36)
    ny = max(1, int((w - 0.28 - 0.17) // 0.36) + 1)
    lo = y + 0.14 + (w - 0.28 - 0.17 - (ny - 1) * 0.36) / 2
    hi = lo + 0.17 + (ny - 1) * 0.36
    return min(y + 0.08, lo - 0.06), max(y + w - 0.08, hi + 0.06)


def strips_of(x, y, w, pitch, strips, contact):
    """Source and drain strips of one island from its left edge x; contact(cx, net, top) wires one.

    A strip net without a trunk is local to its strip, and its met1 is stretched to the metal's
    minimum area on a narrow island.
    """
    for i, net in enumerate(strips):
        cx = x + 0.145 + i * pitch
        lo, hi = _strip(cx, y, w)
        if net in TRUNK:
            contact(cx, net, hi)
        else:
            assert strips.count(net) == 1, f"local net {net} on more than one strip"
            grow = max(0.0, 0.37 - (hi - lo)) / 2
            rect("m1", cx - 0.115, lo - grow, cx + 0.115, hi + grow)


# ROW OF UNITS: fingers of several devices side by side, for matching
TRACK = 1.0  # pitch of the met2 tracks beside a row


def row(x, y0, w, l, kind, islands, body, lvt=False):
    """Islands of diffusion in one row, each [strip, gate, strip, ..., strip] as net names.

    An entry "tap" in place of an island is a body tap strip on the net body, and ("poly", NET)
    a dummy poly finger beside the diffusion, tied to NET, so the end gates of an island see a
    neighbour at nearly the pitch and no device is formed. A strip net that has a trunk is wired
    down to its own met2 track below the row; any other strip net is local to its strip (the
    inner node of a series stack). Every gate net has a trunk and a track above the row. Tracks
    run left to the trunks. y0 is the bottom of the lowest track; the return value is the top
    of the highest track and the outline of the diffusion, taps and gates.
    """
    assert l >= 0.5, "gate heads need 0.5 um fingers"
    sd = 0.29
    pitch = sd + l
    impl, timpl = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")

    def kind_of(entry):
        return "tap" if entry == "tap" else "poly" if isinstance(entry, tuple) else "island"

    below, above = [], []
    for entry in islands:
        k = kind_of(entry)
        strips = [body] if k == "tap" else [] if k == "poly" else entry[0::2]
        gates = [entry[1]] if k == "poly" else [] if k == "tap" else entry[1::2]
        for net in strips:
            if net in TRUNK and net not in below:
                below.append(net)
        for net in gates:
            assert net in TRUNK, f"gate net {net} has no trunk"
            if net not in above:
                above.append(net)
    y = y0 + 1.0 + TRACK * len(below)  # bottom of the diffusion
    y_below = {net: y0 + 0.15 + TRACK * (len(below) - 1 - k) for k, net in enumerate(below)}
    y_above = {net: y + w + 1.2 + TRACK * k for k, net in enumerate(above)}
    reach = {}  # rightmost contact of each track

    def contact(cx, net, y_from, y_track):
        rect("m1", cx - 0.115, min(y_from, y_track), cx + 0.115, max(y_from, y_track))
        rect("m1", cx - 0.13, y_track - 0.16, cx + 0.13, y_track + 0.16)
        rect("via1", cx - 0.075, y_track - 0.075, cx + 0.075, y_track + 0.075)
        reach[(net, y_track)] = max(reach.get((net, y_track), cx), cx)

    def gate(gx, net):
        gc = gx + l / 2
        rect("poly", gx, y - 0.13, gx + l, y + w + 0.64)
        rect("licon", gc - 0.085, y + w + 0.39, gc + 0.085, y + w + 0.56)
        rect("li", gc - 0.165, y + w + 0.35, gc + 0.165, y + w + 0.6)
        rect("mcon", gc - 0.085, y + w + 0.39, gc + 0.085, y + w + 0.56)
        rect("m1", gc - 0.145, y + w + 0.33, gc + 0.145, y + w + 0.62)
        contact(gc, net, y + w + 0.33, y_above[net])

    # spacing from the end of one entry to the start of the next
    gap = {("island", "island"): 0.8, ("island", "tap"): 0.4, ("tap", "island"): 0.4,
           ("island", "poly"): 0.08, ("poly", "island"): 0.08, ("tap", "poly"): 0.3,
           ("poly", "tap"): 0.3, ("poly", "poly"): 0.3, ("tap", "tap"): 0.4}
    xc, prev = x, None
    runs, run = [], None  # implant runs of islands between taps
    for entry in islands:
        k = kind_of(entry)
        if prev is not None:
            xc += gap[(prev, k)]
        if k == "tap":
            if run:
                runs.append(run)
                run = None
            rect("tap", xc, y, xc + 0.5, y + w)
            rect(timpl, xc - 0.275, y - 0.125, xc + 0.775, y + w + 0.125)
            _, hi = _strip(xc + 0.25, y, w)
            contact(xc + 0.25, body, hi, y_below[body])
            xc += 0.5
        elif k == "poly":
            gate(xc, entry[1])
            rect("npc", xc + l / 2 - 0.185, y + w + 0.29, xc + l / 2 + 0.185, y + w + 0.66)
            xc += l
        else:
            strips, gates = entry[0::2], entry[1::2]
            xd1 = xc + sd + len(gates) * pitch
            run = [run[0] if run else xc, xd1]
            rect("diff", xc, y, xd1, y + w)
            if lvt:
                rect("lvtn", xc + sd - 0.18, y - 0.18, xd1 - sd + 0.18, y + w + 0.18)
            strips_of(xc, y, w, pitch, strips, lambda cx, net, hi: contact(cx, net, hi, y_below[net]))
            for i, net in enumerate(gates):
                gate(xc + sd + i * pitch, net)
            rect("npc", xc + sd - 0.1, y + w + 0.29, xd1 - sd + 0.1, y + w + 0.66)
            xc = xd1
        prev = k
    if run:
        runs.append(run)
    for x0, x1 in runs:
        rect(impl, x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    for (net, yt), xr in reach.items():
        to_trunk(xr + 0.05, yt, net)
    top = y + w + 1.2 + TRACK * max(len(above) - 1, 0) + 0.15
    return top, (x - 0.3, y - 0.15, xc + 0.3, y + w + 0.7)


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


# RESISTOR SEGMENT: res_high_po, w 0.35
SEG_L = 50.0
SEG_PITCH = 0.83
HEAD = 2.08


def segment(x, y, length=SEG_L):
    """One res_high_po segment with heads of 2.08 um; lower left of poly at (x, y)."""
    top_y = y + length + 2 * HEAD
    rect("poly", x, y, x + 0.35, top_y)
    rect("polyres", x, y + HEAD, x + 0.35, y + HEAD + length)
    rect("npc", x - 0.095, y - 0.095, x + 0.445, top_y + 0.095)
    for hy in (y, top_y - 2.16):
        rect("licon", x + 0.08, hy + 0.08, x + 0.27, hy + 2.08)
        rect("li", x, hy, x + 0.35, hy + 2.16)
        for k in range(6):
            rect("mcon", x + 0.09, hy + 0.095 + 0.36 * k, x + 0.26, hy + 0.265 + 0.36 * k)
        rect("m1", x + 0.02, hy + 0.03, x + 0.33, hy + 2.13)


def bank_row(x, y, chains, level0, length=SEG_L):
    """A row of segments in chains; chains = [(nets at top joints, [counts])].

    Each chain starts at the top of its first segment; counts are even, so every joint
    named in nets is a top link. A count may be odd only for the last part; its end is then
    a bottom terminal. Returns the levels of the highest and lowest terminal wires.
    """
    n = 0
    terms = []
    top_y = y + length + 2 * HEAD
    for nets, counts in chains:
        total = sum(counts)
        x_first = x + n * SEG_PITCH
        for k in range(total):
            segment(x + (n + k) * SEG_PITCH, y, length)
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
    rect("rpm", x - 0.46, y - 0.2, x_end - 2 * SEG_PITCH + 0.81, top_y + 0.2)
    rect("psdm", x - 0.11, y - 0.11, x_end - 2 * SEG_PITCH + 0.46, top_y + 0.11)
    # terminals: via1 on the head, met2 stub up (or down) to its own level, then across to
    # the trunks; the terminal nearest them takes the nearest level, so no stub crosses a wire
    side = -1 if min(TRUNK[t[2]] for t in terms) > x else 1
    tops = sorted([t for t in terms if t[3] == "top"], key=lambda t: side * t[0])
    for k, (tx, ty, net, _) in enumerate(tops):
        rect("via1", tx - 0.075, ty - 0.075, tx + 0.075, ty + 0.075)
        lev = top_y + level0 + 0.8 * k
        rect("m2", tx - 0.15, ty - 0.2, tx + 0.15, lev + 0.15, net)
        to_trunk(tx, lev, net)
    bots = sorted([t for t in terms if t[3] == "bottom"], key=lambda t: side * t[0])
    for k, (tx, ty, net, _) in enumerate(bots):
        rect("via1", tx - 0.075, ty - 0.075, tx + 0.075, ty + 0.075)
        lev = y - level0 - 0.8 * k
        rect("m2", tx - 0.15, lev - 0.15, tx + 0.15, ty + 0.2, net)
        to_trunk(tx, lev, net)
    return top_y + level0 + 0.8 * len(tops), y - level0 - 0.8 * len(bots)


# Wires are not checked by a router, so every registered met2 and met4 wire is compared with
# the others before the file is written.
def check():
    """Count the places where two nets' wires or pads come closer than the metal's spacing."""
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


def save(path):
    """Check the wires, write the GDS and print the outline."""
    if check():
        raise SystemExit("wires of different nets touch")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    _state["lib"].write_gds(path)
    (bx0, by0), (bx1, by1) = _state["top"].bounding_box()
    print(f"{path}: {bx1 - bx0:.1f} x {by1 - by0:.1f} um = {(bx1 - bx0) * (by1 - by0) / 1e6:.4f} mm2")
