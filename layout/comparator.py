import sys

from primitives import (HEAD, TRACK, TRUNK, _strip, bank_row, cap, nwell_for, rect, ring, save, stack, start,
                        strips_of, to_trunk, trunks)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
top = start("comparator")

# TRUNKS
# INP has VSS alone beside it, since a neighbour on VDD would bring the rail's carrier ripple to the
# input. The fast inner nets sit nearest the devices, so their tracks cross few trunks. Their rows
# are stacked so that the trunks beside A and B (G and O2) run at other heights, and G is kept
# off H, which moves against it. KB lies between RUN and HOLD, to keep the inverter's output off
# its slowly rising input.
NETS = ["INP", "VSS", "INN", "NB", "VDD", "Y", "D", "S", "P", "N", "Q", "K", "RUN", "KB", "HOLD", "hd_1",
        "src_1", "hp_1", "hn_1", "hq_1", "snk_1", "OUT", "OB", "XN", "XP", "H", "PB", "G", "A", "TAIL", "B",
        "O2"]
for k, net in enumerate(NETS):
    TRUNK[net] = 1.2 * k
X = TRUNK["O2"] + 3.0  # left edge of the devices


# ROW OF MIXED UNITS
# row() takes one width and one length for the whole row and needs l >= 0.5, and mos() ties its
# body tap to the source. This variant takes (w, l, lvt, nets) for each island, widens the poly
# head of a finger shorter than 0.5 um (such fingers must stand alone on their island) and keeps
# the body on the row's taps, as several devices here have a source that is not their body.
def units(x, y0, islands, kind, body, order=(), order_above=(), even=()):
    sd = 0.29
    impl, timpl = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    tall = max(island[0] for island in islands if island != "tap")
    below, above = list(order), list(order_above)
    for island in islands:
        nets = [body] if island == "tap" else island[3][0::2]
        for net in nets:
            if net in TRUNK and net not in below:
                below.append(net)
        if island != "tap":
            for net in island[3][1::2]:
                assert net in TRUNK, f"gate net {net} has no trunk"
                if net not in above:
                    above.append(net)
    y = y0 + 1.0 + TRACK * len(below)
    y_below = {net: y0 + 0.15 + TRACK * (len(below) - 1 - k) for k, net in enumerate(below)}
    y_above = {net: y + tall + 1.2 + TRACK * k for k, net in enumerate(above)}
    reach = {}

    def contact(cx, net, y_from, y_track):
        rect("m1", cx - 0.115, min(y_from, y_track), cx + 0.115, max(y_from, y_track))
        rect("m1", cx - 0.13, y_track - 0.16, cx + 0.13, y_track + 0.16)
        rect("via1", cx - 0.075, y_track - 0.075, cx + 0.075, y_track + 0.075)
        reach[(net, y_track)] = max(reach.get((net, y_track), cx), cx)

    xc = x
    for island in islands:
        if island == "tap":
            rect("tap", xc, y, xc + 0.5, y + tall)
            rect(timpl, xc - 0.275, y - 0.125, xc + 0.775, y + tall + 0.125)
            _, hi = _strip(xc + 0.25, y, tall)
            contact(xc + 0.25, body, hi, y_below[body])
            xc += 0.9
            continue
        w, l, lvt, nets = island
        strips, gates = nets[0::2], nets[1::2]
        assert l >= 0.35 or len(gates) == 1, "a finger under 0.35 um stands alone"
        pitch = sd + l
        xd1 = xc + sd + len(gates) * pitch
        rect("diff", xc, y, xd1, y + w)
        rect(impl, xc - 0.125, y - 0.125, xd1 + 0.125, y + w + 0.125)
        if lvt:
            rect("lvtn", xc + sd - 0.18, y - 0.18, xd1 - sd + 0.18, y + w + 0.18)
        strips_of(xc, y, w, pitch, strips, lambda cx, net, hi: contact(cx, net, hi, y_below[net]))
        for i, net in enumerate(gates):
            gx = xc + sd + i * pitch
            gc = gx + l / 2
            rect("poly", gx, y - 0.13, gx + l, y + w + 0.64)
            if l < 0.35:
                rect("poly", gc - 0.175, y + w + 0.31, gc + 0.175, y + w + 0.64)
            rect("licon", gc - 0.085, y + w + 0.39, gc + 0.085, y + w + 0.56)
            rect("li", gc - 0.165, y + w + 0.35, gc + 0.165, y + w + 0.6)
            rect("mcon", gc - 0.085, y + w + 0.39, gc + 0.085, y + w + 0.56)
            rect("m1", gc - 0.145, y + w + 0.33, gc + 0.145, y + w + 0.62)
            contact(gc, net, y + w + 0.33, y_above[net])
        head = 0.2 if l < 0.35 else 0.1
        rect("npc", xc + sd - head, y + w + 0.29, xd1 - sd + head, y + w + 0.66)
        xc = xd1 + 0.8

    # nodes routed alike run their tracks equally far to the right
    for group in even:
        for side in (y_below, y_above):
            keys = [(net, side[net]) for net in group if (net, side.get(net)) in reach]
            if keys:
                xr = max(reach[k] for k in keys)
                for k in keys:
                    reach[k] = xr
    for (net, yt), xr in reach.items():
        to_trunk(xr + 0.05, yt, net)
    top_y = y + tall + 1.2 + TRACK * max(len(above) - 1, 0) + 0.15
    return top_y, (x - 0.3, y - 0.15, xc - 0.4, y + tall + 0.7)


