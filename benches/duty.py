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

# The step is plain, with no forced points: breakpoints every 2 ps made ngspice take about
# four steps between each pair. On the nominal 7 GHz decks a 1 ps step moved single periods'
# duty by under 0.005 points against 0.5 ps at tt and ss_hot, where 1.5 ps moved them by up to
# 0.015 and 2 ps by 0.03, enough to trip the drift check below. MOISA_WINDOW_STEP_PS can only
# ask for finer.
STEP_S = 1.0e-12

# The tap's self-bias settles with 0.35 to 0.5 ns. The nominal runs start each tap input near
# its settled level (START_OFFSET_V inside its ring node's start level), and the seeds start
# from the level of the last nominal run at that setting.
START_OFFSET_V = 0.045
SEARCH_SETTLE_S = 1.6e-9
SETTLE_S = 1.4e-9
PERIODS = 4
# The settle grows with rfac * cfac, which scale the tap's feedback resistor and coupling
# capacitor, and is never shorter than SETTLE_S: at ff_cold 1.01 ns left seed 2 drifting. A read counts as settled when the mean of its last two periods is within this of
# its first two. A run that is not is run once more from the tap levels its own read ended at,
# and a run that gives too few periods is run once more with twice the settle.
DRIFT_LIMIT_PCT = 0.02
FREQUENCY_MARGIN = 1.1
LONGER = 2.0
TAP_VECTORS = ["v(xdco.ring%d)" % k for k in range(3)] + ["v(xdco.xtap%d.sense)" % k for k in range(3)]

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


def deck(env, point, stop, step, tap_starts, taps=False):
    """Deck of one duty run at `point` until `stop` (s) on a plain `step` (s), saving core_clk
    and, with `taps`, the ring nodes and the tap inputs."""
    vectors = " ".join(["v(core_clk)"] + (TAP_VECTORS if taps else []))
    return (spice.deck_head("* duty at coarse %d fine %d prop %d" % dco.setting(point), env)
            # The divider and prescaler never reach the core clock and cost half the CPU, so
            # their taps drive one kit inverter each.
            + dco.load_chain(counters=False)
            + dco.code_drive(*point)
            + dco.start_conditions(vdd=env["vdd"], tap_starts=tap_starts)
            + ".options method=trap rshunt=1e8\n"
            + ".tran %gp %.6gn 0 %gp\n" % (step * 1e12, stop * 1e9, step * 1e12)
            + ".control\n"
            + "save %s\n" % vectors
            + "run\n"
            + "wrdata run.txt %s\n" % vectors
            + "echo moisa-done\n"
            + ".endc\n"
            + ".end\n")


def first_starts(vdd, offset=START_OFFSET_V):
    """Tap input start levels for a run with no settled run before it."""
    return [level * vdd + (offset if level == 0 else -offset) for level in dco.START_LEVELS]


def settled_starts(path, vdd):
    """Tap input start levels from the last whole ring period of a run that saved TAP_VECTORS.

    Each input follows its ring node through the coupling capacitor, so it starts at its mean
    in that period plus the coupling ratio (its swing over the node's) times the node's start
    level less the node's mean.
    """
    time_axis, columns = spice.read_wrdata(path, 1 + len(TAP_VECTORS))
    rings, senses = columns[1:4], columns[4:7]
    rises = measure.crossings(time_axis, rings[0], vdd / 2, "rise")
    if rises.size < 3:
        raise spice.SimulationError("%s: ring0 has %d rising edges, 3 needed" % (path, rises.size))
    inside = (time_axis >= rises[-2]) & (time_axis <= rises[-1])
    starts = []
    for level, ring_node, sense in zip(dco.START_LEVELS, rings, senses):
        span = time_axis[inside][-1] - time_axis[inside][0]
        ring_mean = np.trapezoid(ring_node[inside], time_axis[inside]) / span
        sense_mean = np.trapezoid(sense[inside], time_axis[inside]) / span
        swing = np.ptp(ring_node[inside])
        if not swing > 0.5 * vdd:
            raise spice.SimulationError("%s: the ring swings by %.3g V only" % (path, swing))
        coupling = np.ptp(sense[inside]) / swing
        starts.append(float(sense_mean + coupling * (level * vdd - ring_mean)))
    return starts


def read_duty(path, vdd, start, columns=1):
    """Frequency (GHz) of core_clk over its whole periods after `start`, mean duty (%) of its
    last PERIODS periods, and the drift over those (mean of the last two less the first two,
    in points)."""
    time_axis, (clock, *_) = spice.read_wrdata(path, columns)
    inside = time_axis >= start
    try:
        ghz = 1e-9 * measure.frequency(measure.crossings(time_axis[inside], clock[inside], vdd / 2))
        each = measure.duty(time_axis[inside], clock[inside], vdd / 2)
        if each.size < PERIODS:
            raise ValueError("%d whole periods after %g s, %d needed" % (each.size, start, PERIODS))
    except ValueError as error:
        raise spice.SimulationError("%s: %s" % (path, error)) from None
    read = 100.0 * each[-PERIODS:]
    half = PERIODS // 2
    return ghz, float(np.mean(read)), float(np.mean(read[-half:]) - np.mean(read[:half]))


