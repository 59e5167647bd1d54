import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_measurements as measurements  # noqa: E402
from benches import model_scenarios as scenarios  # noqa: E402
from moisa import blocks, spice  # noqa: E402
from moisa.logic import KI_RESET, KP_RESET, N_RESET  # noqa: E402
from moisa.model import DIVIDE_RATIOS, PROP_REST, TYPED, check_parameters  # noqa: E402

# ngspice runs at once, and then model processes
WORKERS = 3


def typed_values():
    """name, value and basis of every typed input, for the bench log."""
    return [(name, entry.value, "%s, %s" % (entry.unit, entry.basis)) for name, entry in TYPED.items()]


# gain screen

def screen_job(arguments):
    params, n, kp, ki, cycles = arguments
    period = params["ref_period_s"]
    lost = {"bandwidth_hz": np.nan, "longest_run": cycles, "error_rms_s": np.inf}
    run = scenarios.preset_run(params, n, kp, ki, cycles, seed=scenarios.case_seed(4, kp, ki))
    if run is None:
        return lost
    x, signs, reference = run
    error = float(np.std(x - reference))
    frequencies = measurements.tones(period)
    gains = []
    for frequency in frequencies:
        amplitude = measurements.TONE_SHARE * error
        run = scenarios.preset_run(params, n, kp, ki, scenarios.TONE_SETTLE + measurements.SCREEN_TONE_CYCLES,
                                   seed=scenarios.case_seed(5, kp, ki), modulation=(amplitude, frequency))
        if run is None:
            return lost
        k = np.arange(scenarios.TONE_SETTLE, scenarios.TONE_SETTLE + measurements.SCREEN_TONE_CYCLES)
        modulation = amplitude * np.sin(2 * np.pi * frequency * k * period)
        gains.append(abs(measurements.lock_in(run[0][scenarios.TONE_SETTLE:], modulation, frequency, period)))
    return {
        "bandwidth_hz": measurements.corner_frequency(frequencies, gains),
        "longest_run": measurements.longest_run(signs),
        "error_rms_s": error,
    }


def screen_gains(params, n=N_RESET, cycles=scenarios.TRACK_CYCLES, candidates=None, pool=None):
    """Bandwidth, longest run and rms error of gain pairs, from TRACK alone at fixed gains."""
    params = check_parameters(params)
    if candidates is None:
        candidates = measurements.gain_candidates()
    jobs = [(params, n, kp, ki, cycles) for kp, ki in candidates]
    results = list(pool.map(screen_job, jobs)) if pool is not None else [screen_job(job) for job in jobs]
    return dict(zip(candidates, results))


def select_gains(params, pool=None):
    """choose_gains over the screen, with the reset gains screened first. Where they serve,
    no other pair can be chosen, so the rest of the screen is not run."""
    reset = (KP_RESET, KI_RESET)
    first = screen_gains(params, candidates=[reset])
    chosen, reset_serves = measurements.choose_gains(first)
    if reset_serves:
        return chosen, reset_serves
    others = [pair for pair in measurements.gain_candidates() if pair != reset]
    return measurements.choose_gains({**first, **screen_gains(params, candidates=others, pool=pool)})


# jobs of the pool

def workers():
    return max(1, min(3, int(os.environ.get("MOISA_WORKERS", "3"))))


def held_job(params, n, kp, ki):
    trace, _ = scenarios.tracking_run(params, n, kp, ki)
    return measurements.lock_drops(trace["lock"]), measurements.longest_run(trace["sign"])


def locked_job(params, kp, ki):
    """Jitter figures and the snapshot for the tones, of 1 ms of tracking at N_RESET."""
    trace, snapshot = scenarios.tracking_run(params, N_RESET, kp, ki)
    return measurements.jitter_figures(trace, params), snapshot


def tone_job(arguments):
    return abs(scenarios.tone_response(*arguments))


def tone_futures(snapshot, amplitude, pool):
    frequencies = measurements.tones(snapshot.plant.ref_period)
    return frequencies, [pool.submit(tone_job, (snapshot, f, amplitude)) for f in frequencies]


