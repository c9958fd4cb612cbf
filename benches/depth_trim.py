import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from circlet import benches, spice  # noqa: E402

DECK = ROOT / "benches" / "backscatter.spice"
INCLUDED = [ROOT / "circuits" / "frontend.spice", ROOT / "benches" / "field.spice", ROOT / "benches" / "reader.spice",
            ROOT / "benches" / "loads.spice"]
INSTANCE = re.compile(r"^xdut LA 0 VDD LM (\S+) (\S+) DEMOD CLK frontend$", re.MULTILINE)
START = 20e-6

# TRIM CODES
# LMT0 and LMT1 of each code, tied to VSS (0) or to the rail
CODES = [("0", "0"), ("VDD", "0"), ("0", "VDD"), ("VDD", "VDD")]

# RAIL PRESETS
# The deck presets the rail for code 0 at 0.7 V drive. The deeper codes settle lower, so each starts
# from its own preset there; other drives keep the deck's.
PRESETS = {0.7: {1: 0.89, 2: 0.875, 3: 0.86}}
PRESET = re.compile(r"^\.ic v\(VDD\)=\S+$", re.MULTILINE)

# Four codes run at once; DEPTH_TRIM_JOBS lowers that where cores are shared.
JOBS = int(os.environ.get("DEPTH_TRIM_JOBS", "4"))


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VPK"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"depth_trim: {' '.join(missing)} not set; run through signoff with vpk in the row's at")
    return {name: os.environ[name] for name in names}


def deck(env, code):
    """The backscatter deck with the trim pins tied for code and the signoff netlists in place of its includes."""
    text = DECK.read_text()
    if len(INSTANCE.findall(text)) != 1:
        sys.exit(f"depth_trim: {DECK} has no single frontend instance to set the trim code on")
    lmt0, lmt1 = CODES[code]
    text = INSTANCE.sub(f"xdut LA 0 VDD LM {lmt0} {lmt1} DEMOD CLK frontend", text)
    preset = PRESETS.get(float(env["SIGNOFF_VPK"]), {}).get(code)
    if preset is not None:
        if len(PRESET.findall(text)) != 1:
            sys.exit(f"depth_trim: {DECK} has no single rail preset to change")
        text = PRESET.sub(f".ic v(VDD)={preset}", text)
    body = [line for line in text.splitlines()[1:]
            if not line.lower().startswith(".include ")]
    body = [f".param vpk = {env['SIGNOFF_VPK']}" if line.startswith(".param vpk") else line for line in body]
    body = [line.replace("backscatter.dat", f"code_{code}.dat") for line in body]
    lines = [f"depth_trim: backscatter at trim code {code}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", *(f".include {path}" for path in INCLUDED), *body]
    path = Path(env["SIGNOFF_DIR"]) / f"code_{code}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path):
    """Run one deck; its waveform if ngspice ran cleanly, else None."""
    try:
        spice.run(path)
    except spice.SpiceError as error:
        sys.stderr.write(f"depth_trim: ngspice failed on {error.deck}\n{error.tail}")
        return None
    return path.with_suffix(".dat")


def main():
    env = environment()
    with ThreadPoolExecutor(JOBS) as pool:
        waves = list(pool.map(simulate, [deck(env, code) for code in range(len(CODES))]))
    figures = benches.depth_trim(waves, START)
    for line in figures.lines():
        print(line)
    for failure in figures.failures:
        print(f"depth_trim: {failure}", file=sys.stderr)
    if figures.failures or None in waves:
        sys.exit(1)


if __name__ == "__main__":
    main()
