import sys

from primitives import TRUNK, bank_row, cap, label, mos, nwell_for, rect, ring, row, save, stack, start

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/reference.gds"
top = start("reference")

# TRUNKS
# The trim string is drawn as four islands, so its three joints between islands get trunks.
# SX sits outside VSS, away from PB and the trim joints. Both rise with a returning rail and would
# couple SX up, which weakens the injector after a brown-out.
for k, net in enumerate(["SX", "VSS", "RS", "NB", "PB", "M4D4", "M4D8", "M4D12", "VDD"]):
    TRUNK[net] = 1.2 * k
X = TRUNK["VDD"] + 3.0  # left edge of the devices


def string(name, top_net, gate, bottom_net, count=3):
    """One series string as an island: top strip, gates with local inner strips, bottom strip."""
    island = [top_net]
    for k in range(1, count):
        island += [gate, f"{name}{k}"]
    return island + [gate, bottom_net]


def spaced(islands):
    """Islands with a body tap at both ends and between every two of them."""
    out = ["tap"]
    for island in islands:
        out += [island, "tap"]
    return out


# START-UP AND DECOUPLING
# These sit next to the trunks to keep the side-by-side pad wires of SX, PB and NB short.
y_floor = 2.0
xd = X + 1.0
y = y_floor + 1.0
mos(xd, y, 10.0, 10.0, 1, "n", ("VSS", "NB", "VSS"), lvt=True)  # xcn
y += 10.0 + 5.0
cap(xd + 2.0, y, 8.0, "SX", "VSS")  # xs3
y += 8.0 + 4.0
boxes = []
for w, l, nets in ((0.42, 1.0, ("VDD", "SX", "NB")),  # xs1
                   (0.42, 8.0, ("VDD", "PB", "SX")),  # xs2
                   (10.0, 10.0, ("VDD", "PB", "VDD"))):  # xcp
    boxes.append(mos(xd, y, w, l, 1, "p", nets, lvt=True))
    y += w + 4.0
nwell_for((min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[-1][3]))

# DEGENERATION: xr1 to xr10 as one row of equal segments
y_levels, _ = bank_row(X + 17.0, y_floor, [(("RS", "VSS"), [10])], 1.0, length=58.5)

# NB CORE ROW: K K U K K three times, one string an island, dummies at both ends
# Every island has a tap on each side, so each string sees the same neighbours.
mirror = iter("ABCDEFGHIJKL")
diode = iter("ABC")
core = [["VSS", "VSS", "VSS"]]
for kind in "KKUKK" * 3:
    if kind == "K":
        core.append(string(f"M2{next(mirror)}", "PB", "NB", "RS"))
    else:
        core.append(string(f"M1{next(diode)}", "NB", "NB", "VSS"))
core.append(["VSS", "VSS", "VSS"])
y, _ = row(X, y_levels + 1.0, 1.0, 4.0, "n", spaced(core), "VSS")

# PB ROW: diode (D) and mirror (M) strings as D M M D D M, the trim string split at both ends
trim = []
for k in range(4):
    first = "NB" if k == 0 else f"M4D{4 * k}"
    last = "VDD" if k == 3 else f"M4D{4 * k + 4}"
    island = [first]
    for j in range(4 * k + 1, 4 * k + 4):
        island += ["PB", f"M4D{j}"]
    trim.append(island + ["PB", last])
diode = iter("ABC")
mirror = iter("ABC")
mirrors = []
for kind in "DMMDDM":
    if kind == "D":
        mirrors.append(string(f"M3{next(diode)}", "PB", "PB", "VDD"))
    else:
        mirrors.append(string(f"M4{next(mirror)}", "NB", "PB", "VDD"))
pfets = [["VDD", "VDD", "VDD"]] + trim[:2] + mirrors + trim[2:] + [["VDD", "VDD", "VDD"]]
y, box = row(X, y + 1.0, 1.0, 4.0, "p", spaced(pfets), "VDD", lvt=True)
nwell_for(box)

# SUBSTRATE RING on VSS, joined to the VSS trunk at the bottom
(bx0, by0), (bx1, by1) = top.bounding_box()
ring(bx0 - 3.0, by0 - 3.0, bx1 + 3.0, by1 + 3.0, "p", "VSS")
stack(TRUNK["VSS"], by0 - 3.25, "m1", "m3", "VSS")
rect("m3", TRUNK["VSS"] - 0.3, by0 - 3.5, TRUNK["VSS"] + 0.3, by0)

# TRUNKS and labels
for net, xt in TRUNK.items():
    rect("m3", xt - 0.3, by0 - 1.0, xt + 0.3, by1 + 1.0)
    label("m3", xt, by1, net)

save(OUT)
