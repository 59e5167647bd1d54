import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model  # noqa: E402
from benches import model_scenarios as scenarios  # noqa: E402
from moisa import dco, lockcodes, spice  # noqa: E402
from moisa.logic import KI_RESET, KP_RESET, N_RESET  # noqa: E402
from moisa.model import BANDS, TYPED  # noqa: E402

REF_PERIOD = 4e-9
# the plan's budget for the ring, typed because this bench runs no noise analysis
RING_WHITE_DBC = -91.0
# the fine runs sit this far either side of the band's middle, the loop bench's span
SPAN = 16
MIDDLE = 511.5
SETTLE_PERIODS = 20
READ_PERIODS = 16


def parameters(env, units, n=N_RESET):
    """Model parameters of one band around the measured fine LSB and proportional unit.

    Every band row is the measured band with the target at its middle code, so the model's
    lock codes land there whatever code the oscillator needed. The ring's noise and the
    detector take typed values, and the restart has no delay.
    """
    lsb_s = units["lsb_fs"] * 1e-15
    prop = units["prop_to_lsb"]
    if not (np.isfinite(lsb_s) and lsb_s > 0 and np.isfinite(prop) and prop > 0):
        raise ValueError("the fine LSB (%r fs) and the proportional unit (%r LSB) must be positive"
                         % (units["lsb_fs"], prop))
    start = REF_PERIOD / n - MIDDLE * lsb_s
    if not start > 0:
        raise ValueError("a fine LSB of %r fs puts fine 0 at a non-positive period" % units["lsb_fs"])
    return {
        "corner": env["name"],
        "vdd": env["vdd"],
        "temp": env["temp"],
        "ref_period_s": REF_PERIOD,
        "band_period_s": [(start, start + dco.FINE_MAX * lsb_s)] * BANDS,
        "msb_to_32lsb": 1.0,
        "prop_to_lsb": prop,
        "detector_offset_s": 0.0,
        "detector_hysteresis_s": 0.0,
        "detector_noise_s": TYPED["detector_noise_s"].value,
        "restart_delay_s": (0.0, 0.0),
        "ring_white_dbc": RING_WHITE_DBC,
        "ring_flicker_corner_hz": 0.0,
        "reference_floor_dbc": TYPED["reference_floor_dbc"].value,
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "kick"
    count = spice.workers()

    # band sketch, then the fine LSB and the proportional unit at the band's middle
    band = lockcodes.guess_band(env, folder, N_RESET, count)
    units = lockcodes.units(env, folder, N_RESET, band, dco.FINE_MAX // 2, count, span=SPAN,
                            settle=SETTLE_PERIODS, periods=READ_PERIODS)
    params = parameters(env, units)

    # the reset gains in TRACK, as the model bench's gain screen runs them
    result = model.screen_job((params, N_RESET, KP_RESET, KI_RESET, scenarios.TRACK_CYCLES))
    if not np.isfinite(result["bandwidth_hz"]):
        raise spice.SimulationError("the model left TRACK at the measured units")

    figures = {
        "band": band,
        "fine_exact": units["fine_exact"],
        "lsb_fs": units["lsb_fs"],
        "lsb_ps_per_ref": units["lsb_ps_per_ref"],
        "prop_to_lsb": units["prop_to_lsb"],
        "kp": KP_RESET,
        "ki": KI_RESET,
        "ring_white_dbc_typed": RING_WHITE_DBC,
        "error_rms_ps": result["error_rms_s"] * 1e12,
        "longest_run": result["longest_run"],
        "bandwidth_mhz": result["bandwidth_hz"] / 1e6,
        "cpu_s": cpu_seconds(),
        "wall_min": (time.monotonic() - start) / 60,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError) as error:
        print("kick bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
