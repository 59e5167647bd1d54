import os
import resource
import sys
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moisa import ringclock, spice
from moisa.measure import crossings, duty, shortest_phase_pct

REF_PERIOD = 4e-9
REF_START = 0.5e-9
EDGE = 20e-12
SETTLE = 3e-9
SUPPLY_UP = 100e-12
POWERUP_PERIODS = 8
POWERUP_STOP = 8e-9
DCO_DELAY = 0.13e-9
TOP_MARGIN = 1.05

# reference synchroniser left in the state that enables the reference leg, with the
# oscillator leg off, as a supply ramp can leave it when no reference edge follows.
# the dynamic nodes have almost no dc path, so the operating point at ff_cold needs a shunt.
PRESET = (".ic v(xmux.ref_s)=0 v(xmux.dx)=%(vdd)g v(xmux.dy)=0 v(xmux.en_ref)=%(vdd)g"
          " v(xmux.en_dco)=0\n.options rshunt=1e8\n")


def levels(steps, stop, start=0):
    """PWL with 20 ps edges through (time, level) steps from the start level."""
    level = start
    points = ["0 %s" % ("{vdd}" if level else "0")]
    for time, new in steps:
        if new != level:
            points += ["%.6g %s" % (time - EDGE / 2, "{vdd}" if level else "0"),
                       "%.6g %s" % (time + EDGE / 2, "{vdd}" if new else "0")]
            level = new
    points.append("%.6g %s" % (stop, "{vdd}" if level else "0"))
    return "pwl(%s)" % " ".join(points)


def reference(stop, gap=None):
    """Reference clock, optionally stopped at its level over gap = (start, end, level)."""
    if gap == "absent":
        return levels([], stop)
    steps, time = [], REF_START
    while time < stop:
        for edge, level in ((time, 1), (time + REF_PERIOD / 2, 0)):
            if edge >= stop or gap and gap[0] <= edge < gap[1]:
                continue
            steps.append((edge, level))
        time += REF_PERIOD
    if gap:
        steps.append((gap[0], gap[2]))
        steps.sort()
    return levels(steps, stop)


def deck(env, title, shape, dco_period, ref, sel, force, stop, data, preset=False):
    if preset:
        supply = "Vdd vdd 0 {vdd}\n" + PRESET % {"vdd": env["vdd"]}
    else:
        supply = "Vdd vdd 0 pwl(0 0 %.6g {vdd})\n" % SUPPLY_UP
    return spice.deck_head("* clkmux and outbuf bench, " + title, env) + """
.subckt driver vdd vss in out
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nmn1 mid in vss vss nmos_rvt l=20n nfin=3
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=3
Nmn2 out mid vss vss nmos_rvt l=20n nfin=3
Cw mid vss {cwire*cfac}
.ends driver

%s%s
Vref ref_src 0 %s
Vsel sel_src 0 %s
Vforce force_src 0 %s
Xref vdd 0 ref_src ref driver
Xsel vdd 0 sel_src sel_ref driver
Xforce vdd 0 force_src force_dco driver
Cdco clk_dco 0 {cwire*cfac}
Cref ref 0 {cwire*cfac}
Xmux vdd 0 clk_dco ref sel_ref force_dco mux clkmux
Xbuf vdd 0 mux out outbuf
Cmux mux 0 {cwire*cfac}
Cload out 0 {30f*cfac}

* without minbreak a pwl corner can stall the step at about 1e-24 s
.options method=trap minbreak=1e-15
.tran 0.5p %.6g 0 1p
.control
run
wrdata %s v(clk_dco) v(ref) v(out)
echo moisa-done
.endc
.end
""" % (supply, "\n".join(tap(shape, dco_period)), ref, sel, force, stop, data)


def tap(shape, period):
    # a pulse with the ring node's swing and edges stands in for the ring
    return ringclock.tap_clock(shape, period, DCO_DELAY, "clk_dco", "tap")


