import sys

from primitives import (TRUNK, bank_row, cap, dn_pocket, mos, nwell_for, rect, ring, row, save, stack, start,
                        trunks)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/envelope.gds"
top = start("envelope")

# TRUNKS
# Each trunk spans only the rows that use it. The nets that carry the envelope sit nearest the
# devices, and x lies between envm and AVG, whose trunks run higher up, so no trunk runs beside it.
# LM and lmb, which switch with every answer pulse, run between the supplies.
NETS = ["VSS", "LM", "lmb", "VDD", "busy", "af_1", "NB", "LA", "ya", "y", "yl1", "yl2", "yp", "yn", "pb", "hold",
        "vc", "envr", "envm", "x", "AVG", "ENV"]
for k, net in enumerate(NETS):
    TRUNK[net] = 1.2 * k
X = TRUNK["ENV"] + 3.0  # left edge of the devices


# LIMITERS
# diodes on VSS, then the lvt pair with bodies apart
y = 1.0
for w, lvt, nets in ((4.0, False, ("VSS", "yl1", "yl1")),  # xdp1
                     (4.0, False, ("VSS", "VSS", "yl1")),  # xdn1
                     (8.0, True, ("VSS", "yp", "yp")),  # xdp3
                     (8.0, True, ("VSS", "VSS", "yn"))):  # xdn3
    mos(X + 2.0, y, w, 0.15, 1, "n", nets, lvt=lvt)
    y += w + 4.0
mos(X + 2.0, y, 8.0, 0.15, 1, "n", ("yp", "yl2", "yl2"), lvt=True, body="VSS")  # xdp2
y += 13.0
mos(X + 2.0, y, 8.0, 0.15, 1, "n", ("yl2", "yn", "yn"), lvt=True, body="VSS")  # xdn2
y += 15.0

# INPUT ATTENUATOR
# The series and limiter resistors stand between the trunks and xcc1, so that no wire of the
# attenuator runs under the plate on LA. Each bank's wires run above and below those of the bank
# to its left.
bank_row(X, y, [(("y", "yl2"), [1])], 1.0, length=2.0)  # xrs2
bank_row(X + 3.0, y, [(("ya", "y"), [1])], 1.8, length=23.0)  # xra1
bank_row(X + 6.0, y, [(("y", "yl1"), [5])], 3.6, length=22.0)  # xrs1
cap(X + 14.0, y, 30.0, "ya", "LA")  # xcc1, bottom plate on LA
y += 34.0

# CLAMP AND FOLLOWER
# xcc2 sits right above the attenuator, so that the y trunk stays short. xrb stands beside the
# column with its x end at the bottom.
y_bank = y
y_top, _ = bank_row(X + 26.0, y_bank, [(("vc", "x"), [9])], 1.0, length=60.0)  # xrb
cap(X + 3.0, y, 12.0, "x", "y")  # xcc2, bottom plate on y
y += 16.0

# xmc and its replica xmrep share the vc strip
y, _ = row(X, y, 4.0, 1.0, "n", ["tap", ["x", "vc", "vc", "vc", "VSS"], "tap"], "VSS", lvt=True)

# follower in its own p-well pocket, body on envr
y += 6.0
box = mos(X + 4.0, y, 4.0, 1.0, 1, "n", ("envr", "x", "VDD"), lvt=True)  # xmf
pocket = dn_pocket(box, y + 1.5)
y = pocket[3] + 2.0
cap(X + 3.0, y, 20.0, "vc", "VSS")  # xcvc
y = max(y + 22.0, y_top) + 3.0

# BIAS AND SINKS
# Every NB unit in one row: the iu/4 stack, the six sinks, the hold release. Dummies on VSS close
# the sink islands.
y, _ = row(X, y, 1.0, 4.0, "n", [
    "tap",
    ["VSS", "VSS", "VSS", "NB", "envr", "NB", "VSS", "NB", "envr"],
    "tap",
    ["envr", "NB", "VSS", "NB", "envr", "NB", "VSS", "VSS", "VSS"],
    "tap",
    ["pb", "NB", "nb1", "NB", "nb2", "NB", "nb3", "NB", "VSS", "NB", "hold"],
    "tap"], "VSS")
