import math

import lookup
from lookup import Run, Size

PAIR = "pfet_01v8_lvt"
LOAD = "nfet_01v8_lvt"
SWEEP_LENGTH = 1.0  # longest swept L below the pair's
ASPECT = 50  # pair W/L, a choice
LENGTH_STEP = 0.1
IU = 100e-9

# Threshold mismatch, sigma(VTH) x sqrt(W L) in V um (SkyWater SKY130 device models, global
# mismatch parameters, sw_mm_vth0 of each device)
AVT = {"pfet_01v8_lvt": 10.89e-3, "nfet_01v8_lvt": 5.456e-3}

# BUDGETS
OFFSET_TARGET = 2e-3
HYSTERESIS = (18e-3, 26e-3)

# SET BY SIMULATION
TAIL = 2.4e-6
TAIL_UNIT = (2.0, 4.0)  # 2 Iu against the w=1 l=4 PB unit
LOAD_UNIT = (4.0, 0.6)

# RUNS
SIGNOFF = "clean-clone sign-off run"
SLOW_TAIL = Run("ask10", "lag_us 1.055 us with a 1.2 uA tail and W/L 2/1.2 loads", "slow, 0.7 V",
                "whole chip, netlist not named in the note", "failure note 'Comparator too slow at 1.2 uA'")
NARROW_LOADS = Run("ask10", "pair out of saturation at ENV 0.25 V, A and B at 0.38 V, with W/L 2/1.2 loads",
                   "fast, 0.7 V", "whole chip, netlist not named in the note",
                   "failure note 'Comparator too slow at 1.2 uA'")
LOW_COMMON_MODE = Run("cmp_offset", "hyst_mv 14, 18.6 and 20.7 mV at 0.24, 0.28 and 0.32 V common mode",
                      "fast, 70 C, 1.0 V rail", "schematic", "failure note 'Comparator too slow at 1.2 uA'")
OFFSET = Run("cmp_offset", "offset_mv sigma 2.10 mV", "tt, 30 samples", "schematic", SIGNOFF)
HYSTERESIS_RUN = Run("cmp_offset", "hyst_mv 19.9 to 21.3 mV", "slow to fast", "schematic", SIGNOFF)
LAG = Run("ask100", "lag_us 0.967 us", "slow, 0.7 V", "extracted core", SIGNOFF)


def size(folder=lookup.FOLDER):
    pair = lookup.load(PAIR, folder)
    report = lookup.Report()
    sweeps = {corner: pair.sweep(corner, SWEEP_LENGTH) for corner in lookup.CORNERS}

    # HYSTERESIS RATIO
    # A weak-inversion pair trips where its currents stand at k, so the total hysteresis is
    # 2 n UT ln k and follows absolute temperature.
    report.say(f"LOAD RATIO (n of {PAIR}, L {SWEEP_LENGTH:g} sweep)")
    chosen = None
    for diodes in range(2, 6):
        ratio = (diodes + 1) / diodes
        spread = {corner: 2 * sweep.slope_factor() * lookup.thermal_voltage(corner) * math.log(ratio)
                  for corner, sweep in sweeps.items()}
        inside = all(HYSTERESIS[0] <= value <= HYSTERESIS[1] for value in spread.values())
        millivolts = {corner: value * 1e3 for corner, value in spread.items()}
        report.say(f"  k = {diodes + 1}/{diodes}: {lookup.corners_text(millivolts, 'mV', 1)}{'  inside' if inside else ''}")
        if inside and chosen is None:
            chosen = diodes
    if chosen is None:
        raise SystemExit(f"error: no cross-to-diode ratio keeps the hysteresis in {HYSTERESIS} V")
    report.say(f"  {chosen} diode units and {chosen + 1} cross units a side")

    # OFFSET BUDGET
    # Only the diode units are counted, referred by their share of the side current at balance.
    unit_area = LOAD_UNIT[0] * LOAD_UNIT[1]
    share = chosen / (2 * chosen + 1)
    load = math.sqrt(2) * AVT[LOAD] / math.sqrt(chosen * unit_area) * share
    pair_budget = math.sqrt(OFFSET_TARGET ** 2 - load ** 2)
    area = 2 * (AVT[PAIR] / pair_budget) ** 2
    report.say()
    report.say(f"INPUT PAIR ({PAIR})")
    report.say(f"  load diodes {chosen * unit_area:g} um2 a side, {share:.3f} of the side current: {load * 1e3:.2f} mV at the input")
    report.say(f"  pair share of the {OFFSET_TARGET * 1e3:g} mV target: {pair_budget * 1e3:.2f} mV, "
               f"so W L of {area:.1f} um2 a side at {AVT[PAIR] * 1e3:g} mV um")

    # GEOMETRY
    length = round(math.ceil(round(math.sqrt(area / ASPECT) / LENGTH_STEP, 6)) * LENGTH_STEP, 3)
    width = round(ASPECT * length, 3)
    device = AVT[PAIR] / math.sqrt(width * length)
    total = math.hypot(math.sqrt(2) * device, load)
    report.say(f"  W/L {ASPECT}, chosen: W 100 at L 1 would put about 45 fF of drain junction on A and B, W 70 about 30 fF")
    report.say(f"  L rounded up to {LENGTH_STEP:g} um: W {width:g} L {length:g}, {width * length:g} um2")
    report.say(f"  sigma {device * 1e3:.2f} mV a device, pair {math.sqrt(2) * device * 1e3:.2f} mV, "
               f"with the load {total * 1e3:.2f} mV")

    # OPERATING POINT
    side = TAIL / 2
    density = side * length / width / SWEEP_LENGTH
    vgs = {corner: sweep.vgs_at(density) for corner, sweep in sweeps.items()}
    gm_id = {corner: sweep.gm_id_at(density) for corner, sweep in sweeps.items()}
    report.say(f"  {side * 1e6:g} uA a side, {density * 1e9:.1f} nA a square: |VGS| {lookup.corners_text(vgs, 'V')}")
    report.say(f"  gm/ID {lookup.corners_text(gm_id, '/V', 1)}")
    report.add(Size("comparator", "input pair", "xm[12]", 2, PAIR, width, length, set_by="table, chosen"))
    report.check(OFFSET)
    report.check(HYSTERESIS_RUN)

    # TAIL AND LOAD UNITS
    units = round(TAIL / (TAIL_UNIT[0] * IU))
    report.say()
    report.say("TAIL AND LOAD UNITS (sized by simulation)")
    report.say(f"  tail {TAIL * 1e6:g} uA as {units} sources of {TAIL_UNIT[0] * IU * 1e9:g} nA")
    report.say(f"  load units W/L {LOAD_UNIT[0]:g}/{LOAD_UNIT[1]:g} hold A and B low enough for the pair to saturate")
    report.add(Size("comparator", "tail sources", r"xt\d+", units, PAIR, *TAIL_UNIT, set_by="simulation",
                    runs=(SLOW_TAIL,)))
    report.add(Size("comparator", "load diodes", "xm[34][a-z]", 2 * chosen, LOAD, *LOAD_UNIT,
                    set_by="table, simulation", runs=(NARROW_LOADS, LOW_COMMON_MODE)))
    report.add(Size("comparator", "cross pair", "xm[67][a-z]", 2 * (chosen + 1), LOAD, *LOAD_UNIT,
                    set_by="table, simulation", runs=(LOW_COMMON_MODE,)))
    report.check(LAG)
    return report


if __name__ == "__main__":
    lookup.main(size)
