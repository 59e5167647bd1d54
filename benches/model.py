import json
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import blocks, model, spice  # noqa: E402


def main():
    env = spice.corner()
    start = time.monotonic()
    params, extras = blocks.measure(env, env["dir"] / "blocks", spice.workers())
    measured = time.monotonic() - start
    # the measured blocks, so that a model sweep can rerun without the transistor runs
    with open(env["dir"] / "model_params.json", "w") as out:
        json.dump(params, out, indent=1, default=lambda value: getattr(value, "tolist", str)())

    # block figures first, so that a failing model still leaves them in the log
    for name, value in blocks.figures(params, extras).items():
        print("%s = %.6g" % (name, value))
    sys.stdout.flush()

    results = model.figures(params, plot_dir=str(env["dir"]))
    for name, value in results.items():
        print("%s = %.6g" % (name, value))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("blocks_wall_s = %.1f" % measured)
    print("model_wall_s = %.1f" % (time.monotonic() - start - measured))
    print("spice_cpu_s = %.1f" % (children.ru_utime + children.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError, RuntimeError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
