import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import bias, fold, spice  # noqa: E402


def cost(start):
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return {"cpu_s": cpu, "wall_min": (time.monotonic() - start) / 60.0}


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "bias"
    count = spice.workers(2)
    netlist = Path(env["netlist"]).read_text()

    # settled vstarve, then the filter capacitor at that level
    level = bias.echoed(spice.run(bias.operating_deck(env), folder / "operating", "run"), "vstarve_v")
    words = bias.subckt_device(netlist, "bias", "Ncap")
    fins = bias.device_fins(words)
    log = spice.run(bias.capacitor_deck(env, level, words), folder / "capacitor", "run")
    leakage = abs(bias.echoed(log, "leakage_a"))
    capacitance = bias.echoed(log, "capacitance_f")

    # ring at about 6 GHz with vstarve from a source
    # The three ring decks fold their held bank units alike, so the few fs a period that
    # folding moves are common to them and leave the sensitivity alone.
    folded = fold.Folded()
    ring = bias.ring_sensitivity(env, folder / "ring", level, count, folded)
    window = bias.window_v(ring["per_volt"])

    # a resistor drawing the ring's mean current at its vring stands in for the ring
    load = ring["vring_v"] / ring["current_a"]
    runs = bias.startup(env, folder / "startup", window, load, count)
    worst = max(runs, key=lambda run: run["settle_s"])
    off, off_step = bias.shutdown(env, folder / "shutdown", load)

    figures = {
        "settle_ns": worst["settle_s"] * 1e9,
        "settle_early_bypass_ns": runs[0]["settle_s"] * 1e9,
        "settle_late_bypass_ns": runs[1]["settle_s"] * 1e9,
        "bypass_fall_ns": worst["bypass_fall_s"] * 1e9,
        "off_ns": off * 1e9,
        "off_step_ns": off_step * 1e9,
        "window_uv": window * 1e6,
        "bypass_step_mv": worst["step_v"] * 1e3,
        "vstarve_v": worst["vstarve_v"],
        "vstarve_op_v": level,
        "header_drop_pct": 100 * (1 - worst["vring_v"] / env["vdd"]),
        "sensitivity_pct_per_mv": 100 * ring["per_volt"] * 1e-3,
        "ring_ghz": ring["ghz"],
        "ring_coarse": ring["point"][0],
        "ring_fine": ring["point"][1],
        "ring_load_ohm": load,
        "leakage_ua": leakage * 1e6,
        "leakage_pa_per_fin": leakage / fins * 1e12,
        "capacitor_pf": capacitance * 1e12,
        "capacitor_af_per_fin": capacitance / fins * 1e18,
        "capacitor_fins": fins,
        "capacitor_um2": fins * bias.FIN_AREA_UM2,
        "bias_power_uw": worst["bias_current_a"] * env["vdd"] * 1e6,
        "ring_fold_retries": folded.retries,
    }
    figures.update(cost(start))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        if sys.argv[1:]:
            raise ValueError("the bias bench takes no arguments")
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print("bias bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
