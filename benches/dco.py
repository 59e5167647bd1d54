import csv
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import dco, fold, spice  # noqa: E402

BANDS = range(dco.COARSE_UNITS + 1)
MSB_BAND = 30
MSB_CODES = range(30, 35)
MSB_STEP_PS = 1.0
MSB_PERIODS = 4
BAND_GROUP = 8
BAND_PERIODS = 1
RATIO_N = 24

# The taps isolate the ring from the divider and the prescaler, so their taps drive one kit
# inverter each, which halves the CPU of a run. make dco-checks compares this against the
# counters at every corner (load_error_fs, 3.9, -1.4 and -22.7 fs a period at tt, ss_hot and
# ff_cold).
COUNTERS = False

# At tt on a 0.5 ps step a band or fine change leaves single periods within 0.03 ps of their
# final value from 0.25 ns after it, while the start-up of a low band takes 1.5 ns to come
# within 0.1 ps. The start-up is common to the msb runs, so it cancels from their steps. A band
# end is one period: single periods scatter by about 0.2 ps at the 2 to 3 ps step, 0.1% of a
# band end and a few points of overlap, while the LSB and units that the model and the loop use
# come from their own runs at 1 ps.
LEAD_S = 1.7e-9
MSB_LEAD_S = 0.3e-9
SETTLE_S = 0.25e-9

# The tt fit runs fast at the low bands (0.93 of band 63 at tt), so runs are planned on a speed
# that falls with the coarse code and a short window is not run twice.
SPEED_PER_BAND = 0.001

# written-out and counter checks of make dco-checks
FOLD_CHECK = (0, 0)
FOLD_CHECK_PERIODS = 4
FOLD_CHECK_LEAD_S = 0.5e-9
LOAD_CHECK = [(band, fine) for band in (0, 31, 63) for fine in (0, dco.FINE_MAX)]

# band step for settling, one coarse unit switched off after the start-up has settled
STEP_FROM = (31, 30)
STEP_TO = (30, 30)
STEP_HOLD_S = 20e-9
STEP_AFTER_S = 80e-9
STARTUP_FINAL_S = 5e-9


def planning_speed(env):
    """Speed against the tt fit for planning a run, as a function of the setting."""
    speed = dco.SPEED.get(env.get("process", ""), 0.9)
    return lambda item: speed * (1.0 - SPEED_PER_BAND * item[0])


def at_frequency(rows, key, ghz):
    order = sorted(rows, key=lambda row: row["f_ghz"])
    return float(np.interp(ghz, [row["f_ghz"] for row in order], [row[key] for row in order]))


