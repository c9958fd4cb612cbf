import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from circlet import edges  # noqa: E402
from circlet.cycles import MeasurementError  # noqa: E402
from circlet.waveform import WaveformError, read  # noqa: E402

START = 5e-6


def env_step(path):
    """Smallest drop of ENV over the dips of the carrier envelope, in mV."""
    wave = read(path, ["v(la)", "v(env)"])
    time = wave["time"]
    envelope = edges.envelope_edges(time, wave["v(la)"], START)
    return float(edges.dip_steps(time, wave["v(env)"], envelope).min() * 1e3)


if __name__ == "__main__":
    try:
        step = env_step(sys.argv[1])
    except (WaveformError, MeasurementError) as error:
        print(f"env_step: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"env_step_mv = {step:.6g}")
