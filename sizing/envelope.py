import lookup
from lookup import Run, Size

FOLLOWER = "nfet_01v8_lvt"
SINK = "nfet_01v8"
IU = 100e-9
BUDGET = 0.3e-6

# SET BY SIMULATION
FOLLOWER_SIZE = (4.0, 1.0)
SINKS = 6
SINK_UNIT = (1.0, 4.0)
HOLD = (17.0, 17.0)
FILTER = {"xcm": ("filter section 1", 10.0, 10.0), "xcenv": ("filter on ENV", 6.0, 6.0)}

# RUNS
PAUSE_NOTE = "failure note 'DEMOD late after a short 100% pause'"
SIX_SINKS = Run("ask100", "lag_us 1.091 us with six sinks, a 0.58 pF hold, two filter sections and a w=3 follower",
                "slow, 0.7 V", "extracted core", PAUSE_NOTE)
WIDER_FOLLOWER = Run("ask100", "lag_us 0.966 us with a w=4 follower, a 23 um series resistor and a 3.2 us average",
                     "slow, 0.7 V", "extracted core", PAUSE_NOTE)
RIPPLE_BLOCK = Run("envelope block run", "ENV ripple 1.8 mV peak to peak against 4.5 mV without the capacitor, "
                   "12 mV of carrier ripple on a 1.873 V rail", "corner not named in the note", "schematic",
                   "failure note 'Carrier ripple on ENV at slow, 3 V drive'")
AVERAGE_NOTE = "failure note 'Average moved to the follower's output'"
SMALLER_ENV_CAP = Run("ask100", "lag_us 1.036 us with 0.08 pF on ENV against 1.088 us with 0.13 pF, the average at "
                      "l=2550", "slow, 0.7 V", "extracted core", AVERAGE_NOTE)
FINAL = "clean-clone sign-off run of 27dfde3, README 'Envelope'"
LAG = Run("ask100", "lag_us 0.932 us with the average at l=1800", "slow, 0.7 V", "extracted core", FINAL)
STEP = Run("ask10", "env_step_mv 48.1 mV", "fast, 1.4 V", "extracted core", FINAL)
RIPPLE = Run("ask10", "ENV ripple 4.32 mV peak, read with sweeps/envelope_block.py, over the 3 mV budget", "fast, 3.0 V",
             "extracted core", FINAL)
QUIESCENT = Run("quiescent", "iq_ua 2.36 uA", "tt, 1.0 V", "extracted core", FINAL)


def size(folder=lookup.FOLDER):
    table = lookup.load(FOLLOWER, folder)
    report = lookup.Report()

    # FOLLOWER
    # The follower's body sits on its source in its own pocket, as in the sweep, so the table's
    # |VGS| is the drop from the peak of x to ENV.
    width, length = FOLLOWER_SIZE
    current = SINKS * IU
    density = current / width
    sweeps = {corner: table.sweep(corner, length) for corner in lookup.CORNERS}
    vgs = {corner: sweep.vgs_at(density) for corner, sweep in sweeps.items()}
    gm_id = {corner: sweep.gm_id_at(density) for corner, sweep in sweeps.items()}
    report.say(f"FOLLOWER ({FOLLOWER}, sized by simulation)")
    report.say(f"  {current * 1e6:g} uA from {SINKS} sinks into W {width:g}: {density * 1e6:.2f} uA/um at L {length:g}")
    report.say(f"  x to ENV drop {lookup.corners_text(vgs, 'V')}")
    report.say(f"  gm/ID {lookup.corners_text(gm_id, '/V', 1)}")
    report.add(Size("envelope", "follower", "xmf", 1, FOLLOWER, width, length, set_by="simulation",
                    runs=(SIX_SINKS, WIDER_FOLLOWER)))

    # SINKS AND HOLD
    hold = lookup.mim(*HOLD)
    filters = sum(lookup.mim(w, l) for _, w, l in FILTER.values())
    report.say()
    report.say("SINKS, HOLD AND RIPPLE FILTER (sized by simulation)")
    report.say(f"  {SINKS} unit sinks of {IU * 1e9:g} nA into {hold * 1e12:.2f} pF of hold and {filters * 1e12:.2f} pF "
               f"of filter: ENV falls {current / (hold + filters) * 1e-6:.2f} V/us into a pause (I/C)")
    report.say(f"  the sinks draw {current * 1e6:g} uA, over the envelope's {BUDGET * 1e6:g} uA line in the quiescent budget")
    report.add(Size("envelope", "follower sinks", "xms[0-9]+", SINKS, SINK, *SINK_UNIT, set_by="simulation",
                    runs=(SIX_SINKS,)))
    report.add(Size("envelope", "hold", "xce", 1, "cap_mim_m3_1", *HOLD, set_by="simulation", runs=(SIX_SINKS,)))
    for name, (role, w, l) in FILTER.items():
        runs = (RIPPLE_BLOCK, SMALLER_ENV_CAP) if name == "xcenv" else (SIX_SINKS,)
        report.add(Size("envelope", role, name, 1, "cap_mim_m3_1", w, l, set_by="simulation", runs=runs))
    for run in (LAG, STEP, RIPPLE, QUIESCENT):
        report.check(run)
    return report


if __name__ == "__main__":
    lookup.main(size)
