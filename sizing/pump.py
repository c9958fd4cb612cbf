import math

import lookup
from lookup import Run, Size

DEVICE = "nfet_01v8_lvt"
STAGES = 4
CARRIER = 13.56e6

# PUMP DESIGN POINT
STAGE_CURRENT = 25e-6  # forward current of one stage
FORWARD_DROP = 0.15
FORWARD_DRIVE = 0.5  # |VGS| in conduction
REPLICA_DENSITY = 5e-9  # A/um, also the blocking density of a stage
LADDER_CURRENT = 100e-9
LENGTH_MARGIN = 0.9  # of the best forward to reverse ratio at ff

# BUDGETS
RAIL_TT = 1.45
LOAD = 120e3
BLOCKS_CURRENT = 6.5e-6
REVERSE_LIMIT = 0.05
OUTPUT_RESISTANCE = 15e3

# AS DRAWN
PUMP_FINGER = 15.0
REPLICA_FINGER = 10.0
UNIT_SIDE = 30.0
UNITS_DRAWN = 30  # inner 5 x 6 of the 7 x 8 MIM array

# SET BY SIMULATION
SHUNT = (28.0, 0.25, 4)
GAIN = (6.0, 0.5)
SENSE = (8.0, 2.0, 2)

# RUNS
SIGNOFF = "clean-clone sign-off run"
PUMP_LEAK = Run("pump_leak", "reverse_pct 3.28%", "fast, 0.7 V", "schematic", SIGNOFF)
PUMP_LEAK_WIDE = Run("reverse charge", "11.6% at W 80 with ladder taps at fixed fractions", "fast",
                     "schematic, bench not named in the note",
                     "failure note 'Resistive gate bias leaked backwards at fast'")
RAIL_TT_RUN = Run("rectify", "vout 1.260 V", "tt, 0.7 V", "extracted core", SIGNOFF)
RAIL_SLOW_RUN = Run("rectify", "vout 1.237 V", "slow, 0.7 V", "extracted core", SIGNOFF)
CLAMP_MARGIN = Run("clamp_loop", "pm_deg 52.8 deg", "slow, heavy shunt current", "extracted core", "signoff sim run")
CLAMP_MARGIN_BEFORE = Run("clamp_loop", "pm_deg 29.5 deg with a w=1 sense diode, 0.9 MOhm rsense and a w=40 shunt",
                          "slow", "extracted core", "failure note 'Clamp loop margin lost on the drawn core'")
CLAMP_RAIL = Run("overdrive", "vdd_max 1.875 V", "ss, 0 C, low poly and MIM, 3.0 V", "extracted core",
                 "signoff sim run of signoff/crossings.toml")
CLAMP_KNEE_BEFORE = Run("overdrive", "vdd_max 1.984 V with a w=2 sense diode", "ss, 0 C, low poly and MIM, 3.0 V",
                        "schematic", "make crossings")


