from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moisa import spice
from moisa.measure import crossings

REF_PERIOD = 4e-9

DETECTOR_EDGE = 20e-12
DETECTOR_START = 1e-9
DETECTOR_RELEASE = 0.15e-9
TRIP_SPAN = 2.5e-12
TRIP_POINTS = 5
TRIP_RESOLUTION = 50e-15
TRIP_ROUNDS = 4

DETECTOR_CELLS = """
.subckt trip_driver vdd vss in out
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nmn1 mid in vss vss nmos_rvt l=20n nfin=3
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=3
Nmn2 out mid vss vss nmos_rvt l=20n nfin=3
Cw mid vss {cwire*cfac}
.ends trip_driver

.subckt trip_load vdd vss in
Nmp out in vdd vdd pmos_rvt l=20n nfin=2
Nmn out in vss vss nmos_rvt l=20n nfin=2
Cw out vss {cwire*cfac}
.ends trip_load
"""


def trip_deck(env, errors, output):
    """Detector with one divided edge a reference cycle, errors[k] (s) after reference edge
    k + 1. The divided clock comes up one period after the detector's reset release."""
    rises = DETECTOR_START + REF_PERIOD * np.arange(len(errors) + 2)
    divided = rises[1:len(errors) + 1] + np.asarray(errors)
    stop = rises[-1] + 0.3e-9

    def clock(edges):
        return spice.pwl_levels([(t, 1) for t in edges] + [(t + REF_PERIOD / 2, 0) for t in edges], stop, DETECTOR_EDGE)

    return (spice.deck_head("* detector trip, %d time errors" % len(errors), env)
            + DETECTOR_CELLS
            + "Vdd vdd 0 pwl(0 0 100p {vdd})\n"
            + "Vref ref_src 0 %s\n" % clock(rises)
            + "Vdiv div_src 0 %s\n" % clock(divided)
            + "Vrst rst_src 0 %s\n" % spice.pwl_levels([(DETECTOR_START + DETECTOR_RELEASE, 1)], stop, DETECTOR_EDGE)
            + "Xref vdd 0 ref_src ref trip_driver\n"
            + "Xdiv vdd 0 div_src div trip_driver\n"
            + "Xrst vdd 0 rst_src rst_n trip_driver\n"
            + "Cref ref 0 {cwire*cfac}\nCdiv div 0 {cwire*cfac}\n"
            + "Xdut vdd 0 ref div rst_n up dn pfd\n"
            + "Xlup vdd 0 up trip_load\nXldn vdd 0 dn trip_load\n"
            # without minbreak a pwl corner can stall the step near 1e-24 s
            + ".options method=trap minbreak=1e-15\n"
            + ".tran 0.5p %.6g 0 1p\n" % stop
            + ".control\nrun\nwrdata %s v(ref) v(div) v(up) v(dn)\necho moisa-done\n.endc\n.end\n" % output)


def detector_signs(path, vdd):
    """Time error at the pins (s) and the sign the detector gave for it (+1 up, -1 dn, 0 when
    up and dn are not clean complements at the next reference edge)."""
    time, (ref, div, up, dn) = spice.read_wrdata(path, 4)
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    div_edges = crossings(time, div, vdd / 2, "rise")
    errors, signs = [], []
    for k in range(len(ref_edges) - 1):
        nearby = div_edges[np.abs(div_edges - ref_edges[k]) < REF_PERIOD / 2]
        if not nearby.size:
            continue
        sample = ref_edges[k + 1]
        high, low = np.interp(sample, time, up) / vdd, np.interp(sample, time, dn) / vdd
        errors.append(nearby[0] - ref_edges[k])
        signs.append(1 if high > 0.8 and low < 0.2 else -1 if high < 0.2 and low > 0.8 else 0)
    return np.array(errors), np.array(signs)


def trip_point(errors, signs):
    """Time error at which the sign turns from dn to up: the middle between the largest
    error read as dn and the smallest read as up. The two must not overlap and no sign may
    be unclear, or the detector has no single trip point."""
    errors, signs = np.asarray(errors, dtype=float), np.asarray(signs)
    if errors.size != signs.size or errors.size < 2:
        raise ValueError("trip point needs one sign for each of two or more time errors")
    if np.any(signs == 0):
        raise ValueError("the detector gave an unclear sign at %.3g s" % errors[signs == 0][0])
    if not (signs > 0).any() or not (signs < 0).any():
        raise ValueError("the sweep from %.3g to %.3g s never changes sign" % (errors.min(), errors.max()))
    highest_dn, lowest_up = errors[signs < 0].max(), errors[signs > 0].min()
    if highest_dn > lowest_up:
        raise ValueError("dn at %.3g s lies above up at %.3g s" % (highest_dn, lowest_up))
    return 0.5 * (highest_dn + lowest_up), (highest_dn, lowest_up)