def figures(params, plot_dir=None, workers_count=None):
    """The model's figures at one corner, as a dict of name to value, and the plots if plot_dir
    is given. The parameters must carry the ring's measured temperature coefficient."""
    if "frequency_per_c" not in params:
        raise ValueError("parameters lack frequency_per_c, the ring's measured temperature coefficient")
    params = check_parameters(params)
    # the same loop with a detector that has no memory of its last decision
    plain = dict(params, detector_hysteresis_s=0.0)
    period = params["ref_period_s"]
    result = {}

    with ProcessPoolExecutor(max_workers=workers_count or workers()) as pool:
        chosen, reset_serves = select_gains(params, pool)
        kp, ki = chosen if chosen is not None else (KP_RESET, KI_RESET)
        result["kp"] = kp
        result["ki"] = ki
        result["reset_gains_serve"] = int(reset_serves)
        result["gains_found"] = int(chosen is not None)

        # longest runs first, so that the pool stays full to the end
        locked = {name: pool.submit(locked_job, case, kp, ki) for name, case in (("", params), ("plain", plain))}
        ramps = {rate: pool.submit(scenarios.ramp_run, params, N_RESET, kp, ki, rate)
                 for rate in scenarios.RAMP_RATES_C_PER_MS}
        ends = {n: pool.submit(held_job, params, n, kp, ki) for n in (DIVIDE_RATIOS[0], DIVIDE_RATIOS[-1])}
        relock_jobs = {(n, seed): pool.submit(scenarios.relock_cases, params, n, kp, ki, seed)
                       for n in DIVIDE_RATIOS for seed in range(scenarios.SWEEP_SEEDS)}
        startup_jobs = {(n, seed): pool.submit(scenarios.startup_cases, params, n, kp, ki, seed)
                        for n in DIVIDE_RATIOS for seed in range(scenarios.SWEEP_SEEDS)}

        jitters, tones = {}, {}
        for name, job in locked.items():
            jitters[name], snapshot = job.result()
            amplitude = measurements.TONE_SHARE * jitters[name]["error_rms_s"]
            tones[name] = (amplitude,) + tone_futures(snapshot, amplitude, pool)
        responses = {}
        for name, (amplitude, frequencies, jobs) in tones.items():
            gains = [job.result() for job in jobs]
            responses[name] = (amplitude, measurements.corner_frequency(frequencies, gains), gains)

        startup_cases = [(n, phase, seed, time) for (n, seed), job in startup_jobs.items()
                         for phase, time in job.result()]
        relock_cases = [(n, phase, drift, seed, time) for (n, seed), job in relock_jobs.items()
                        for drift, phase, time in job.result()]
        held = {n: job.result() for n, job in ends.items()}
        ramped = {rate: job.result() for rate, job in ramps.items()}

    startups = [case[-1] for case in startup_cases]
    relocks = [case[-1] for case in relock_cases]
    relock_pairs = [(case[2], case[-1]) for case in relock_cases]
    limit_us = scenarios.STARTUP_LIMIT * period * 1e6
    result["startup_lock_us"] = measurements.worst_us(startups, limit_us)
    worst = measurements.worst_case(startup_cases)
    result["startup_worst_n"], result["startup_worst_phase"], result["startup_worst_seed"] = worst[:3]
    result["startup_cases"] = len(startups)
    result["startup_misses"] = startups.count(None)
    relock_limit_us = scenarios.RELOCK_LIMIT * period * 1e6
    result["relock_us"] = measurements.worst_us(relocks, relock_limit_us)
    for name, chosen_sign in (("warm", 1), ("cool", -1), ("still", 0)):
        result["relock_%s_us" % name] = measurements.worst_us(
            [time for drift, time in relock_pairs if np.sign(drift) == chosen_sign], relock_limit_us)
    result["relock_cases"] = len(relocks)
    worst = measurements.worst_case(relock_cases)
    (result["relock_worst_n"], result["relock_worst_phase"], result["relock_worst_drift_c"],
     result["relock_worst_seed"]) = worst[:4]
    result["relock_misses"] = relocks.count(None)
    result["relock_over_1us"] = sum(time is None or time > 1e-6 for time in relocks)
    result["hold_us"] = scenarios.HOLD_CYCLES * period * 1e6
    result["hold_drift_c"] = scenarios.hold_drift_c(params)

    jitter = jitters[""]
    result["jitter_rms_ps"] = jitter["jitter_rms_s"] * 1e12
    for name, value in jitter["split_rms_s"].items():
        result["jitter_%s_ps" % name.replace(" and ", "_").replace(" ", "_")] = value * 1e12
    result["lock_drops"] = jitter["lock_drops"]
    result["longest_run"] = jitter["longest_run"]
    result["error_rms_ps"] = jitter["error_rms_s"] * 1e12

    for n, (drops, run) in held.items():
        result["lock_drops_n%d" % n], result["longest_run_n%d" % n] = drops, run
    result.update(ramped[scenarios.RAMP_C_PER_MS])
    for rate, ramp in ramped.items():
        result["ramp_drops_at_%d" % rate] = ramp["ramp_lock_drops"]
        result["ramp_start_err_at_%d" % rate] = ramp["ramp_start_err"]
    result["ramp_max_c_per_ms"] = measurements.largest_rate(ramped)

    amplitude, corner, gains = responses[""]
    result["bandwidth_mhz"] = corner / 1e6
    result["peaking_db"] = 20 * np.log10(max(gains))
    result["modulation_ps"] = amplitude * 1e12
    result["detector_noise_ps"] = params["detector_noise_s"] * 1e12
    result["detector_hysteresis_ps"] = params["detector_hysteresis_s"] * 1e12

    _, corner, gains = responses["plain"]
    result["jitter_rms_no_hysteresis_ps"] = jitters["plain"]["jitter_rms_s"] * 1e12
    result["peaking_no_hysteresis_db"] = 20 * np.log10(max(gains))
    result["bandwidth_no_hysteresis_mhz"] = corner / 1e6
    result["lock_drops_no_hysteresis"] = jitters["plain"]["lock_drops"]

    if plot_dir is not None:
        plot_startup(params, kp, ki, os.path.join(plot_dir, "model_startup.png"))
        measurements.plot_phase_noise(jitter, os.path.join(plot_dir, "model_phase_noise.png"))
    return result