def dummy(w, l, net, lvt=False):
    return (w, l, lvt, [net, net, net])


# MIXED CURRENT MIRROR and RUN's share
y, box = units(X, 2.0, [
    "tap", (9.5, 12, True, ["N", "P", "VDD"]), "tap",  # xhc
    (30, 12, True, ["VDD", "P", "P"]), "tap",  # xvc
    (2, 12, True, ["RUN", "P", "VDD"]), "tap"], "p", "VDD")  # xtp
nwell_for(box)

# SMALL PFETS: second-stage load, clamp feed, inverter pull-ups, PTAT share, injector, loop bias
# The second-stage load stands first, beside the inverter it drives, to keep O2 short.
y, box = units(X, y + 1.0, [
    "tap",
    (1, 4, True, ["VDD", "PB", "O2", "PB", "VDD"]), "tap",  # xp1, xp2
    (1, 0.35, True, ["OB", "O2", "VDD", "OB", "OUT"]),  # xo1, xo3
    (0.42, 0.35, True, ["Y", "OB", "VDD"]), "tap",  # xcs
    (0.45, 20, True, ["N", "PB", "hp_1"]), "tap",  # xhpa
    (0.45, 20, True, ["hp_1", "PB", "VDD"]), "tap",  # xhpb
    (0.42, 4, True, ["N", "K", "kj_1", "K", "VDD"]), "tap",  # xkja, xkjb
    (0.42, 0.35, True, ["KB", "K", "VDD", "RUN", "HOLD"]), "tap",  # xkb, xhp
    (1, 8, True, ["D", "PB", "VDD"]), "tap"],  # xvb
    "p", "VDD", order=["O2", "VDD", "OB", "OUT", "Y"], order_above=["O2", "PB"])
nwell_for(box)

# SMALL NFETS: clamps, A's hold, RUN's reset, inverter pull-downs, VGS-over-R loop
# A's track lies beside D's, which the loop's 0.2 pF holds still, and not beside O2's.
y, _ = units(X, y + 1.0, [
    "tap",
    (0.42, 0.15, True, ["O2", "A", "A"]),  # xca
    (0.42, 0.15, True, ["A", "D", "Y"]),  # xcf
    (0.42, 0.5, False, ["A", "KB", "VSS"]), "tap",  # xka
    (0.42, 0.15, False, ["OB", "O2", "VSS"]),  # xo2
    (0.42, 0.15, False, ["OUT", "OB", "VSS"]),  # xo4
    (0.42, 0.15, False, ["KB", "K", "VSS"]),  # xkn
    (0.42, 0.15, False, ["RUN", "KB", "VSS"]),  # xtn
    (0.42, 0.15, False, ["HOLD", "RUN", "VSS"]), "tap",  # xhn
    (8, 2, True, ["D", "S", "VSS"]),  # xva
    (4, 1, True, ["P", "D", "S"]), "tap"],  # xvf
    "n", "VSS", order=["A", "D", "Y", "O2", "OB", "OUT", "VSS"], order_above=["A", "O2"])

# MIRROR AND SECOND STAGE: xm5 at the left end, then xm3 and xm4 as B A | A B with dummies at both ends
# A free track (None) is left between B and O2, because capacitance from A to O2 is multiplied
# by the second stage's gain.
y, _ = units(X, y + 1.0, [
    "tap", (3, 1, True, ["O2", "A", "VSS"]), "tap",  # xm5
    (5, 6, True, ["B", "B", "B", "B", "VSS", "B", "A"]), "tap",  # dummy, xm3a, xm4a
    (5, 6, True, ["A", "B", "VSS", "B", "B", "B", "B"]), "tap"],  # xm4b, xm3b, dummy
    "n", "VSS", order=["A", "VSS", "B", None, "O2"], order_above=["A", None, "B"])

# INPUT PAIR: A B B A in units of two fingers that share a drain, a dummy at each end
y, box = units(X, y + 1.0, [
    "tap",
    (12, 1.5, True, ["TAIL", "TAIL", "TAIL", "INP", "A", "INP", "TAIL", "G", "B", "G", "TAIL",
                     "G", "B", "G", "TAIL", "INP", "A", "INP", "TAIL", "TAIL", "TAIL"]),
    "tap"], "p", "TAIL", order=["A", "TAIL", "B"], order_above=["INP", "TAIL", "G"], even=[("A", "B")])
nwell_for(box)