def trip_ramps(brackets, points, span, shifts=None):
    """Programmed errors of one search round: for each ramp a first compare at the end of the
    span, which gives the ramp's own sign (up for the falling ramp, dn for the rising one)
    whatever came before it, and then `points` errors strictly inside the bracket, moving away
    from that end. shifts[name] is the measured less the programmed error of the round before,
    taken off so that the points land inside the measured bracket."""
    ramps = {}
    for name, (low, high) in brackets.items():
        inner = np.linspace(low, high, points + 2)[1:-1]
        if name == "falling":
            ramp = np.concatenate([[span], inner[::-1]])
        else:
            ramp = np.concatenate([[-span], inner])
        ramps[name] = ramp - (shifts or {}).get(name, 0.0)
    return ramps


def search_trips(compare, span=TRIP_SPAN, points=TRIP_POINTS, resolution=TRIP_RESOLUTION,
                 rounds=TRIP_ROUNDS):
    """Trip after an up and after a dn (s), each held between a dn and an up at most
    `resolution` apart, and the two brackets.

    compare(ramps) runs a falling and a rising ramp of programmed errors and returns, for each,
    the errors measured at the pins and the signs. The first round sweeps the span. Each later
    round sweeps the bracket left by the one before with `points` errors, a k-ary bisection that
    narrows the bracket points + 1 times in one run, because the runs are serial and their
    start-up costs as much as a few compares. Along a falling ramp every compare up to the
    first dn follows an up, so the first dn and the up before it hold the trip after an up;
    the rising ramp holds the trip after a dn likewise.
    """
    brackets = {"falling": (-span, span), "rising": (-span, span)}
    ramps = {"falling": np.linspace(span, -span, points), "rising": np.linspace(-span, span, points)}
    for index in range(rounds):
        results = compare(ramps)
        shifts, trips = {}, {}
        for name, programmed in ramps.items():
            measured, signs = (np.asarray(values, dtype=float) for values in results[name])
            if measured.size != programmed.size:
                raise spice.SimulationError("%s trip ramp compared %d of %d edges"
                                            % (name, measured.size, programmed.size))
            if index:
                # the bracket's own ends stand as measured in the round before
                low, high = brackets[name]
                measured = np.concatenate([measured, [low, high]])
                signs = np.concatenate([signs, [-1, 1]])
            trips[name], brackets[name] = trip_point(measured, signs)
            shifts[name] = float(np.median(measured[:programmed.size] - programmed))
        if max(high - low for low, high in brackets.values()) <= resolution:
            return trips["falling"], trips["rising"], brackets
        ramps = trip_ramps(brackets, points, span, shifts)
    raise ValueError("the trip brackets are still %s after %d rounds"
                     % (", ".join("%.3g s" % (high - low) for low, high in brackets.values()), rounds))


def detector_offset(env, folder, run=spice.run, span=TRIP_SPAN, points=TRIP_POINTS,
                    resolution=TRIP_RESOLUTION):
    """Trip offset (s) of the transistor detector, its hysteresis, the width of the wider
    trip bracket, and the trips after an up and after a dn.

    The detector keeps some memory of its last decision, so the trip is found twice: on
    falling ramps of time errors, where each compare up to the first dn follows an up, and on
    rising ones, where each compare follows a dn. The offset is the middle of the two trips
    and the hysteresis their distance.
    """
    folder = Path(folder)
    rounds = []

    def compare(ramps):
        tag = len(rounds)
        names = {name: "%s%d" % (name, tag) for name in ramps}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run, trip_deck(env, ramps[name], label), folder, label, [label])
                    for name, label in names.items()]
            for job in jobs:
                job.result()
        rounds.append(tag)
        return {name: detector_signs(folder / label, env["vdd"]) for name, label in names.items()}

    after_up, after_dn, brackets = search_trips(compare, span, points, resolution)
    width = max(high - low for low, high in brackets.values())
    return 0.5 * (after_up + after_dn), after_dn - after_up, width, (after_up, after_dn)
