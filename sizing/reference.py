import math

import lookup
from lookup import Run, Size

SINK = "nfet_01v8"
SOURCES = ("pfet_01v8", "pfet_01v8_lvt")
UNIT = (1.0, 4.0)  # W, L of every bias unit
MULTIPLIER = 4
ARRAY = 3  # every core device: ARRAY strings of ARRAY units in series
TRIM = 16  # units in the trim string beside the NB feed
IU = 100e-9
BUDGET = 0.3e-6
RAIL_MIN = 0.9

# One res_high_po segment, w 0.35 l 50, at tt and 27 C is 325 Ohm/sq over a 0.326 um effective
# width plus the head term (SkyWater SKY130 device models, res_high_po)
SEGMENT = 50.7e3
SEGMENT_SIZE = (0.35, 50.0)

# SET BY SIMULATION
RELEASE = ("pfet_01v8_lvt", 0.42, 8.0)
SEGMENT_LENGTH = 58.5

# RUNS
ARRAYS = "failure note 'Bias spread over mismatch'"
RESTART = Run("refrestart", "settle_us 19.3 us", "slow", "schematic", ARRAYS)
RESTART_BEFORE = Run("refrestart", "settle_us 29.9 us with a MOS hold on SX", "slow", "schematic",
                     "failure note 'Slow reference restart after a brown-out'")
OPERATING_POINT = Run("reference operating point", "RS at 56.9 mV, 198 nA from the rail", "tt, 27 C, 1.0 V rail",
                      "schematic", "transient of the cell alone, deck not committed")
COPIES = Run("refstart", "unit sink 108.9 nA against 108.8 nA with single-unit core devices", "tt", "schematic",
             ARRAYS)
TRIMMED = Run("unit copies", "unit source 101.7 nA against 101.5 nA, 6.3% above without the trim string", "tt",
              "schematic", ARRAYS)
SPREAD = Run("cmp_offset", "icmp_ua sigma/mean 4.4% over 30 samples, 14.9% with single-unit core devices", "tt",
             "schematic", ARRAYS)
QUIESCENT = Run("quiescent", "iq_ua 4.04 uA, 3.99 uA with single-unit core devices", "tt, 1.0 V", "extracted core",
                ARRAYS)


def size(folder=lookup.FOLDER):
    report = lookup.Report()
    width, length = UNIT
    density = IU / width

    # UNITS
    report.say(f"BIAS UNITS (W {width:g} L {length:g}, {IU * 1e9:g} nA)")
    report.say(f"  core {2 * IU * 1e6:g} uA of the {BUDGET * 1e6:g} uA budget")
    sink = lookup.load(SINK, folder)
    vgs = {corner: sink.sweep(corner, length).vgs_at(density) for corner in lookup.CORNERS}
    gm_id = {corner: sink.sweep(corner, length).gm_id_at(density) for corner in lookup.CORNERS}
    report.say(f"  NB, {SINK}: VGS {lookup.corners_text(vgs, 'V')}")
    report.say(f"      gm/ID {lookup.corners_text(gm_id, '/V', 1)}")
    source = None
    for device in SOURCES:
        table = lookup.load(device, folder)
        vgs = {corner: table.sweep(corner, length).vgs_at(density) for corner in lookup.CORNERS}
        fits = max(vgs.values()) < RAIL_MIN
        report.say(f"  PB, {device}: |VGS| {lookup.corners_text(vgs, 'V')}"
                   f"{'' if fits else f', above the {RAIL_MIN} V rail'}")
        if fits and source is None:
            source = device
    if source is None:
        raise SystemExit(f"error: no source device fits the {RAIL_MIN} V rail")

    # CORE ARRAYS
    # Strings of units keep the unit's W/L and threshold, so the copies outside carry Iu, and
    # nine units of area bring the mirror's mismatch against the drop to a third.
    units = ARRAY * ARRAY
    report.say(f"  core devices: {ARRAY} strings of {ARRAY} units, W/L of one unit, {units * width * length:g} um2")
    report.add(Size("reference", "NB diode", r"xm1[a-c][1-3]", units, SINK, width, length, set_by="simulation",
                    runs=(SPREAD,)))
    report.add(Size("reference", f"multiplier, K = {MULTIPLIER}", r"xm2[a-l][1-3]", MULTIPLIER * units, SINK, width,
                    length, set_by="simulation", runs=(SPREAD,)))
    report.add(Size("reference", "PB units", r"xm[34][a-c][1-3]", 2 * units, source, width, length,
                    set_by="simulation, table", runs=(SPREAD, COPIES)))
    report.add(Size("reference", "NB feed trim string", r"xm4d\d+", TRIM, source, width, length,
                    set_by="simulation", runs=(TRIMMED,)))
    mirror = 1 + 1 / TRIM

    # DEGENERATION
    # The multiplier's body is on VSS, where deep weak inversion would give UT ln K. The units run
    # at a gm/ID near 20, and n UT ln K is the estimate that the core's operating point bears out.
    core = sink.sweep("tt", length)
    slope = core.slope_factor()
    drop = slope * lookup.thermal_voltage("tt") * math.log(MULTIPLIER * mirror)
    segments = round(drop / IU / SEGMENT)
    resistance = segments * SEGMENT
    report.say()
    report.say("DEGENERATION (res_high_po)")
    report.say(f"  n {slope:.3f} at tt from the {SINK} L {length:g} sweep: n UT ln {MULTIPLIER * mirror:.3g} = "
               f"{drop * 1e3:.1f} mV, {drop / IU / 1e3:.0f} kOhm for {IU * 1e9:g} nA")
    report.say(f"  {segments} segments of {SEGMENT / 1e3:g} kOhm: {resistance / 1e3:.0f} kOhm, "
               f"{resistance * IU * 1e3:.1f} mV at {IU * 1e9:g} nA")
    spread = {corner: sink.sweep(corner, length).slope_factor() * lookup.thermal_voltage(corner)
              * math.log(MULTIPLIER * mirror) / resistance * 1e9 for corner in lookup.CORNERS}
    report.say(f"  Iu with the resistor at tt: {lookup.corners_text(spread, 'nA', 1)}")
    report.say(f"  segments lengthened to L {SEGMENT_LENGTH:g} by simulation, for the unit copies of the arrays")
    report.add(Size("reference", "degeneration", r"xr\d+", segments, "res_high_po", SEGMENT_SIZE[0], SEGMENT_LENGTH,
                    set_by="simulation", runs=(COPIES, TRIMMED)))
    report.check(OPERATING_POINT)
    report.check(QUIESCENT)

    # START-UP
    report.say()
    report.say("START-UP RELEASE (sized by simulation)")
    report.say("  weak, so that PB riding up with a returning rail does not release SX before the core runs")
    report.add(Size("reference", "start-up release", "xs2", 1, *RELEASE, set_by="simulation",
                    runs=(RESTART, RESTART_BEFORE)))
    return report


if __name__ == "__main__":
    lookup.main(size)
