import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import detector, spice

# The trips feed the model, whose near-trip compare at tt came 11 fs from the falling trip
# (design review, finding 52), so that is the margin a method change must stay well inside.
TRIP_MARGIN_PS = 0.011
HALVING_FIGURES = ("detector_trip_after_up_ps", "detector_trip_after_dn_ps", "detector_offset_ps",
                   "detector_hysteresis_ps", "detector_resolution_ps", "detector_window_step_ps",
                   "detector_runs_cpu_s")


def log_cpu(folder):
    """CPU seconds of every ngspice run under folder, from the lines that spice.run appends."""
    total, count = 0.0, 0
    for log in sorted(Path(folder).rglob("*.log")):
        values = re.findall(r"^moisa-cpu-s = ([0-9.]+)$", log.read_text(errors="replace"), re.MULTILINE)
        if len(values) != 1:
            raise spice.SimulationError("%s holds %d cpu lines" % (log, len(values)))
        total += float(values[0])
        count += 1
    return total, count


def figures(path):
    """Figures printed by one run of this bench, from its command log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(detector_\w+) = ([-+]?[0-9.]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in HALVING_FIGURES if name not in values]
    if missing:
        raise spice.SimulationError("%s lacks %s" % (path, ", ".join(missing)))
    return values


def halving(coarse_log, fine_log):
    """Record of the trips at the forced step and at half of it; False when a trip moved by a
    tenth of TRIP_MARGIN_PS or more."""
    coarse, fine = figures(coarse_log), figures(fine_log)
    lines = ["| figure | %.2f ps step | %.2f ps step | move |" % (coarse["detector_window_step_ps"],
                                                                 fine["detector_window_step_ps"]),
             "|---|---|---|---|"]
    for name in HALVING_FIGURES:
        lines.append("| %s | %.4f | %.4f | %.4f |" % (name, coarse[name], fine[name], fine[name] - coarse[name]))
    moves = [abs(fine[name] - coarse[name]) for name in HALVING_FIGURES[:2]]
    bound = max(moves) + 0.5 * (coarse["detector_resolution_ps"] + fine["detector_resolution_ps"])
    passed = max(moves) < TRIP_MARGIN_PS / 10
    lines += ["",
              "largest trip move %.4f ps, %.0f%% of the %.3f ps margin; with both brackets at most %.4f ps"
              % (max(moves), 100 * max(moves) / TRIP_MARGIN_PS, TRIP_MARGIN_PS, bound),
              "within a tenth of the margin: %s" % ("yes" if passed else "no")]
    return "\n".join(lines), passed


def main():
    start = time.monotonic()
    env = spice.corner()
    folder = env["dir"] / "detector"
    step = spice.window_step(detector.WINDOW_STEP)
    trip = detector.characterise(env, folder, step=step)
    runs_cpu, runs = log_cpu(folder)
    print("detector_offset_ps = %.4f" % (trip.offset * 1e12))
    print("detector_hysteresis_ps = %.4f" % (trip.hysteresis * 1e12))
    print("detector_trip_after_up_ps = %.4f" % (trip.after_up * 1e12))
    print("detector_trip_after_dn_ps = %.4f" % (trip.after_dn * 1e12))
    print("detector_resolution_ps = %.4f" % (trip.resolution * 1e12))
    print("detector_sweep_step_ps = %.4f" % (trip.step * 1e12))
    print("detector_scatter_ps = %.4f" % (trip.scatter * 1e12))
    print("detector_window_step_ps = %.4f" % (trip.window_step * 1e12))
    print("detector_runs = %d" % runs)
    print("detector_runs_cpu_s = %.1f" % runs_cpu)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print("cpu_s = %.1f" % sum(item.ru_utime + item.ru_stime for item in usage))
    print("wall_min = %.2f" % ((time.monotonic() - start) / 60))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["halving"]:
            record, passed = halving(*sys.argv[2:4])
            print(record)
            sys.exit(0 if passed else 1)
        main()
    except (spice.SimulationError, ValueError) as error:
        print("detector bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
