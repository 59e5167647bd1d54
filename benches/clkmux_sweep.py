from pathlib import Path

import numpy as np

from benches import clkmux
from moisa import fold, spice
from moisa.measure import shortest_phase_pct

DCO_GHZ = 7.0
SPAN = 100e-12
STEP = 5e-12
# The leg passes the reference from its edge at 4.5 ns, which stops high at 8.5 ns or low at
# 10.5 ns, and force_dco rises once the high one has outlived the close timer.
FORCE = 13.5e-9
AFTER = 3e-9
EDGES = {"low": 6, "high": 5}
# A phase that ends before the reference's last edge would be weighed against a period that
# spans the stop, so each run is judged from just before that edge.
JUDGE_LEAD = 0.1e-9
LEVELS = ("low", "high")


def offsets():
    count = int(round(SPAN / STEP))
    return [k * STEP for k in range(-count, count + 1)]


def reference(level, offset, stop):
    """Reference that stops at `level` and returns with its first edge `offset` after force_dco."""
    steps = [(clkmux.REF_START + k * clkmux.REF_PERIOD / 2, 1 - k % 2) for k in range(EDGES[level])]
    back = FORCE + offset
    edge = 0 if level == "high" else 1
    while back < stop:
        steps.append((back, edge))
        back += clkmux.REF_PERIOD / 2
        edge = 1 - edge
    return clkmux.levels(steps, stop)


def jobs(env, shape, folder, label):
    stop = FORCE + AFTER
    sel = clkmux.levels([(0.2e-9, 1)], stop)
    force = clkmux.levels([(FORCE, 1)], stop)
    result = []
    for level in LEVELS:
        for offset in offsets():
            name = "%s_%s_%+04.0f" % (label, level, offset * 1e12)
            text = clkmux.deck(env, name, shape, 1e-9 / DCO_GHZ, reference(level, offset, stop),
                               sel, force, stop, name)
            result.append(((label, level, offset), (text, folder, name, [name])))
    return result


def with_cell(env, cell_path, folder):
    """A copy of env whose netlist has the multiplexer of cell_path in place of its own."""
    text = Path(env["netlist"]).read_text()
    cell = Path(cell_path).read_text()
    if ".subckt clkmux " not in cell.lower():
        raise spice.SimulationError("%s holds no clkmux subcircuit" % cell_path)
    path = Path(folder).resolve() / "cells_before.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(fold.without_subckt(text, "clkmux") + cell)
    return dict(env, netlist=str(path))


def judged_from(level):
    return clkmux.REF_START + (EDGES[level] - 1) * clkmux.REF_PERIOD / 2 - JUDGE_LEAD


def run(env, shape, before_path):
    """Shortest output phase (%) at each returning edge, before and after, as {(label, level, offset)}."""
    folder = env["dir"] / "clkmux_sweep"
    planned = (jobs(with_cell(env, before_path, folder), shape, folder, "before")
               + jobs(env, shape, folder, "after"))
    spice.run_many([job for _, job in planned], count=spice.workers(2))
    return analyse(folder, env["vdd"], [(key, name) for key, (_, _, name, _) in planned])


def analyse(folder, vdd, runs):
    """Shortest output phase (%) of each ((label, level, offset), name) run in folder."""
    phases = {}
    for key, name in runs:
        time, (_, _, out) = spice.read_wrdata(Path(folder) / name, 3)
        keep = time >= judged_from(key[1])
        phases[key] = shortest_phase_pct(time[keep], out[keep], vdd / 2)
    return phases


def table(phases):
    """Text table of the shortest phase (%) by offset, one column a cell and stopped level."""
    columns = [(label, level) for label in ("before", "after") for level in LEVELS]
    missing = [(label, level, offset) for label, level in columns for offset in offsets()
               if (label, level, offset) not in phases]
    if missing:
        raise ValueError("no result at %s" % (missing[:3],))
    lines = ["edge after force_dco (ps)  " + "  ".join("%s, %s" % column for column in columns)]
    for offset in offsets():
        lines.append("%+5.0f  " % (offset * 1e12) + "  ".join(
            "%5.1f" % phases[column + (offset,)] for column in columns))
    lines.append("worst  " + "  ".join(
        "%5.1f" % min(phases[column + (offset,)] for offset in offsets()) for column in columns))
    return "\n".join(lines) + "\n"


def worst(phases, label):
    values = [value for (name, _, _), value in phases.items() if name == label]
    if not values:
        raise ValueError("no result for %s" % label)
    return float(np.min(values))