def sample(env, folder, point, ghz, seed, folded, step, tap_starts, settle_s=None):
    """One run at `point`, expected near `ghz`, with the mismatch of `seed` (None for none),
    read after `settle_s` (by default SETTLE_S times rfac * cfac, at least SETTLE_S): a dict of f_ghz, duty_pct,
    drift_pct, read_from_s and reruns. A read that has not settled is run once more from the
    tap levels that its run ended at, and a read with too few periods once more with LONGER
    times the settle; if the second read fails too, SimulationError is raised."""
    point = dco.setting(point)[:2]
    columns = 1 + len(TAP_VECTORS)
    if settle_s is None:
        params = env.get("params", {})
        settle_s = SETTLE_S * max(1.0, params.get("rfac", 1.0) * params.get("cfac", 1.0))

    def run(deck_env, settle, starts):
        if seed is not None:
            text = mismatch.mismatched(Path(deck_env["netlist"]).read_text(), MISMATCHED, seed)
            Path(folder).mkdir(parents=True, exist_ok=True)
            netlist = Path(folder) / ("cells_seed%02d.spice" % seed)
            netlist.write_text(text)
            deck_env = dict(deck_env, netlist=str(netlist.resolve()))
        stop = settle + (PERIODS + 1) * FREQUENCY_MARGIN / (1e9 * ghz)
        spice.run(deck(deck_env, point, stop, step, starts, True), folder, "run", ["run.txt"])
        return read_duty(Path(folder) / "run.txt", env["vdd"], settle, columns)

    def attempt(settle, starts):
        try:
            return folded.run(env, folder, "run", [point], lambda deck_env: run(deck_env, settle, starts))
        except spice.SimulationError as error:
            # A folded deck stalled once at its first time point (seed 20 at tt, 7 GHz, with the
            # divider still in the deck), so such a run is repeated written out.
            if "timestep too small" not in str(error).lower():
                raise
            with folded.lock:
                folded.retries += 1
            return run(env, settle, starts)

    settle, starts, failure = settle_s, tap_starts, None
    for reruns in range(2):
        try:
            ghz_read, duty, drift = attempt(settle, starts)
        except spice.SimulationError as error:
            if "whole periods" not in str(error):
                raise
            failure = str(error)
            settle *= LONGER
            continue
        if abs(drift) <= DRIFT_LIMIT_PCT:
            return {"f_ghz": ghz_read, "duty_pct": duty, "drift_pct": drift, "read_from_s": settle,
                    "reruns": reruns}
        failure = "%s: the duty still moves by %.3f points over its read" % (folder, drift)
        starts = settled_starts(Path(folder) / "run.txt", env["vdd"])
    raise spice.SimulationError(failure)


def search(env, folder, target, folded, step):
    """Nominal runs towards `target` GHz: the point, the sample (see sample) of the last run,
    and the tap start levels that its settled read gives."""
    scale = dco.SPEED.get(env["process"], 0.9)
    point = setting_for(target, scale)
    starts = first_starts(env["vdd"])
    for attempt in range(SEARCH_RUNS):
        run_folder = Path(folder) / ("search%d" % attempt)
        result = sample(env, run_folder, point, fitted_ghz(point) * scale, None, folded, step, starts,
                        SEARCH_SETTLE_S)
        starts = settled_starts(run_folder / "run.txt", env["vdd"])
        scale = result["f_ghz"] / fitted_ghz(point)
        better = setting_for(target, scale)
        if abs(result["f_ghz"] - target) <= SEARCH_TOLERANCE * target or better == point:
            break
        if attempt < SEARCH_RUNS - 1:
            point = better
    return point, result, starts


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "duty"
    folded = fold.Folded()
    step = spice.window_step(STEP_S)

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        jobs = [pool.submit(search, env, folder / ("nominal_%dghz" % target), target, folded, step)
                for target in TARGETS_GHZ]
        nominal = dco.gather(jobs)
        jobs = [pool.submit(sample, env, folder / ("seed%02d_%dghz" % (seed, target)), point, found["f_ghz"],
                            seed, folded, step, starts)
                for target, (point, found, starts) in zip(TARGETS_GHZ, nominal) for seed in SEEDS]
        results = dco.gather(jobs)

    rows = []
    for index, result in enumerate(results):
        target = TARGETS_GHZ[index // len(SEEDS)]
        point = nominal[index // len(SEEDS)][0]
        rows.append({"target_ghz": target, "seed": SEEDS[index % len(SEEDS)], "coarse": point[0],
                     "fine": point[1], "f_ghz": result["f_ghz"], "duty_pct": result["duty_pct"],
                     "drift_pct": result["drift_pct"], "read_from_ns": result["read_from_s"] * 1e9,
                     "reruns": result["reruns"]})
    with open(env["dir"] / "duty_samples.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("%.4f" % value if isinstance(value, float) else value)
                             for key, value in row.items()})

    low, high = measure.extremes([row["duty_pct"] for row in rows])
    drifts = [abs(row["drift_pct"]) for row in rows] + [abs(found["drift_pct"]) for _, found, _ in nominal]
    figures = {}
    for target, (point, found, _) in zip(TARGETS_GHZ, nominal):
        name = "%dghz" % target
        figures["f_%s_ghz" % name] = found["f_ghz"]
        figures["coarse_%s" % name] = point[0]
        figures["fine_%s" % name] = point[1]
        figures["duty_nominal_%s_pct" % name] = found["duty_pct"]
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
        "window_step_ps": step * 1e12,
        "read_drift_max_pct": max(drifts),
        "read_from_max_ns": max(row["read_from_ns"] for row in rows),
        "reruns": sum(row["reruns"] for row in rows),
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
