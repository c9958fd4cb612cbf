import math

import lookup
from lookup import Run, Size

PAIR = "pfet_01v8_lvt"
MIRROR = "nfet_01v8_lvt"
SWEEP_LENGTH = 1.0  # longest swept L below the pair's
IU = 100e-9

# Threshold mismatch, sigma(VTH) x sqrt(W L) in V um (SkyWater SKY130 device models, global
# mismatch parameters, sw_mm_vth0 of each device)
AVT = {"pfet_01v8_lvt": 10.89e-3, "nfet_01v8_lvt": 5.456e-3}

# BUDGETS
OFFSET_TARGET = 2.2e-3
HYSTERESIS = 23e-3  # middle of the 21 to 25 mV band
POLY_SHEET = 325.0  # res_high_po, Ohm a square, heads left out

# SET BY SIMULATION
TAIL = 0.8e-6
TAIL_UNIT = (2.0, 4.0)  # 2 Iu against the w=1 l=4 PB unit
PAIR_SIZE = (48.0, 1.5)
MIRROR_SIZE = (10.0, 6.0)
SEGMENT = (0.35, 92.0)
SEGMENTS = 4

# RUNS
OFFSET = Run("cmp_offset", "offset_mv sigma 2.08, 2.18 and 1.97 mV", "tt, slow and fast, 30 samples", "schematic",
             "signoff sim runs, README 'Comparator'")
HYSTERESIS_RUN = Run("cmp_offset", "hyst_mv 21.89, 22.43 and 21.80 mV", "tt, slow and fast", "schematic",
                     "signoff sim runs, README 'Comparator'")
CURRENT = Run("cmp_offset", "icmp_ua 1.16 uA", "tt", "schematic", "signoff sim run, README 'Comparator'")
KICK = Run("cmp_offset", "env_kick_mv 5.6 mV with the switches on INP, 0.46 mV with the replica, R_s on ENV's side", "tt",
           "schematic", "failure note 'Toggle kick on ENV'")


def size(folder=lookup.FOLDER):
    pair = lookup.load(PAIR, folder)
    report = lookup.Report()
    sweeps = {corner: pair.sweep(corner, SWEEP_LENGTH) for corner in lookup.CORNERS}

    # OFFSET BUDGET
    # The mirror's threshold mismatch is referred to the input at gm_n / gm_p of about 1,
    # since both sides run in weak inversion.
    mirror_area = MIRROR_SIZE[0] * MIRROR_SIZE[1]
    mirror = math.sqrt(2) * AVT[MIRROR] / math.sqrt(mirror_area)
    pair_budget = math.sqrt(OFFSET_TARGET ** 2 - mirror ** 2)
    area = 2 * (AVT[PAIR] / pair_budget) ** 2
    report.say(f"OFFSET BUDGET ({OFFSET_TARGET * 1e3:g} mV)")
    report.say(f"  mirror {MIRROR} {mirror_area:g} um2 a side: {mirror * 1e3:.2f} mV at the input")
    report.say(f"  pair share {pair_budget * 1e3:.2f} mV, so W L of {area:.1f} um2 a side or more")

    # INPUT PAIR
    width, length = PAIR_SIZE
    device = AVT[PAIR] / math.sqrt(width * length)
    total = math.hypot(math.sqrt(2) * device, mirror)
    side = TAIL / 2
    density = side * length / width / SWEEP_LENGTH
    vgs = {corner: sweep.vgs_at(density) for corner, sweep in sweeps.items()}
    gm_id = {corner: sweep.gm_id_at(density) for corner, sweep in sweeps.items()}
    report.say()
    report.say(f"INPUT PAIR ({PAIR})")
    report.say(f"  W {width:g} L {length:g}, {width * length:g} um2: pair {math.sqrt(2) * device * 1e3:.2f} mV, "
               f"with the mirror {total * 1e3:.2f} mV")
    report.say(f"  {side * 1e9:g} nA a side, {density * 1e9:.1f} nA a square: |VGS| {lookup.corners_text(vgs, 'V')}")
    report.say(f"  gm/ID {lookup.corners_text(gm_id, '/V', 1)}")
    # The netlist lists the drawn fingers as instances: four of each side of the pair, two of each mirror side.
    report.add(Size("comparator", "input pair", "xm[12][a-d]", 8, PAIR, width / 4, length, set_by="table, simulation",
                    runs=(OFFSET,)))
    report.add(Size("comparator", "mirror", "xm[34][ab]", 4, MIRROR, MIRROR_SIZE[0] / 2, MIRROR_SIZE[1],
                    set_by="table, simulation",
                    runs=(OFFSET,)))

    # HYSTERESIS
    # The trip points sit at plus and minus I_h R_s, and I_h is set by simulation.
    resistance = SEGMENTS * SEGMENT[1] / SEGMENT[0] * POLY_SHEET
    current = HYSTERESIS / (2 * resistance)
    report.say()
    report.say("HYSTERESIS (R_s and its replica R_h)")
    report.say(f"  {SEGMENTS} segments W {SEGMENT[0]:g} L {SEGMENT[1]:g}: {resistance / 1e6:.3f} MOhm, "
               f"so {HYSTERESIS * 1e3:g} mV needs an I_h of {current * 1e9:.1f} nA")
    report.add(Size("comparator", "hysteresis resistors", r"xr[sh]\d", 2 * SEGMENTS, "res_high_po", *SEGMENT,
                    set_by="simulation", runs=(HYSTERESIS_RUN, KICK)))

    # TAIL
    units = round(TAIL / (TAIL_UNIT[0] * IU))
    report.say()
    report.say("TAIL (sized by simulation)")
    report.say(f"  tail {TAIL * 1e6:g} uA as {units} sources of {TAIL_UNIT[0] * IU * 1e9:g} nA")
    report.add(Size("comparator", "tail sources", r"xt\d+", units, PAIR, *TAIL_UNIT, set_by="simulation",
                    runs=(CURRENT,)))
    return report


if __name__ == "__main__":
    lookup.main(size)
