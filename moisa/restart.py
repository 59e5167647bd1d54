from pathlib import Path

import numpy as np

from moisa import bands, spice
from moisa.measure import crossings

RESTART_RATIO = 24
RESTART_PHASES = 4
RESTART_HOLD = 6
RESTART_FIRST = 400e-12

RESTART_CELLS = """
.subckt restart_inv in out vdd vss nf=3
Npu out in vdd vdd pmos_rvt l=20n nfin={nf}
Npd out in vss vss nmos_rvt l=20n nfin={nf}
.ends restart_inv
"""


def restart_plan(period, ratio=RESTART_RATIO, phases=RESTART_PHASES, hold=RESTART_HOLD):
    """Release times (s), each a further 1/phases of a period into its slot, and the stop time.
    After each release the divider runs to its first output edge and two periods more, then
    is held for `hold` periods."""
    releases, time = [], RESTART_FIRST
    for k in range(phases):
        releases.append(time + (k / phases) * period)
        time += (ratio + 2 + hold) * period
    return np.array(releases), releases[-1] + (ratio + 2) * period


def restart_deck(env, period, output, ratio=RESTART_RATIO, phases=RESTART_PHASES):
    releases, stop = restart_plan(period, ratio, phases)
    steps = []
    for release in releases:
        steps += [(release, 1), (release + (ratio + 2) * period, 0)]
    high = period / 2 - 20e-12
    bits = [(ratio - 16) >> k & 1 for k in range(4)]
    return (spice.deck_head("* divider restart, N %d, %.3g GHz" % (ratio, 1e-9 / period), env)
            + ".include %s\n" % (spice.ROOT / "spice" / "divider.sp")
            + RESTART_CELLS
            # a power-up ramp instead of an operating point, which floating dynamic nodes
            # can keep from converging
            + "Vdd vdd 0 pwl(0 0 50p {vdd})\n"
            + "Vck ck0 0 pulse(0 {vdd} 0 20p 20p %.4gp %.4gp)\n" % (high * 1e12, period * 1e12)
            + "Xck1 ck0 ck1 vdd 0 restart_inv nf=3\nXck2 ck1 clk vdd 0 restart_inv nf=6\n"
            + "Cck clk 0 {cwire*cfac}\n"
            + "Vrst r0 0 %s\n" % spice.pwl_levels(steps, stop)
            + "Xr1 r0 r1 vdd 0 restart_inv nf=3\nXr2 r1 rst_n vdd 0 restart_inv nf=3\n"
            + "Xdiv vdd 0 clk rst_n %s div divider\n" % " ".join("vdd" if b else "0" for b in bits)
            + "Xload div divl vdd 0 restart_inv nf=3\nCdiv div 0 {cwire*cfac}\n"
            # without minbreak a source corner can stall the step near 1e-24 s
            + ".options method=trap minbreak=1e-15\n"
            + ".control\ntran 1p %.5gn 0 1p uic\nwrdata %s v(clk) v(div) v(rst_n)\n"
              "echo moisa-done\n.endc\n.end\n" % (stop * 1e9, output))


def restart_offsets(clock_rises, divided_rises, releases, ratio, period):
    """For each release: the first divided rising edge after it, less the release time and
    ratio periods (the offset), and the fixed part that remains when the wait for the next
    rising clock edge is taken off too."""
    clock_rises = np.asarray(clock_rises)
    divided_rises = np.asarray(divided_rises)
    offsets, fixed = [], []
    for release in releases:
        later = divided_rises[divided_rises > release]
        ticks = clock_rises[clock_rises > release]
        if later.size == 0 or ticks.size == 0:
            raise ValueError("no divided edge after the release at %.4g s" % release)
        if later[0] - release > (ratio + 2) * period:
            raise ValueError("first divided edge %.4g s after the release at %.4g s"
                             % (later[0] - release, release))
        offset = later[0] - release - ratio * period
        offsets.append(offset)
        fixed.append(offset - (ticks[0] - release))
    return np.array(offsets), np.array(fixed)


def restart_range(fixed, period):
    """(min, max) first-edge delay over the restart phase: the fixed part of the releases
    taken by the next clock edge, plus up to one period of waiting. A release inside the
    latch's setup window is taken one period later and shows a fixed part one period longer,
    so those are folded back first."""
    fixed = np.asarray(fixed, dtype=float)
    if fixed.size == 0:
        raise ValueError("no restart was measured")
    base = fixed.min()
    folded = np.where(fixed - base > period / 2, fixed - period, fixed)
    if folded.max() - folded.min() > period / 4:
        raise ValueError("the divider's delay after release spreads over %.3g s" % (folded.max() - folded.min()))
    low = float(np.median(folded))
    return low, low + period


def restart_delay(env, folder, ghz=bands.TARGET_GHZ, ratio=RESTART_RATIO, run=spice.run, phases=RESTART_PHASES):
    """Divider restart delay range (s) at ghz and ratio, from `phases` releases."""
    folder = Path(folder)
    period = 1e-9 / ghz
    run(restart_deck(env, period, "restart", ratio, phases), folder, "restart", ["restart"])
    time, (clock, divided, reset) = spice.read_wrdata(folder / "restart", 3)
    level = env["vdd"] / 2
    releases = crossings(time, reset, level, "rise")
    if releases.size != phases:
        raise spice.SimulationError("rst_n rose %d times, expected %d" % (releases.size, phases))
    clock_rises = crossings(time, clock, level, "rise")
    measured = float(np.median(np.diff(clock_rises[clock_rises > releases[0]])))
    offsets, fixed = restart_offsets(clock_rises, crossings(time, divided, level, "rise"),
                                     releases, ratio, measured)
    return restart_range(fixed, measured), offsets
