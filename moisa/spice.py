import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


_slots = None


def limit_processes(count=None):
    """Let at most `count` ngspice runs of this process run at once, whichever thread starts
    them; None lifts the limit."""
    global _slots
    _slots = threading.BoundedSemaphore(count) if count else None


def corner():
    """Corner settings that signoff exports to a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
               if not os.environ.get(k)]
    if missing:
        raise SimulationError("not started by signoff: %s unset" % ", ".join(missing))
    env = os.environ
    params = {}
    for key, value in env.items():
        if key.startswith("SIGNOFF_") and key[8:].lower() in ("rfac", "cfac", "cwire"):
            params[key[8:].lower()] = float(value)
    return {
        "name": env["SIGNOFF_CORNER"],
        "process": env.get("SIGNOFF_PROCESS", ""),
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "dir": Path(env.get("SIGNOFF_DIR", ".")),
        "params": params,
    }


def workers(default=3):
    # corners run side by side, so each bench takes a share of the cores
    count = os.environ.get("MOISA_WORKERS")
    if count:
        return max(1, int(count))
    return max(1, min(default, (os.cpu_count() or 2) // 3))


def deck_head(title, env):
    return "%s\n.include %s\n.include %s\n" % (title, env["header"], env["netlist"])


def pwl_levels(steps, stop, edge=20e-12):
    """PWL through (time, 0 or 1) steps with edges of the given width, starting low."""
    points, level = ["0 0"], 0
    for time, new in sorted(steps):
        if new != level:
            points += ["%.12g %s" % (time - edge / 2, "{vdd}" if level else "0"),
                       "%.12g %s" % (time + edge / 2, "{vdd}" if new else "0")]
            level = new
    points.append("%.12g %s" % (stop, "{vdd}" if level else "0"))
    return "pwl(%s)" % " ".join(points)


# d_cosim prints these and then runs on with the logic's outputs at their preset levels
_NO_LOGIC = re.compile(r"(unable to open input file|mismatched xspice/co-simulator)", re.IGNORECASE)

_FATAL = re.compile(r"(error|aborted|timestep too small|singular matrix|"
                    r"simulation interrupted|could not find|unknown (model|subckt))",
                    re.IGNORECASE)


def check_log(log, returncode, deck_path, done_marker="moisa-done", resumed=False):
    """Raise SimulationError unless an ngspice log shows a whole, clean run.

    With resumed, the deck pauses on its own stop conditions and resumes, and ngspice reports
    each later pause as a bare "simulation interrupted".
    """
    unloaded = [line.strip() for line in log.splitlines() if _NO_LOGIC.search(line)]
    if unloaded:
        raise SimulationError("%s ran without its co-simulated logic: %s"
                              % (deck_path, "; ".join(unloaded[:2])))
    # the echoed title is the deck's own text, not a message; a run that a `stop when`
    # condition ended says so on the line before its interruption
    lines = log.splitlines()
    stopped = {index + step for index, line in enumerate(lines) if "condition met: stop" in line
               for step in range(1, 5)}
    paused = ("run simulation interrupted", "simulation interrupted") if resumed else ("run simulation interrupted",)
    bad = [line for index, line in enumerate(lines)
           if _FATAL.search(line) and "warning" not in line.lower()
           and not line.startswith("Circuit:")
           and not (index in stopped and line.strip() in paused)]
    if returncode != 0 or bad or done_marker not in log:
        raise SimulationError("%s failed (exit %d): %s" % (
            deck_path, returncode, "; ".join(bad[:3]) or "no end marker"))


def run(deck, folder, name, outputs=(), done_marker="moisa-done", nice=0, resumed=False):
    """Run one ngspice deck in batch mode, single-threaded, and check its log.

    The deck must echo done_marker after its analyses; ngspice can exit 0 after an
    aborted transient, so a missing marker is a failure. nice lowers the run's scheduling
    priority, for a run off a bench's longest chain; it changes no result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / (name + ".sp")
    log_path = folder / (name + ".log")
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    slots = _slots
    if slots is not None:
        slots.acquire()
    try:
        with open(log_path, "w") as log:
            command = ["ngspice", "-b", deck_path.name]
            if nice:
                command = ["nice", "-n", str(int(nice))] + command
            proc = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
    finally:
        if slots is not None:
            slots.release()
    text = log_path.read_text(errors="replace")
    # the run's own CPU, for the benches' cost tables
    with open(log_path, "a") as log:
        log.write("moisa-cpu-s = %.1f\n" % (usage.ru_utime + usage.ru_stime))
    check_log(text, proc.returncode, deck_path, done_marker, resumed)
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError("%s wrote no %s" % (deck_path, output))
    return text


def measures(log):
    """Values of .meas lines as a dict; a failed measure is left out."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?:\s|$)",
                         line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors that share one time axis."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError("%s has %d columns, expected %d" % (path, data.shape[1], 2 * columns))
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def run_many(jobs, count=None, nice=0):
    """Run (deck, folder, name, outputs) jobs in parallel; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run, *job, nice=nice) for job in jobs]
        return [future.result() for future in futures]


def forced_points(windows, step=0.5e-12, name="vwindow"):
    """Source lines whose corners put a time point every `step` inside each (start, end) window.

    Each PWL corner is a breakpoint, so ngspice steps no wider than `step` there while the
    deck's own maximum step holds elsewhere.
    """
    spans = []
    for start, end in sorted((float(a), float(b)) for a, b in windows):
        if end <= start:
            raise ValueError("window (%g, %g) is empty" % (start, end))
        if spans and start <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], end)
        else:
            spans.append([start, end])
    if not spans:
        raise ValueError("no window to force")
    points = []
    for start, end in spans:
        count = int(np.ceil((end - start) / step - 1e-9))
        points += [start + (end - start) * k / count for k in range(count + 1)]
    corners = " ".join("%.4fp %s" % (t * 1e12, "1m" if k % 2 else "0")
                       for k, t in enumerate(points))
    return ["%s %s_node 0 pwl(0 0 %s)" % (name, name, corners) if points[0] > 0 else
            "%s %s_node 0 pwl(%s)" % (name, name, corners),
            "r%s %s_node 0 1g" % (name[1:], name)]


def window_step(default=0.5e-12):
    """Step of the forced time points over each compare, in s.

    MOISA_WINDOW_STEP_PS may only make it finer, for a run that checks the benches' figures
    against a halved step.
    """
    value = os.environ.get("MOISA_WINDOW_STEP_PS")
    if not value:
        return default
    try:
        step = float(value) * 1e-12
    except ValueError:
        raise SimulationError("MOISA_WINDOW_STEP_PS = %s is not a number" % value) from None
    if not 0 < step <= default:
        raise SimulationError("MOISA_WINDOW_STEP_PS = %s is not above 0 and at most %g ps"
                              % (value, default * 1e12))
    return step
