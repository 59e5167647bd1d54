from collections import namedtuple
from pathlib import Path

import numpy as np

from moisa import dco, fold, spice
from moisa.measure import crossings

TOP_SETTING = (0, 0, dco.PROP_REST)
# about 6 GHz at tt
SHAPE_SETTING = (16, 512, dco.PROP_REST)
# the top is read as bench dco reads a setting, from the first periods after start-up
TOP_SETTLE_PERIODS = 1
TOP_PERIODS = 3
SHAPE_SPAN = 3e-9
SHAPE_WINDOW = 1.5e-9
SHAPE_MIN_PERIODS = 4
RETRIES = 2

# The ring stage that drives a node has 344 nmos and 632 pmos fins, a few tens of Ohm when
# on, so the tap sees a stiff node either way.
SOURCE_OHMS = 30

RingShape = namedtuple("RingShape", "low high rise fall duty ghz")
RingShape.__doc__ = """A ring node's swing (V) and its edges as shares of the period.

rise and fall are the 20 to 80% times stretched to the whole swing, duty is the share of the
period above mid swing, and ghz is the frequency the shape was read at."""


def edge_shape(time, ring, periods=SHAPE_MIN_PERIODS):
    """RingShape of the whole periods of a ring node waveform, at least `periods` of them."""
    time = np.asarray(time, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if ring.size < 3 or not np.all(np.isfinite(ring)):
        raise ValueError("the ring waveform is empty or not finite")
    low_guess, high_guess = np.percentile(ring, [1, 99])
    if not high_guess - low_guess > 0.1:
        raise ValueError("the ring node swings by %.3f V, it is not running" % (high_guess - low_guess))
    middle = 0.5 * (low_guess + high_guess)
    rises = crossings(time, ring, middle, "rise")
    if rises.size < periods + 1:
        raise ValueError("%d whole ring periods, at least %d needed" % (max(rises.size - 1, 0), periods))

    lows, highs = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time < end)
        lows.append(ring[inside].min())
        highs.append(ring[inside].max())
    low, high = float(np.mean(lows)), float(np.mean(highs))
    swing = high - low
    period = float((rises[-1] - rises[0]) / (rises.size - 1))

    def edge(kind):
        first = crossings(time, ring, low + (0.2 if kind == "rise" else 0.8) * swing, kind)
        second = crossings(time, ring, low + (0.8 if kind == "rise" else 0.2) * swing, kind)
        spans = [second[second > t][0] - t for t in first
                 if rises[0] <= t < rises[-1] and np.any(second > t)]
        if not spans:
            raise ValueError("no whole %s edge in the ring waveform" % kind)
        return float(np.mean(spans)) / 0.6 / period

    falls = crossings(time, ring, middle, "fall")
    highs_time = [falls[falls > t][0] - t for t in rises[:-1] if np.any(falls > t)]
    return RingShape(low, high, edge("rise"), edge("fall"), float(np.mean(highs_time) / period),
                     float(1e-9 / period))


def source(shape, period, delay, node, name):
    """Deck lines driving `node` like a ring node at `period` (s) through the ring stage's
    resistance, its first rising edge crossing mid swing at `delay` (s)."""
    if not period > 0 or not np.isfinite(period):
        raise ValueError("period must be positive, got %r" % (period,))
    rise, fall = shape.rise * period, shape.fall * period
    # edges longer than the period allows are shortened alike, keeping the mid-swing duty
    total = rise + fall
    if total > 0.95 * period:
        rise, fall = rise * 0.95 * period / total, fall * 0.95 * period / total
    width = shape.duty * period - 0.5 * (rise + fall)
    width = min(max(width, 0.0), period - rise - fall)
    start = delay - 0.5 * rise
    if start < 0:
        raise ValueError("a first edge at %g s starts before time zero" % delay)
    return ["V%s %s_src 0 pulse(%.5g %.5g %.6g %.6g %.6g %.6g %.6g)"
            % (name, node, shape.low, shape.high, start, rise, fall, width, period),
            "R%s %s_src %s {%g*rfac}" % (name, node, node, SOURCE_OHMS)]


def tap_clock(shape, period, delay, out, name, supply="vdd"):
    """Deck lines for the oscillator's own tap, enabled, clocking `out` from a ring-like node.
    The caller loads `out` as the oscillator loads its tap."""
    node = "%s_ring" % name.lower()
    return source(shape, period, delay, node, name) + [
        "X%s %s 0 %s %s %s dco_tap" % (name, supply, supply, node, out),
        "C%s_wire %s 0 {cwire*cfac}" % (name, node),
    ]


def plan(env, stretch=1.0):
    """Settings, their start times and the stop time of a ring run (s)."""
    speed = dco.SPEED.get(env.get("process", ""), 0.9)
    top = 1e-9 / (dco.guess_ghz(*TOP_SETTING) * speed)
    lead = (TOP_SETTLE_PERIODS + TOP_PERIODS + 2) * top * stretch
    return [TOP_SETTING, SHAPE_SETTING], [0.0, lead], lead + SHAPE_SPAN * stretch, top


def ring_deck(env, settings, times, stop, step_ps):
    deck = dco.run_deck(env, settings, times, stop, step_ps, title="* ring swing and top of the fastest band")
    probes = " ".join(dco.RUN_VECTORS)
    deck = deck.replace("save %s\n" % probes, "save %s v(xdco.ring0)\n" % probes)
    return deck.replace("echo moisa-done\n", "wrdata ring.txt v(xdco.ring0)\necho moisa-done\n")


def ring_run(env, folder):
    """Top of the fastest band (GHz) and the RingShape of ring0 near 6 GHz, from one folded
    oscillator run at the corner: the top setting from start-up, then the band step."""
    folder = Path(folder)

    def run(deck_env):
        for attempt in range(RETRIES + 1):
            settings, times, stop, top = plan(env, 1.6 ** attempt)
            step = float(np.clip(top * 1e12 / dco.STEPS_A_PERIOD, 1.0, dco.MAX_STEP_PS))
            spice.run(ring_deck(deck_env, settings, times, stop, step), folder, "run", ["run.txt", "ring.txt"])
            rows = dco.analyse_run(folder / "run.txt", env["vdd"], settings, times, stop,
                                   TOP_PERIODS, TOP_SETTLE_PERIODS)
            if rows is not None:
                break
        else:
            raise spice.SimulationError("%s: core_clk gave too few edges after %d runs" % (folder, RETRIES + 1))
        time, (ring,) = spice.read_wrdata(folder / "ring.txt", 1)
        keep = time >= stop - SHAPE_WINDOW * 1.6 ** attempt
        try:
            shape = edge_shape(time[keep], ring[keep])
        except ValueError as error:
            raise spice.SimulationError("%s: %s" % (folder, error)) from None
        return float(rows[0]["f_ghz"]), shape

    return fold.Folded().run(env, folder, "run", plan(env)[0], run)