def size(folder=lookup.FOLDER):
    table = lookup.load(DEVICE, folder)
    report = lookup.Report()

    # LENGTH
    # The replica sets the gate so that a blocking stage carries the replica's own density, so
    # the forward density one drop higher over that density is the stage's forward to reverse ratio.
    report.say(f"PUMP DEVICES ({DEVICE})")
    ratios = {}
    for length in table.lengths:
        sweep = table.sweep("ff", length)
        bias = sweep.vgs_at(REPLICA_DENSITY)
        ratios[length] = sweep.density_at(bias + FORWARD_DROP) / REPLICA_DENSITY
    best = max(ratios.values())
    length = min(length for length, ratio in ratios.items() if ratio >= LENGTH_MARGIN * best)
    report.say("  forward to reverse current at ff 70 C, bias at 5 nA/um and 0.15 V forward drop: "
               + ", ".join(f"L {length:g} {ratio:.1f}" for length, ratio in ratios.items()))
    report.say(f"  L {length:g}: the shortest within {LENGTH_MARGIN:.0%} of the best")

    # WIDTH
    # In conduction the p-well sits on the anode, the drain side, so the body is forward biased
    # by the drop and the drive is above the bias plus the drop.
    sweeps = {corner: table.sweep(corner, length) for corner in lookup.CORNERS}
    bias = {corner: sweep.vgs_at(REPLICA_DENSITY) for corner, sweep in sweeps.items()}
    report.say(f"  gate bias, replica |VGS| at {REPLICA_DENSITY * 1e9:g} nA/um: {lookup.corners_text(bias, 'V')}")
    body = (sweeps["tt"].slope_factor() - 1) * FORWARD_DROP
    report.say(f"  forward drive {FORWARD_DRIVE:.3f} V: bias and drop {bias['tt'] + FORWARD_DROP:.3f} V at tt, "
               f"body bias adds up to (n - 1) x {FORWARD_DROP} V = {body:.3f} V")
    density = sweeps["tt"].density_at(FORWARD_DRIVE)
    needed = STAGE_CURRENT / density
    fingers = math.floor(needed / PUMP_FINGER)
    width = fingers * PUMP_FINGER
    report.say(f"  {density * 1e6:.3f} uA/um at {FORWARD_DRIVE} V (tt), so {STAGE_CURRENT * 1e6:g} uA needs {needed:.1f} um")
    report.say(f"  rounded down to {fingers} fingers of {PUMP_FINGER:g} um, {width * density * 1e6:.1f} uA a stage, "
               "because the reverse charge bounds W from above")
    load_current = RAIL_TT / LOAD + BLOCKS_CURRENT
    reverse = REPLICA_DENSITY * width
    report.say(f"  blocking leakage {reverse * 1e6:.2f} uA a stage at the replica density, "
               f"{reverse / load_current:.1%} of the {load_current * 1e6:.1f} uA load at tt (limit {REVERSE_LIMIT:.0%})")
    report.add(Size("rectifier", "pump stages", r"xs[1-4]\.xm", STAGES, DEVICE, width, length, fingers,
                    "table, chosen"))
    for run in (PUMP_LEAK_WIDE, PUMP_LEAK, RAIL_TT_RUN, RAIL_SLOW_RUN):
        report.check(run)

    # REPLICAS
    replica = LADDER_CURRENT / REPLICA_DENSITY
    report.say()
    report.say("GATE BIAS REPLICAS")
    report.say(f"  {LADDER_CURRENT * 1e9:g} nA a ladder at {REPLICA_DENSITY * 1e9:g} nA/um: W {replica:g} um, "
               f"{round(replica / REPLICA_FINGER)} fingers of {REPLICA_FINGER:g} um, L {length:g} as the stages")
    report.add(Size("rectifier", "bias replicas", r"xmr[13]", 2, DEVICE, replica, length,
                    round(replica / REPLICA_FINGER), "chosen"))

    # PUMP CAPACITORS
    needed = STAGES / (CARRIER * OUTPUT_RESISTANCE)
    unit = lookup.mim(UNIT_SIDE, UNIT_SIDE)
    units = UNITS_DRAWN // 3
    report.say()
    report.say("PUMP CAPACITORS (cap_mim_m3_1)")
    report.say(f"  {OUTPUT_RESISTANCE / 1e3:g} kOhm out needs {STAGES} / (f R) = {needed * 1e12:.1f} pF, "
               f"{needed / unit:.1f} units of {unit * 1e12:.3f} pF")
    report.say(f"  the drawn array holds {UNITS_DRAWN} units, {units} a capacitor, in a core of 0.0995 mm2 "
               "(make layout) against the 0.1 mm2 budget")
    report.say(f"  {units} units: {units * unit * 1e12:.1f} pF and {STAGES / (CARRIER * units * unit) / 1e3:.1f} kOhm, "
               f"over the {OUTPUT_RESISTANCE / 1e3:g} kOhm budget")
    for capacitor in (1, 2, 3):
        report.add(Size("rectifier", f"C{capacitor} units", rf"xc{capacitor}_\d+\.xc", units, "cap_mim_m3_1",
                        UNIT_SIDE, UNIT_SIDE, set_by="budget, layout"))
    report.say("  the rail with these units is checked by the rectify runs above")

    # CLAMP
    # The clamp is sized on its loop margin. The tables hold no L 0.25 sweep and stop at |VDS|
    # 0.1 V, far from a saturated shunt at 2 mA.
    report.say()
    report.say("CLAMP (sized by simulation)")
    report.say("  shunt, gain stage and sense diode come from the loop margin at heavy current and the clamped rail")
    report.add(Size("rectifier", "shunt", "xmshunt", 1, "pfet_01v8", *SHUNT, "simulation", (CLAMP_MARGIN, CLAMP_RAIL)))
    report.add(Size("rectifier", "gain stage", "xmgain", 1, "nfet_01v8", *GAIN, set_by="simulation",
                    runs=(CLAMP_MARGIN,)))
    report.add(Size("rectifier", "sense diode", "xmsense", 1, "pfet_01v8", *SENSE, "simulation",
                    (CLAMP_RAIL, CLAMP_KNEE_BEFORE, CLAMP_MARGIN, CLAMP_MARGIN_BEFORE)))
    return report


if __name__ == "__main__":
    lookup.main(size)