y += 3.0

# xmpb and xmpr
y, box = row(X, y, 1.0, 4.0, "p", ["tap", ["pb", "pb", "VDD", "pb", "vc"], "tap"], "VDD", lvt=True)
nwell_for(box)
y += 3.0
nwell_for(mos(X + 2.0, y, 1.0, 0.5, 1, "p", ("VDD", "VDD", "hold"), lvt=True))  # xhl
y += 6.0

# HOLD, FILTER AND AVERAGE
# xrr and xrr2 from envr through envm to ENV nearest the trunks, so that ENV's wire is short, then
# xra from envr to AVG, every end at the top
y_top, _ = bank_row(X + 24.0, y, [(("envr", "envm", "ENV"), [4, 6]), (("envr", "AVG"), [36])], 1.0, length=50.0)
cap(X + 3.0, y, 17.0, "envr", "VSS")  # xce
y += 21.0
cap(X + 3.0, y, 10.0, "envm", "VSS")  # xcm
y += 14.0
cap(X + 3.0, y, 6.0, "ENV", "VSS")  # xcenv
y = y_top + 2.0
y_side = y
cap(X + 3.0, y, 20.5, "AVG", "VSS")  # xca
y += 30.0

# FIELD-ON HOLD
mos(X + 2.0, y, 0.42, 1.0, 1, "n", ("VSS", "hold", "AVG"))  # xhs
y += 4.0
cap(X + 3.0, y, 8.0, "hold", "VDD")  # xch

# ANSWER HOLD
# A column beside xca, xhs and xch. Its lower wires pass under the plate of xca on VSS, which
# screens AVG from them, and none passes at the height of xhs. xaf, xas and xbd have a separate
# body wire on VSS, which runs between the pad of AVG or NB and that of busy or af_1.
y = y_side + 1.2
mos(X + 28.0, y, 1.0, 8.0, 1, "n", ("af_1", "NB", "VSS"), body="VSS")  # xaf
y += 6.5
mos(X + 28.0, y, 0.42, 1.0, 1, "n", ("AVG", "busy", "af_1"), body="VSS")  # xas
y += 3.4
mos(X + 28.0, y, 1.0, 16.0, 1, "n", ("busy", "NB", "VSS"), body="VSS")  # xbd
y += 5.4
mos(X + 28.0, y, 0.42, 0.15, 1, "n", ("VSS", "LM", "lmb"))  # xli
y += 5.0
nwell_for(mos(X + 28.0, y, 1.0, 0.35, 1, "p", ("VDD", "LM", "lmb"), lvt=True))  # xlp
y += 4.0
nwell_for(mos(X + 28.0, y, 1.0, 0.5, 1, "p", ("VDD", "lmb", "busy")))  # xbp
y += 5.5
cap(X + 29.6, y, 6.0, "busy", "VSS")  # xcb

# SUBSTRATE RING on VSS, joined to the VSS trunk at the bottom
(bx0, by0), (bx1, by1) = top.bounding_box()
ring(bx0 - 3.0, by0 - 3.0, bx1 + 3.0, by1 + 3.0, "p", "VSS")
stack(TRUNK["VSS"], by0 - 3.25, "m1", "m3", "VSS")
rect("m3", TRUNK["VSS"] - 0.3, by0 - 3.5, TRUNK["VSS"] + 0.3, by0)

# TRUNKS and labels
# A trunk runs from its lowest to its highest tap, the supplies over the whole block.
whole = (by0 - 1.0, by1 + 1.0)
trunks(spans={"VSS": whole, "VDD": whole})

save(OUT)
