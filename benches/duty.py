import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.dco import cost  # noqa: E402
from moisa import dco, fold, measure, mismatch, spice  # noqa: E402

TARGETS_GHZ = (4.0, 7.0)
SEEDS = range(1, 21)
MISMATCHED = {"xdco": "dco", "xmux": "clkmux", "xbuf": "outbuf"}

# The taps come within 0.05 points of their final duty about 1.4 ns after the start at tt, so
# the duty is read over the periods after that. A 1 ps window moved no sample at tt by more
# than 0.011 points against this 2 ps one, so MOISA_WINDOW_STEP_PS can only ask for finer.
SETTLE_S = 1.4e-9
PERIODS = 4
MAX_STEP_PS = 2.0
WINDOW_STEP_S = 2.0e-12

# settings are searched on the tt fit scaled by the corner's speed, then by measured runs
SEARCH_RUNS = 2
SEARCH_TOLERANCE = 0.01


def setting_for(ghz, scale=1.0):
    """(coarse, fine) whose fitted frequency, times `scale`, is nearest `ghz`."""
    total = dco.TOP_GHZ * scale / ghz - 1.0
    coarse = int(np.clip(np.floor(total / dco.COARSE_STEP), 0, dco.COARSE_UNITS))
    fine = int(np.clip(round((total - coarse * dco.COARSE_STEP) / dco.FINE_SPAN * dco.FINE_MAX),
                       0, dco.FINE_MAX))
    return coarse, fine


def fitted_ghz(point):
    return dco.guess_ghz(*point)


def deck(env, point, ghz, stop, window_step):
    period = 1e-9 / ghz
    step = min(MAX_STEP_PS, period * 1e12 / dco.STEPS_A_PERIOD)
    forced = spice.forced_points([(SETTLE_S, stop)], window_step, name="vduty_window")
    return (spice.deck_head("* duty at coarse %d fine %d prop %d" % dco.setting(point), env)
            # The divider and prescaler never reach the core clock and cost half the CPU, so
            # their taps drive one kit inverter each.
            + dco.load_chain(counters=False)
            + dco.code_drive(*point)
            + "\n".join(forced) + "\n"
            + dco.start_conditions(vdd=env["vdd"])
            + ".options method=trap rshunt=1e8\n"
            + ".tran %gp %.6gn 0 %gp\n" % (step, stop * 1e9, step)
            + ".control\n"
            + "save v(core_clk)\n"
            + "run\n"
            + "wrdata run.txt v(core_clk)\n"
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def read_duty(path, vdd, start):
    """Frequency (GHz) and mean duty (%) of core_clk over its whole periods after `start`."""
    time_axis, (clock,) = spice.read_wrdata(path, 1)
    inside = time_axis >= start
    try:
        ghz = 1e-9 * measure.frequency(measure.crossings(time_axis[inside], clock[inside], vdd / 2))
        duty = measure.mean_duty(time_axis[inside], clock[inside], vdd / 2, PERIODS)
    except ValueError as error:
        raise spice.SimulationError("%s: %s" % (path, error)) from None
    return ghz, 100.0 * duty


def sample(env, folder, point, ghz, seed, folded, window_step):
    """One run at `point`, expected near `ghz`, with the mismatch of `seed` (None for none):
    (GHz, duty %)."""
    point = dco.setting(point)[:2]
    stop = SETTLE_S + (PERIODS + 2.0) / (0.85e9 * ghz)

    def run(deck_env):
        if seed is not None:
            text = mismatch.mismatched(Path(deck_env["netlist"]).read_text(), MISMATCHED, seed)
            Path(folder).mkdir(parents=True, exist_ok=True)
            netlist = Path(folder) / ("cells_seed%02d.spice" % seed)
            netlist.write_text(text)
            deck_env = dict(deck_env, netlist=str(netlist.resolve()))
        spice.run(deck(deck_env, point, ghz, stop, window_step), folder, "run", ["run.txt"])
        return read_duty(Path(folder) / "run.txt", env["vdd"], SETTLE_S)

    try:
        return folded.run(env, folder, "run", [point], run)
    except spice.SimulationError as error:
        # A folded deck stalled once at its first time point (seed 20 at tt, 7 GHz, with the
        # divider still in the deck), so such a run is repeated written out.
        if "timestep too small" not in str(error).lower():
            raise
        with folded.lock:
            folded.retries += 1
        return run(env)


def search(env, folder, target, folded, window_step):
    """Nominal runs towards `target` GHz: (point, GHz, duty %) of the last."""
    scale = dco.SPEED.get(env["process"], 0.9)
    point = setting_for(target, scale)
    for attempt in range(SEARCH_RUNS):
        ghz, duty = sample(env, Path(folder) / ("search%d" % attempt), point, fitted_ghz(point) * scale,
                           None, folded, window_step)
        scale = ghz / fitted_ghz(point)
        better = setting_for(target, scale)
        if abs(ghz - target) <= SEARCH_TOLERANCE * target or better == point:
            break
        if attempt < SEARCH_RUNS - 1:
            point = better
    return point, ghz, duty


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "duty"
    folded = fold.Folded()
    window_step = spice.window_step(WINDOW_STEP_S)

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        jobs = [pool.submit(search, env, folder / ("nominal_%dghz" % target), target, folded, window_step)
                for target in TARGETS_GHZ]
        nominal = dco.gather(jobs)
        jobs = [pool.submit(sample, env, folder / ("seed%02d_%dghz" % (seed, target)), point, ghz, seed,
                            folded, window_step)
                for target, (point, ghz, _) in zip(TARGETS_GHZ, nominal) for seed in SEEDS]
        results = dco.gather(jobs)

    rows = []
    for index, (ghz, duty) in enumerate(results):
        target = TARGETS_GHZ[index // len(SEEDS)]
        point = nominal[index // len(SEEDS)][0]
        rows.append({"target_ghz": target, "seed": SEEDS[index % len(SEEDS)], "coarse": point[0],
                     "fine": point[1], "f_ghz": ghz, "duty_pct": duty})
    with open(env["dir"] / "duty_samples.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("%.4f" % value if isinstance(value, float) else value)
                             for key, value in row.items()})

    low, high = measure.extremes([row["duty_pct"] for row in rows])
    figures = {}
    for target, (point, ghz, duty) in zip(TARGETS_GHZ, nominal):
        name = "%dghz" % target
        figures["f_%s_ghz" % name] = ghz
        figures["coarse_%s" % name] = point[0]
        figures["fine_%s" % name] = point[1]
        figures["duty_nominal_%s_pct" % name] = duty
        spread = [row["duty_pct"] for row in rows if row["target_ghz"] == target]
        figures["duty_sigma_%s_pct" % name] = float(np.std(spread))
    figures.update({
        "duty_min_pct": rows[low]["duty_pct"],
        "duty_min_seed": rows[low]["seed"],
        "duty_min_ghz": rows[low]["f_ghz"],
        "duty_max_pct": rows[high]["duty_pct"],
        "duty_max_seed": rows[high]["seed"],
        "duty_max_ghz": rows[high]["f_ghz"],
        "duty_spread_pct": rows[high]["duty_pct"] - rows[low]["duty_pct"],
        "samples": len(rows),
        "window_step_ps": window_step * 1e12,
        "fold_retries": folded.retries,
    })
    figures.update(cost(start))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        if sys.argv[1:]:
            raise ValueError("the duty bench takes no arguments, got %s" % " ".join(sys.argv[1:]))
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print("duty bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