# TAIL
y, box = units(X, y + 1.0, [
    "tap",
    (2, 4, True, ["VDD", "VDD", "VDD", "PB", "TAIL", "PB", "VDD", "PB", "TAIL", "PB", "VDD", "VDD", "VDD"]),
    "tap"], "p", "VDD")
nwell_for(box)

# STEERING between the pair and the hysteresis rows, so G, H, XP and XN stay short
# G's track is kept off the OUT and OB tracks, as their swing through a few fF of wire on G
# moves the trip point.
y, box = units(X, y + 1.0, [
    "tap", (0.42, 0.35, True, ["G", "OUT", "XP", "OB", "H"]), "tap"],  # xsg, xsh
    "p", "VDD", order=["G", "VDD", "XP", "H"])
nwell_for(box)
y += 1.0
cap(X + 3.0, y, 7.0, "H", "VSS")  # xch
y += 7.4
y, _ = units(X, y + 1.0, [
    "tap",
    (0.42, 0.15, True, ["G", "OUT", "XN"]),  # xkg
    (0.42, 0.15, True, ["XN", "OB", "H"]), "tap"],  # xkh
    "n", "VSS", order=["G", "VSS", "XN", "H"])

# R_V, R_S AND ITS REPLICA R_H right of the small rows
# R_s sits left of R_v and 3 um lower, so that R_v's terminal wires pass above R_s's, and the
# lowest of these wires runs 2 um above the steering rows on its way to the trunks.
(_, _), (x_rows, _) = top.bounding_box()
y_res = max(2.0, y + 2.0 - HEAD * 2 - 103.225 + 2.0)
x_res = x_rows + 3.0
bank_row(x_res, y_res + 103.225 - 92.0 - 3.0, [(("INN", "G"), [4]), (("INN", "H"), [4])], 1.0, length=92.0)
y_res, _ = bank_row(x_res + 10 * 0.83 + 2.0, y_res, [(("S", "VSS"), [40])], 1.0, length=103.225)
y = max(y, y_res)

# INN SWITCH
# The switch stands in a row of its own above the resistors and not with the small nfets, so that
# INN's trunk reaches only 4 um past its resistor wires.
y, _ = units(X, y + 1.0, [
    "tap", (0.42, 1, False, ["INN", "HOLD", "VSS"]), "tap"],  # xwi
    "n", "VSS", order=["VSS", "INN"])

# HYSTERESIS SINK: the sink, its copy into Q and the I_h diode in one row, one finger an island
# A 20 um finger is given taps on both sides, because the middle strip of a two-finger stack
# would sit 20 um from the nearest tap (LU.2 allows 15 um), so the stack nodes get trunks.
y, _ = units(X, y + 1.0, [
    "tap", dummy(2, 20, "VSS"), "tap",
    (2, 20, False, ["XN", "N", "snk_1"]), "tap",  # xsnka
    (2, 20, False, ["Q", "N", "hq_1"]), "tap",  # xhqa
    (2, 20, False, ["N", "N", "hn_1"]), "tap",  # xhna
    (2, 20, False, ["hn_1", "N", "VSS"]), "tap",  # xhnb
    (2, 20, False, ["hq_1", "N", "VSS"]), "tap",  # xhqb
    (2, 20, False, ["snk_1", "N", "VSS"]), "tap",  # xsnkb
    dummy(2, 20, "VSS"), "tap",
    (1, 16, False, ["K", "NB", "VSS"]), "tap"], "n", "VSS")  # xks

# HYSTERESIS SOURCE: source, source diode and start-up sense around the middle
y, box = units(X, y + 1.0, [
    "tap", dummy(2, 20, "VDD", True), "tap",
    (1.94, 20, True, ["XP", "Q", "src_1"]), "tap",  # xsrca
    (2, 20, True, ["Q", "Q", "hd_1"]), "tap",  # xhda
    (2, 20, True, ["K", "Q", "VDD"]), "tap",  # xqs
    (2, 20, True, ["hd_1", "Q", "VDD"]), "tap",  # xhdb
    (1.94, 20, True, ["src_1", "Q", "VDD"]), "tap",  # xsrcb
    dummy(2, 20, "VDD", True), "tap"], "p", "VDD")
nwell_for(box)

# CAPACITORS
# xtk stands 0.5 um lower than xvk, so that its wires to the trunks clear those of xvk.
y += 2.0
cap(X + 3.0, y, 10.0, "D", "VSS")  # xvk
cap(X + 18.5, y - 0.5, 6.0, "RUN", "VSS")  # xtk

# SUBSTRATE RING on VSS, joined to the VSS trunk at the bottom
(bx0, by0), (bx1, by1) = top.bounding_box()
ring(bx0 - 3.0, by0 - 3.0, bx1 + 3.0, by1 + 3.0, "p", "VSS")
stack(TRUNK["VSS"], by0 - 3.25, "m1", "m3", "VSS")

# TRUNKS and labels
# Each trunk runs only between its own lowest and highest via stacks, since a full-height line
# gave A and B 80 fF each, most of it to the neighbouring trunks.
trunks(by0 - 3.5, ["VSS"])

save(OUT)
