import sys

from primitives import (HEAD, SEG_L, TRUNK, bank_row, cap, dn_pocket, label, mim_unit, mos, nwell_for,
                        rect, ring, save, stack, start, wire)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rectifier.gds"
top = start("rectifier")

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

x_slot = X_TRUNK0
for k, slot in enumerate(SLOTS):
    if k:
        x_slot += 1.2 + SPARE.get(slot, 0.0)
    TRUNK[slot] = x_slot
X_SHIELD = TRUNK.pop("shield")  # a second VSS line
X_COL = TRUNK["CG"] + 4.0  # left edge of the device column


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

save(OUT)
