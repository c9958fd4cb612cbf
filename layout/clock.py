import sys

from primitives import TRUNK, bank_row, cap, mos, nwell_for, rect, ring, row, save, stack, start, trunks

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/clock.gds"
top = start("clock")

# TRUNKS
# out and d1 are the slow, high-impedance nodes: out sits next to the devices, so its tracks
# are the shortest, and quiet lines lie between them.
for k, net in enumerate(["VSS", "LA", "g1", "g2", "NB", "s", "d1", "CLK", "ob", "VDD", "out"]):
    TRUNK[net] = 2.0 * k
X = TRUNK["out"] + 3.0  # left edge of the devices

# GATE BIAS: xr1 and xrf as 12 segments each
y_bank = 2.0
y, _ = bank_row(X, y_bank, [(("g1", "g2"), [12]), (("g2", "NB"), [12])], 1.0, length=45.0)

# BLEED, STACK AND TAIL: every NB unit in one row, poly dummies at the ends, taps between
tail = ["s", "NB", "VSS", "NB", "s", "NB", "VSS", "NB", "s", "NB", "VSS"]
y, _ = row(X, y + 1.0, 1.0, 4.0, "n", [
    "tap", ("poly", "VSS"),
    ["out", "NB", "o2a", "NB", "VSS", "NB", "o2b", "NB", "out", "NB", "VSS", "NB", "out"],
    ("poly", "VSS"), "tap", ("poly", "VSS"), tail, ("poly", "VSS"), "tap", ("poly", "VSS"), tail,
    ("poly", "VSS"), "tap"], "VSS")

# PAIR: xm1 (A) and xm2 (B) as two fingers each, A B B A
y, _ = row(X, y + 1.0, 2.0, 1.0, "n", [
    "tap", ("poly", "VSS"),
    ["d1", "g1", "s", "g2", "out", "g2", "s", "g1", "d1"],
    ("poly", "VSS"), "tap"], "VSS", lvt=True)

# MIRROR: xm3 (A) and xm4 (B) as two fingers each, A B B A
y, box = row(X, y + 1.0, 1.0, 1.0, "p", [
    "tap", ("poly", "VDD"),
    ["d1", "d1", "VDD", "d1", "out", "d1", "VDD", "d1", "d1"],
    ("poly", "VDD"), "tap"], "VDD", lvt=True)
nwell_for(box)

# BUFFER
y += 2.0
boxes = []
for w, l, kind, nets in ((0.42, 0.5, "n", ("VSS", "out", "ob")),  # xn1
                         (1.5, 0.15, "n", ("VSS", "ob", "CLK")),  # xn2
                         (0.6, 0.5, "p", ("VDD", "out", "ob")),  # xp1
                         (1.68, 0.35, "p", ("VDD", "ob", "CLK"))):  # xp2
    box = mos(X + 1.0, y, w, l, 1, kind, nets, lvt=kind == "p")
    if kind == "p":
        boxes.append(box)
    y += w + 4.0
nwell_for((boxes[0][0], boxes[0][1], max(b[2] for b in boxes), boxes[1][3]))

# ATTENUATOR AND AC REFERENCE
cap(X + 3.0, y, 5.0, "LA", "g1")  # xcc
y += 8.0
cap(X + 3.0, y, 6.8, "g1", "VSS")  # xcp
y += 10.0
cap(X + 3.0, y, 20.0, "g2", "VSS")  # xcg

# SUBSTRATE RING on VSS, joined to the VSS trunk at the bottom
(bx0, by0), (bx1, by1) = top.bounding_box()
ring(bx0 - 3.0, by0 - 3.0, bx1 + 3.0, by1 + 3.0, "p", "VSS")
stack(TRUNK["VSS"], by0 - 3.25, "m1", "m3", "VSS")

# TRUNKS and labels
trunks(by0 - 3.5, ["VSS"])

save(OUT)
