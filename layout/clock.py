import sys

from primitives import TRUNK, bank_row, cap, mos, nwell_for, rect, ring, row, save, stack, start, to_trunk, trunks

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/clock.gds"
top = start("clock")

# TRUNKS
# out, d1 and s are the slow nodes, so their trunks lie next to the devices, and the devices
# on out sit in one short stack: pair, mirror, first inverter and bleed.
for k, net in enumerate(["VSS", "LA", "g1", "g2", "NB", "CLK", "ob", "VDD", "s", "d1", "out"]):
    TRUNK[net] = 2.0 * k
X = TRUNK["out"] + 1.5  # left edge of the devices

# GATE BIAS: xr1 and xrf as 12 segments each
y, _ = bank_row(X, 2.0, [(("g1", "g2"), [12]), (("g2", "NB"), [12])], 1.0, length=45.0)

# TAIL: two wide devices with one shared s strip
# s carries the pair's source swing at 3 V drive, and its charge passes through xm1 into d1,
# so the tail is kept to a single short strip rather than ten unit strips along a row.
y, _ = row(X, y + 1.0, 4.2, 4.0, "n", [
    "tap", ("poly", "VSS"), ["VSS", "NB", "s", "NB", "VSS"], ("poly", "VSS"), "tap"], "VSS")

# PAIR: xm1 (A) and xm2 (B) as two fingers each, A B B A
# The end dummies sit on g1, which already has a track above the row, to save a VSS track.
# The drains of the pair and the mirror take no tracks: the islands share their pitch, so
# each drain strip of the pair lies under the mirror's strip of the same net, and met1
# risers join them (d1 on to the mirror's gate track, out to one stub between the rows).
# Their strips get names of their own, so the row treats them as local.
y, pair = row(X, y + 1.0, 2.0, 1.0, "n", [
    "tap", ("poly", "g1"),
    ["d1_left", "g1", "s", "g2", "out_strip", "g2", "s", "g1", "d1_right"],
    ("poly", "g1"), "tap"], "VSS", lvt=True)
y_stub = y + 0.5

# MIRROR: xm3 (A) and xm4 (B) as two fingers each, A B B A, dummies on d1 for the same reason
y, mirror = row(X, y + 1.0, 1.0, 1.0, "p", [
    "tap", ("poly", "d1"),
    ["d1_left", "d1", "VDD", "d1", "out_strip", "d1", "VDD", "d1", "d1_right"],
    ("poly", "d1"), "tap"], "VDD", lvt=True)
y_gates = mirror[1] + 0.15 + 1.0 + 1.2  # the mirror's d1 gate track


# DRAIN RISERS
def riser(x, y0, y1, y_via, net, stub):
    rect("m1", x - 0.115, y0, x + 0.115, y1)
    rect("m1", x - 0.13, y_via - 0.16, x + 0.13, y_via + 0.16)
    rect("via1", x - 0.075, y_via - 0.075, x + 0.075, y_via + 0.075)
    if stub:
        to_trunk(x + 0.05, y_via, net)


# The strip positions repeat row()'s spacing (tap, gap, dummy, gap), so LVS catches a riser
# that misses its strip if that spacing ever changes.
pitch = 0.29 + 1.0
x_strip = X + 0.5 + 0.3 + 1.0 + 0.08 + 0.29 / 2  # first strip of both islands
y_pair = pair[3] - 0.7 - 1.0  # inside the pair's strips
riser(x_strip, y_pair, y_gates, y_gates, "d1", False)
riser(x_strip + 4 * pitch, y_pair, y_gates, y_gates, "d1", False)
riser(x_strip + 2 * pitch, y_pair, mirror[1] + 0.4, y_stub, "out", True)

# BUFFER AND BLEED: the first inverter and the bleed units right above the mirror
# The bleed is kept out of the tail row, whose track would carry out along the whole row.
y += 2.0
xp1 = (1.5, 0.15, 1, "p", ("VDD", "out", "ob"), False)
xn1 = (0.42, 1.0, 1, "n", ("VSS", "out", "ob"), False)
xk1 = (1.0, 4.0, 3, "n", ("VSS", "NB", "out"), False)
xn2 = (1.5, 0.15, 1, "n", ("VSS", "ob", "CLK"), False)
xp2 = (1.68, 0.35, 1, "p", ("VDD", "ob", "CLK"), True)
boxes = []
for w, l, nf, kind, nets, lvt in (xp1, xn1, xk1, xn2, xp2):
    boxes.append(mos(X + 1.0, y, w, l, nf, kind, nets, lvt=lvt))
    y += w + 3.0
nwell_for((mirror[0], mirror[1], max(mirror[2], boxes[0][2]), boxes[0][3]))
nwell_for(boxes[4])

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