def plot_startup(params, kp, ki, path, n=N_RESET):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace, cycles = scenarios.startup_trace(params, n, kp, ki)
    period = check_parameters(params)["ref_period_s"]
    time_us = np.arange(1, len(trace["fine"]) + 1) * period * 1e6
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(8, 7))
    axes[0].plot(time_us, trace["error"] * 1e12, ".", markersize=2)
    axes[0].set_ylabel("time error (ps)")
    axes[0].set_yscale("symlog", linthresh=10)
    axes[1].step(time_us, trace["fine"] + (trace["prop"] - PROP_REST), where="post", label="fine + prop - 3")
    axes[1].step(time_us, trace["coarse"] * 16, where="post", label="coarse x 16")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper right")
    axes[2].step(time_us, trace["lock"], where="post", label="lock")
    axes[2].step(time_us, trace["state"] / 7, where="post", label="state / 7")
    axes[2].set_ylabel("flag")
    axes[2].set_xlabel("time from reset release (us)")
    axes[2].legend(loc="center right")
    locked = "lock at %.3f us" % (cycles * period * 1e6) if cycles else "no lock"
    axes[0].set_title("model start-up, N = %d, KP %d, KI %d, corner %s: %s"
                      % (n, kp, ki, params.get("corner", "?"), locked))
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def cpu_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def print_model(params, folder, workers_count):
    for name, value, basis in typed_values():
        print("typed_%s = %.6g" % (name, value))
        print("typed_%s basis: %s" % (name, basis))
    sys.stdout.flush()

    results = figures(params, plot_dir=str(folder), workers_count=workers_count)
    for name, value in results.items():
        print("%s = %.6g" % (name, value))


def main(arguments):
    workers_count = max(1, int(os.environ.get("MOISA_WORKERS", WORKERS)))
    start = time.monotonic()
    if arguments.params:
        # the model alone on block values saved by an earlier run
        with open(arguments.params) as saved:
            params = json.load(saved)
        folder = Path(arguments.out or ".")
        folder.mkdir(parents=True, exist_ok=True)
        print_model(params, folder, workers_count)
        print("cpu_s = %.1f" % (cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN)))
        print("model_wall_s = %.1f" % (time.monotonic() - start))
        return

    env = spice.corner()
    params, extras = blocks.measure(env, env["dir"] / "blocks", workers_count)
    measured = time.monotonic() - start
    spice_cpu = cpu_seconds(resource.RUSAGE_CHILDREN)
    # the measured blocks, so that a model sweep can rerun without the transistor runs
    with open(env["dir"] / "model_params.json", "w") as out:
        json.dump(params, out, indent=1, default=lambda value: getattr(value, "tolist", str)())

    # block figures first, so that a failing model still leaves them in the log
    for name, value in blocks.figures(params, extras).items():
        print("%s = %.6g" % (name, value))
    print_model(params, env["dir"], workers_count)

    # own threads and every child, ngspice and the model's worker processes alike
    total = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    print("blocks_wall_s = %.1f" % measured)
    print("model_wall_s = %.1f" % (wall - measured))
    print("spice_cpu_s = %.1f" % spice_cpu)
    print("cpu_s = %.1f" % total)
    print("wall_min = %.2f" % (wall / 60))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="block values saved by a run (model_params.json); no transistor runs")
    parser.add_argument("--out", help="folder for the plots of a run on saved block values")
    try:
        main(parser.parse_args())
    except (spice.SimulationError, OSError, ValueError, RuntimeError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