def plot(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    bands = list(range(len(table)))
    axes.plot(bands, [row[0] for row in table], ".-", markersize=3, label="fine 0")
    axes.plot(bands, [row[1] for row in table], ".-", markersize=3, label="fine %d" % dco.FINE_MAX)
    axes.axhspan(4.0, 7.0, color="0.9", zorder=0)
    axes.set_xlabel("coarse band")
    axes.set_ylabel("frequency after buffer (GHz)")
    axes.set_title("dco tuning, %s" % corner, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def settling(env, folder):
    """Start-up and band-step settling of the period at core_clk, and the drift from 5 to 30 ns
    after the step. Returns the figures and the rising edges."""
    stop = STEP_HOLD_S + STEP_AFTER_S
    edges, _, _, _ = dco.step_run(env, folder, [STEP_FROM, STEP_TO], [0.0, STEP_HOLD_S], stop)
    startup, _ = dco.settling(edges, 0.0, STEP_HOLD_S, final=STARTUP_FINAL_S)
    step, _ = dco.settling(edges, STEP_HOLD_S, stop)
    figures = {
        "settle_startup_ns": startup * 1e9,
        "settle_band_step_ns": step * 1e9,
        "drift_5_30ns_fs": dco.drift(edges, STEP_HOLD_S) * 1e15,
    }
    return figures, edges


def plot_settling(path, edges, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(5, 4.5), dpi=100)
    segments = ((axes[0], 0.0, STEP_HOLD_S, STARTUP_FINAL_S),
                (axes[1], STEP_HOLD_S, edges[-1], dco.SETTLE_FINAL_S))
    for axis, start, end, final in segments:
        middle, periods = dco.fitted_periods(edges[(edges > start) & (edges <= end)])
        settled = dco.mean_period(edges, end - final, end)
        axis.plot((middle - start) * 1e9, (periods - settled) * 1e15, linewidth=0.8)
        axis.axhspan(-1e15 * dco.SETTLE_TOLERANCE_S, 1e15 * dco.SETTLE_TOLERANCE_S, color="0.9", zorder=0)
        axis.set_ylabel("period - final (fs)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("dco settling, %s: start-up at %d/%d, then band %d to %d"
                      % (corner, STEP_FROM[0], STEP_FROM[1], STEP_FROM[0], STEP_TO[0]), fontsize=9)
    axes[0].set_xlabel("time after start (ns)")
    axes[1].set_xlabel("time after band step (ns)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def band_runs():
    """Settings of every band run, several bands a run with both ends of their fine range,
    slowest runs first so that the pool stays full."""
    groups = [list(BANDS)[start:start + BAND_GROUP] for start in range(0, len(BANDS), BAND_GROUP)]
    return [[(band, fine) for band in group for fine in (0, dco.FINE_MAX)] for group in reversed(groups)]


def folded_runs(env, folder, fold_settings, settings, folded, **options):
    """dco.run_settings through `settings` with the bank units folded as for a run through
    fold_settings (see fold.folded_dco)."""
    return folded.run(env, folder, "run", fold_settings,
                      lambda deck_env: dco.run_settings(deck_env, folder, settings, **options))


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "dco"
    folded = fold.Folded()
    speed = planning_speed(env)

    # the msb runs share one folding, so that their decks differ in the held levels alone
    msb_settings = [(MSB_BAND, code) for code in MSB_CODES]
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        band_jobs = [pool.submit(folded_runs, env, folder / ("bands%02d" % settings[0][0]), settings,
                                 settings, folded, periods=BAND_PERIODS, settle_s=SETTLE_S, lead_s=LEAD_S,
                                 counters=COUNTERS, speed=speed)
                     for settings in band_runs()]
        msb_jobs = [pool.submit(folded_runs, env, folder / ("msb%02d" % point[1]), msb_settings, [point],
                                folded, periods=MSB_PERIODS, step_ps=MSB_STEP_PS, lead_s=MSB_LEAD_S,
                                counters=COUNTERS, speed=speed)
                    for point in msb_settings]
        results = dco.gather(band_jobs + msb_jobs)

    msb_rows = [rows[0] for rows in results[len(band_jobs):]]
    band_rows = {}
    for rows in results[:len(band_jobs)]:
        for k in range(0, len(rows), 2):
            band_rows[rows[k]["coarse"]] = rows[k:k + 2]

    rows = [row for band in BANDS for row in band_rows[band]]
    table = [(band_rows[band][0]["f_ghz"], band_rows[band][1]["f_ghz"]) for band in BANDS]
    overlaps = dco.band_overlaps(table)
    ratios, msb_ratio, lsb = dco.msb_steps([row["period_ps"] for row in msb_rows])

    # lsb step in the band whose fine range holds 6 GHz, nearest its middle
    centre = min(BANDS, key=lambda band: abs(0.5 * sum(table[band]) - 6.0))
    span_ps = band_rows[centre][1]["period_ps"] - band_rows[centre][0]["period_ps"]
    lsb_fs = 1e3 * span_ps / dco.FINE_MAX

    with open(env["dir"] / "dco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_fine0_ghz", "f_fine1023_ghz", "overlap_next_pct",
                         "dco_mw", "duty_pct", "vring_v"])
        for band in BANDS:
            first = band_rows[band][0]
            writer.writerow([band, "%.5f" % table[band][0], "%.5f" % table[band][1],
                             "%.2f" % overlaps[band] if band < len(overlaps) else "",
                             "%.3f" % first["dco_mw"], "%.2f" % first["duty_pct"],
                             "%.4f" % first["vring"]])
    plot(env["dir"] / "dco_tuning.png", table, env["name"])

    steps = [(table[band][0] - table[band + 1][0]) / table[band][0] for band in BANDS[:-1]]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "f_low_ghz": table[-1][1],
        "f_high_ghz": table[0][0],
        "band_overlap_pct": min(overlaps),
        "band_overlap_worst_band": int(np.argmin(overlaps)),
        "coarse_step_max_pct": 100.0 * max(steps),
        "coarse_step_min_pct": 100.0 * min(steps),
        "msb_step_ratio_min": float(ratios.min()),
        "msb_step_ratio_max": float(ratios.max()),
        "msb_to_32lsb": msb_ratio,
        "lsb_step_fs": lsb_fs,
        "lsb_step_ps_per_ref": lsb_fs * RATIO_N / 1e3,
        "lsb_step_msb_band_fs": lsb * 1e3,
        "dco_power_6ghz_mw": at_frequency(rows, "dco_mw", 6.0),
        "dco_power_7ghz_mw": at_frequency(rows, "dco_mw", 7.0),
        "header_drop_pct": 100.0 * (1 - at_frequency(rows, "vring", 6.0) / env["vdd"]),
        "duty_4ghz_pct": at_frequency(rows, "duty_pct", 4.0),
        "duty_7ghz_pct": at_frequency(rows, "duty_pct", 7.0),
        "fold_retries": folded.retries,
        "cpu_s_per_point": children.ru_utime / (len(rows) + len(msb_rows)),
    }
    figures.update(cost(start))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def cost(start):
    """CPU seconds of the bench and its simulations, and its wall minutes since `start`."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return {"cpu_s": cpu, "wall_min": (time.monotonic() - start) / 60.0}


def main_settling():
    start = time.monotonic()
    env = spice.corner()
    figures, edges = settling(env, env["dir"] / "dco" / "step")
    plot_settling(env["dir"] / "dco_settling.png", edges, env["name"])
    figures.update(cost(start))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def checks(env, folder, folded):
    """Written-out against folded period at FOLD_CHECK (fs), and the largest change of a
    period at LOAD_CHECK when the counters take the place of the kit inverters (fs)."""
    check = dict(periods=FOLD_CHECK_PERIODS, lead_s=FOLD_CHECK_LEAD_S, counters=COUNTERS)
    speed = planning_speed(env)
    loads = dict(periods=BAND_PERIODS, settle_s=SETTLE_S, lead_s=LEAD_S, speed=speed)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        jobs = [pool.submit(dco.run_settings, env, folder / "check_written", [FOLD_CHECK], **check),
                pool.submit(folded_runs, env, folder / "check_folded", [FOLD_CHECK], [FOLD_CHECK], folded,
                            **check),
                pool.submit(folded_runs, env, folder / "load_counters", LOAD_CHECK, LOAD_CHECK, folded,
                            counters=True, **loads),
                pool.submit(folded_runs, env, folder / "load_inverters", LOAD_CHECK, LOAD_CHECK, folded,
                            counters=COUNTERS, **loads)]
        written, folded_check, counters, inverters = dco.gather(jobs)
    fold_error = folded_check[0]["period_ps"] - written[0]["period_ps"]
    load_errors = [light["period_ps"] - full["period_ps"] for full, light in zip(counters, inverters)]
    return {
        "fold_error_fs": 1e3 * fold_error,
        "fold_tolerance_fs": 1e15 * fold.TOLERANCE_S,
        "load_error_fs": 1e3 * max(load_errors, key=abs),
        "load_error_band": counters[int(np.argmax(np.abs(load_errors)))]["coarse"],
        "load_power_error_mw": max((light["dco_mw"] - full["dco_mw"] for full, light in zip(counters, inverters)),
                                   key=abs),
    }


def main_checks():
    start = time.monotonic()
    env = spice.corner()
    folded = fold.Folded()
    figures = checks(env, env["dir"] / "dco" / "checks", folded)
    figures["fold_retries"] = folded.retries
    figures.update(cost(start))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if not abs(figures["fold_error_fs"]) <= figures["fold_tolerance_fs"]:
        raise spice.SimulationError("the folded dco runs %.3f fs a period off the written-out one"
                                    % figures["fold_error_fs"])


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["settle"]:
            main_settling()
        elif sys.argv[1:] == ["checks"]:
            main_checks()
        elif sys.argv[1:]:
            raise ValueError("unknown arguments %s, the only ones are settle and checks" % " ".join(sys.argv[1:]))
        else:
            main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
