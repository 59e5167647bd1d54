import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import blocks, model, spice  # noqa: E402

# ngspice runs at once, and then model processes
WORKERS = 3


def cpu_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def main():
    env = spice.corner()
    workers = max(1, int(os.environ.get("MOISA_WORKERS", WORKERS)))
    start = time.monotonic()
    params, extras = blocks.measure(env, env["dir"] / "blocks", workers)
    measured = time.monotonic() - start
    spice_cpu = cpu_seconds(resource.RUSAGE_CHILDREN)
    # the measured blocks, so that a model sweep can rerun without the transistor runs
    with open(env["dir"] / "model_params.json", "w") as out:
        json.dump(params, out, indent=1, default=lambda value: getattr(value, "tolist", str)())

    # block figures first, so that a failing model still leaves them in the log
    for name, value in blocks.figures(params, extras).items():
        print("%s = %.6g" % (name, value))
    for name, value, basis in model.typed_values():
        print("typed_%s = %.6g" % (name, value))
        print("typed_%s basis: %s" % (name, basis))
    sys.stdout.flush()

    results = model.figures(params, plot_dir=str(env["dir"]), workers=workers)
    for name, value in results.items():
        print("%s = %.6g" % (name, value))

    # own threads and every child, ngspice and the model's worker processes alike
    total = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    print("blocks_wall_s = %.1f" % measured)
    print("model_wall_s = %.1f" % (wall - measured))
    print("spice_cpu_s = %.1f" % spice_cpu)
    print("cpu_s = %.1f" % total)
    print("wall_min = %.2f" % (wall / 60))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError, RuntimeError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