CASES = {
    # dco frequency, stop, reference stopped (start, end, level), sel_ref and force_dco steps,
    # and the clock expected at the output over each window
    "duty_4g": (4.0e9, 12e-9, None, [], [], [(6e-9, 12e-9, "dco")]),
    "duty_7g": (7.0e9, 12e-9, None, [], [], [(6e-9, 12e-9, "dco")]),
    "select": (7.0e9, 44e-9, None, [(9.37e-9, 1), (27.81e-9, 0)], [],
               [(4e-9, 9e-9, "dco"), (17e-9, 27e-9, "ref"), (32e-9, 44e-9, "dco")]),
    "force_ref_high": (7.0e9, 46e-9, None, [(0.2e-9, 1)], [(12.8e-9, 1), (26.33e-9, 0)],
                       [(5e-9, 12.7e-9, "ref"), (16e-9, 26e-9, "dco"), (33e-9, 46e-9, "ref")]),
    "force_ref_low": (7.0e9, 46e-9, None, [(0.2e-9, 1)], [(15.1e-9, 1), (26.33e-9, 0)],
                      [(5e-9, 14e-9, "ref"), (16e-9, 26e-9, "dco"), (33e-9, 46e-9, "ref")]),
    "stop_high": (7.0e9, 58e-9, (13.5e-9, 30.5e-9, 1), [(0.2e-9, 1)], [(20.0e-9, 1), (38.7e-9, 0)],
                  [(5e-9, 13e-9, "ref"), (22e-9, 38e-9, "dco"), (45e-9, 58e-9, "ref")]),
    "stop_low": (7.0e9, 58e-9, (15.5e-9, 30.5e-9, 0), [(0.2e-9, 1)], [(20.0e-9, 1), (38.7e-9, 0)],
                 [(5e-9, 14e-9, "ref"), (22e-9, 38e-9, "dco"), (45e-9, 58e-9, "ref")]),
}


# no reference edge at all from power-up, sel_ref low: force_dco level at power-up and whether
# the reference synchroniser starts in its enabling state
POWERUP_CASES = {
    "powerup_low": (0, False),
    "powerup_forced": (1, False),
    "powerup_preset": (0, True),
}
POWERUP_GHZ = 7.0


def settled_from(edges, period, tolerance=0.05):
    """Index of the first edge from which every period is within tolerance of period, or None."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional array")
    if not period > 0:
        raise ValueError("period must be positive, got %r" % (period,))
    if edges.size < 2:
        return None
    good = np.abs(np.diff(edges) / period - 1) <= tolerance
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    return int(first) if first < good.size else None


def input_top(dco_ghz):
    """Fastest clock of the bench, TOP_MARGIN above the oscillator's top, in 10 MHz."""
    if not np.isfinite(dco_ghz) or dco_ghz <= 0:
        raise ValueError("oscillator top of %r GHz" % (dco_ghz,))
    return float(np.ceil(TOP_MARGIN * dco_ghz * 100) / 100)


