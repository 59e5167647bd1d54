import csv
import sys
from pathlib import Path

LIMITS_PCT = (46.0, 54.0)


def read_samples(path):
    """(target GHz, seed): duty % of a duty bench's duty_samples.csv."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError("%s holds no samples" % path)
    try:
        return {(float(row["target_ghz"]), int(row["seed"])): float(row["duty_pct"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise ValueError("%s has a garbled row" % path) from None


def compare(step, half):
    """Largest change of a sample's duty from `step` to `half` (points), with its key, and the
    tenth of the smaller margin of the two runs' extreme duties to the limits (points)."""
    if set(step) != set(half):
        raise ValueError("the two runs hold different samples")
    key = max(step, key=lambda name: abs(half[name] - step[name]))
    values = list(step.values()) + list(half.values())
    margin = min(min(values) - LIMITS_PCT[0], LIMITS_PCT[1] - max(values))
    return half[key] - step[key], key, 0.1 * margin


def main(folder, corners):
    for corner in corners:
        paths = [Path(folder) / corner / run / "spec" / "duty" / corner / "duty_samples.csv"
                 for run in ("step", "half")]
        step, half = (read_samples(path) for path in paths)
        change, (ghz, seed), tenth = compare(step, half)
        print("%s: largest change %+.4f points (seed %d, %.1f GHz), a tenth of the margin %.3f points, %s"
              % (corner, change, seed, ghz, tenth, "within" if abs(change) < tenth else "NOT within"))
        if not abs(change) < tenth:
            raise SystemExit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2:])
    except (OSError, ValueError) as error:
        print("duty halving failed: %s" % error, file=sys.stderr)
        sys.exit(1)