def cost(start):
    """CPU seconds of the bench and its simulations, and its wall minutes since `start`."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return cpu, (monotonic() - start) / 60.0


def main():
    begun = monotonic()
    env = spice.corner()
    vdd = env["vdd"]
    folder = env["dir"] / "clkmux"
    try:
        dco_ghz, shape = ringclock.ring_run(env, folder / "ring")
    except spice.SimulationError as error:
        print("clkmux: %s" % error, file=sys.stderr)
        return 1
    print("# ring node %.3f to %.3f V, rise %.3f and fall %.3f of the period, %.1f%% above mid swing at %.2f GHz"
          % (shape.low, shape.high, shape.rise, shape.fall, 100 * shape.duty, shape.ghz))

    cases = dict(CASES)
    top = input_top(dco_ghz)
    cases["select_top"] = (top * 1e9,) + CASES["select"][1:]
    jobs = []
    for name, (frequency, stop, gap, sel, force, _) in cases.items():
        text = deck(env, name, shape, 1 / frequency, reference(stop, gap), levels(sel, stop),
                    levels(force, stop), stop, name)
        jobs.append((text, folder, name, [name]))
    dco_period = 1e-9 / POWERUP_GHZ
    for name, (force, preset) in POWERUP_CASES.items():
        up = 0.0 if preset else SUPPLY_UP
        window = [(up + POWERUP_PERIODS * dco_period, POWERUP_STOP, "dco")]
        cases[name] = (1 / dco_period, POWERUP_STOP, "absent", [], [], window)
        text = deck(env, name, shape, dco_period, reference(POWERUP_STOP, "absent"), levels([], POWERUP_STOP),
                    levels([], POWERUP_STOP, force), POWERUP_STOP, name, preset)
        jobs.append((text, folder, name, [name]))
    try:
        spice.run_many(jobs, count=spice.workers(2))
    except spice.SimulationError as error:
        print("clkmux: %s" % error, file=sys.stderr)
        return 1

    figures, mode_errors, phases, powerup = {}, 0, [], []
    for name, (frequency, stop, gap, sel, force, modes) in cases.items():
        time, (clock, ref, out) = spice.read_wrdata(folder / name, 3)
        keep = time >= SETTLE
        try:
            if name in POWERUP_CASES and crossings(time[keep], out[keep], vdd / 2, "rise").size < 3:
                # a dead output is a mode error below, not a failed measurement
                phases.append(np.inf)
            else:
                phases.append(shortest_phase_pct(time[keep], out[keep], vdd / 2))
            for start, end, mode in modes:
                window = (time >= start) & (time < end)
                edges = crossings(time[window], out[window], vdd / 2, "rise")
                periods = np.diff(edges) if edges.size > 1 else np.array([np.inf])
                expected = 1 / frequency if mode == "dco" else REF_PERIOD
                if np.max(np.abs(periods / expected - 1)) > 0.05:
                    print("# %s: %s expected from %.1f ns, periods %s ns" % (
                        name, mode, start * 1e9, np.round(periods * 1e9, 4)))
                    mode_errors += 1
            if name in POWERUP_CASES:
                up = 0.0 if POWERUP_CASES[name][1] else SUPPLY_UP
                edges = crossings(time, out, vdd / 2, "rise")
                first = settled_from(edges, 1 / frequency)
                if first is None:
                    print("# %s: no oscillator clock at the output" % name)
                else:
                    powerup.append((edges[first] - up) * frequency)
                    print("# %s: oscillator clock from %.2f periods" % (name, powerup[-1]))
            if name.startswith("duty"):
                window = time >= stop - 6e-9
                figures["%s_pct" % name] = 100 * np.mean(duty(time[window], out[window], vdd / 2))
                figures["%s_in_pct" % name] = 100 * np.mean(duty(time[window], clock[window], vdd / 2))
                rises = crossings(time[window], clock[window], vdd / 2, "rise")
                outs = crossings(time[window], out[window], vdd / 2, "rise")
                lag = outs[:, None] - rises[None, :]
                figures["%s_delay_ps" % name] = 1e12 * np.median(np.where(lag > 0, lag, np.inf).min(axis=1)[1:])
        except ValueError as error:
            print("clkmux: %s: %s" % (name, error), file=sys.stderr)
            return 1
        print("# %s: shortest phase %.1f%%" % (name, phases[-1]))

    print("duty_4g_pct = %.2f" % figures["duty_4g_pct"])
    print("duty_7g_pct = %.2f" % figures["duty_7g_pct"])
    print("duty_4g_in_pct = %.2f" % figures["duty_4g_in_pct"])
    print("duty_7g_in_pct = %.2f" % figures["duty_7g_in_pct"])
    print("delay_4g_ps = %.1f" % figures["duty_4g_delay_ps"])
    print("delay_7g_ps = %.1f" % figures["duty_7g_delay_ps"])
    print("min_phase_pct = %.1f" % min(phases))
    print("mode_errors = %d" % mode_errors)
    if len(powerup) == len(POWERUP_CASES):
        print("powerup_periods = %.2f" % max(powerup))
    print("dco_top_ghz = %.3f" % dco_ghz)
    print("top_ghz = %.2f" % top)

    # the returning reference swept around force_dco, on an earlier cell as well, by hand only
    before = os.environ.get("MOISA_CLKMUX_BEFORE")
    if before:
        from benches import clkmux_sweep
        try:
            phases = clkmux_sweep.run(env, shape, before)
            text = clkmux_sweep.table(phases)
        except (spice.SimulationError, ValueError, OSError) as error:
            print("clkmux: sweep: %s" % error, file=sys.stderr)
            return 1
        (env["dir"] / "clkmux_sweep.txt").write_text(text)
        print("".join("# " + line + "\n" for line in text.splitlines()), end="")
        print("sweep_before_min_phase_pct = %.1f" % clkmux_sweep.worst(phases, "before"))
        print("sweep_after_min_phase_pct = %.1f" % clkmux_sweep.worst(phases, "after"))
    cpu_s, wall_min = cost(begun)
    print("cpu_s = %.0f" % cpu_s)
    print("wall_min = %.2f" % wall_min)
    return 0


if __name__ == "__main__":
    sys.exit(main())
