import copy

import numpy as np

from benches.model_measurements import TONE_CYCLES, lock_drops, lock_in, longest_run
from moisa.lanes import LoopLanes
from moisa.logic import (FINE_MAX, FRACTION_BITS, HOLD, KI_RESET, KP_RESET, N_RESET, RAIL, RESET_EDGES, TRACK,
                         Logic)
from moisa.model import (NOISE_SOURCES, TEMPERATURE_RANGE_C, TYPED, Loop, Plant, check_parameters,
                         frequency_per_c, lock_codes, warmed)

HOLD_CYCLES = int(TYPED["hold_cycles"].value)
RAMP_C_PER_MS = TYPED["ramp_c_per_ms"].value

# rates of the ramp runs, for the largest ramp tracked
RAMP_RATES_C_PER_MS = (20.0, 50.0, 100.0, 200.0)

# release phases of the dense sweeps, each run with SWEEP_SEEDS noise seeds at every N; the
# relock drifts are these shares of the hold's drift (0.1 C steps of 2 C), both ways
STARTUP_PHASES = 256
STARTUP_LIMIT = 4000
RELOCK_PHASES = 128
RELOCK_DRIFT_STEPS = 20
RELOCK_DRIFT_SHARES = (0.0,) + tuple(sign * k / RELOCK_DRIFT_STEPS for k in range(1, RELOCK_DRIFT_STEPS + 1)
                                     for sign in (1, -1))
SWEEP_SEEDS = 3
RELOCK_LIMIT = 2000
SETTLE_CYCLES = 1000
TRACK_CYCLES = 250000
TONE_SETTLE = 1024


def case_seed(*keys):
    return int(np.random.SeedSequence(list(keys)).generate_state(1)[0])


def gain_register(kp, ki):
    return (ki << 4) | kp


def start(params, n, kp=KP_RESET, ki=KI_RESET, seed=0, phase=0.0, noise_on=True, reserve=0, block=2 ** 16):
    """A loop just after reset release, with the gains and N written in its first cycles."""
    logic = Logic()
    plant = Plant(params, n, seed=seed, noise_on=noise_on, phase=phase, block=block)
    plant.reserve(STARTUP_LIMIT + reserve)
    loop = Loop(logic, plant)
    writes = []
    if (kp, ki) != (KP_RESET, KI_RESET):
        writes.append((1, gain_register(kp, ki)))
    if n != N_RESET:
        writes.append((0, n))
    return loop, writes


def lock_from_reset(loop, writes, limit=STARTUP_LIMIT):
    """Cycles from reset release to the lock flag, or None if it never came or start_err rose."""
    for count in range(1, limit + 1):
        if count <= len(writes):
            loop.logic.write(*writes[count - 1])
        out = loop.step()
        if out.start_err:
            return None
        if out.lock and count > len(writes):
            return count
    return None


def startup_loop(params, n, phase_index, kp=KP_RESET, ki=KI_RESET, seed_index=0):
    # Each case draws only the noise its run can reach, because a 2^16 block a case cost
    # more than the whole sweep.
    return start(params, n, kp, ki, seed=case_seed(1, n, phase_index, seed_index),
                 phase=phase_index / STARTUP_PHASES, block=STARTUP_LIMIT)


def startup_time(cycles, period):
    # rst_n may rise just after an edge, and the port's first step is edge RESET_EDGES
    return None if cycles is None else (cycles + RESET_EDGES - 1) * period


def startup_case(params, n, phase_index, kp=KP_RESET, ki=KI_RESET, seed_index=0):
    loop, writes = startup_loop(params, n, phase_index, kp, ki, seed_index)
    return startup_time(lock_from_reset(loop, writes), loop.plant.ref_period)


def startup_cases(params, n, kp=KP_RESET, ki=KI_RESET, seed_index=0, phases=None):
    """(phase index, start-up time) at each release phase, a time None for a miss, all phases
    run at once on lanes. A case that leaves the lane form is run again on the scalar port."""
    phases = list(range(STARTUP_PHASES) if phases is None else phases)
    loops = [startup_loop(params, n, phase, kp, ki, seed_index) for phase in phases]
    first, writes = loops[0]
    sources = {name: np.stack([loop.plant.sources[name][:STARTUP_LIMIT] for loop, _ in loops])
               for name in NOISE_SOURCES}
    lanes = LoopLanes.from_loop(first, len(loops), sources)
    lanes.plant.theta = np.array([loop.plant.theta for loop, _ in loops])

    def finished(q, lanes, count):
        failed = q["start_err"] == 1
        return failed | ((lanes.lock() == 1) & (count > len(writes))), ~failed

    counts = lanes.run_until(finished, STARTUP_LIMIT, writes)
    period = first.plant.ref_period
    cases = []
    for phase, count in zip(phases, counts):
        if count < 0:
            cases.append((phase, startup_case(params, n, phase, kp, ki, seed_index)))
        else:
            cases.append((phase, startup_time(count or None, period)))
    return cases


def startup_trace(params, n=N_RESET, kp=KP_RESET, ki=KI_RESET, phase=0.0):
    loop, writes = start(params, n, kp, ki, seed=case_seed(1, n, 0), phase=phase)
    loop.record()
    cycles = lock_from_reset(loop, writes)
    loop.advance(200)
    return loop.arrays(), cycles


def hold_drift_c(params, rate=None):
    """Temperature change (C) over a hold of HOLD_CYCLES at the ramp rate (C/ms)."""
    return (rate or RAMP_C_PER_MS) * 1e3 * HOLD_CYCLES * params["ref_period_s"]


def hold_loop(loop, delta_c, cycles=HOLD_CYCLES, per_c=None):
    """Hold with the codes kept while the ring warms by delta_c."""
    loop.logic.write(2, 1)
    loop.advance(cycles, [warmed(delta_c * (k + 1) / cycles, per_c) for k in range(cycles)])
    return loop


def release(loop, phase_shift, limit=RELOCK_LIMIT):
    """Shift the ring's phase, release the hold and count to the lock flag in TRACK."""
    plant = loop.plant
    plant.theta = (plant.theta + phase_shift) % 1.0
    loop.logic.write(2, 0)
    left = {"flag": False}

    def relocked(out):
        if out.state not in (TRACK, HOLD):
            left["flag"] = True
        return left["flag"] and out.state == TRACK and out.lock

    cycles = loop.run_until(relocked, limit)
    return None if cycles is None else cycles * plant.ref_period


def relock(loop, delta_c, phase_shift, hold=HOLD_CYCLES, limit=RELOCK_LIMIT, per_c=None):
    """Hold with the codes kept while the ring warms by delta_c, then release."""
    return release(hold_loop(loop, delta_c, hold, per_c), phase_shift, limit)


def scalar_relock_cases(loop, deltas, phases, hold, limit, per_c):
    """relock_cases on the scalar port from a settled loop, one hold a drift and one release a
    phase from a copy of it."""
    cases = []
    for delta in deltas:
        held = hold_loop(copy.deepcopy(loop), delta, hold, per_c)
        for phase_index in range(phases):
            cases.append((float(delta), phase_index, release(copy.deepcopy(held), phase_index / phases, limit)))
    return cases


def relocked(q, lanes, left):
    """Lanes locked in TRACK after they left HOLD, with left[lane] kept over the steps."""
    state = q["state"]
    left[lanes.index] |= (state != TRACK) & (state != HOLD)
    return left[lanes.index] & (state == TRACK) & (lanes.lock() == 1)


def relock_cases(params, n, kp=KP_RESET, ki=KI_RESET, seed_index=0, shares=RELOCK_DRIFT_SHARES,
                 phases=RELOCK_PHASES, hold=HOLD_CYCLES, limit=RELOCK_LIMIT):
    """(drift, phase index, relock time) over the drifts and restart phases, a time None for a
    miss. The holds run once a drift and the releases at every phase from them, all at once on
    lanes; a case that leaves the lane form is run again on the scalar port."""
    per_c = frequency_per_c(params, n)
    drift = hold_drift_c(params)
    loop, writes = start(params, n, kp, ki, seed=case_seed(2, n, seed_index),
                         reserve=SETTLE_CYCLES + hold + limit)
    if lock_from_reset(loop, writes) is None:
        return [(0.0, 0, None)]
    loop.advance(SETTLE_CYCLES)
    deltas = np.array([share * drift for share in shares])

    # holds, one lane a drift
    lanes = LoopLanes.from_loop(loop, len(deltas))
    lanes.logic.write(2, 1)
    k = 0
    while k < hold and not lanes.logic.holding():
        lanes.plant.period_scale = warmed(deltas * (k + 1) / hold, per_c)
        lanes.step()
        if lanes.logic.escaped.any():
            return scalar_relock_cases(loop, deltas, phases, hold, limit, per_c)
        k += 1
    steps = np.arange(k + 1, hold + 1)[:, None]
    lanes.hold(warmed(deltas[None, :] * steps / hold, per_c))

    # releases, one lane a drift and phase
    lanes.keep(np.repeat(np.arange(len(deltas)), phases))
    shifts = np.tile(np.arange(phases) / phases, len(deltas))
    lanes.plant.theta = np.remainder(lanes.plant.theta + shifts, 1.0)
    lanes.logic.write(2, 0)
    left = np.zeros(len(shifts), dtype=bool)
    counts = lanes.run_until(lambda q, lanes, count: (relocked(q, lanes, left), True), limit)

    period = loop.plant.ref_period
    cases, held = [], {}
    for lane, count in enumerate(counts):
        delta, phase_index = deltas[lane // phases], lane % phases
        if count < 0:
            if delta not in held:
                held[delta] = hold_loop(copy.deepcopy(loop), delta, hold, per_c)
            time = release(copy.deepcopy(held[delta]), phase_index / phases, limit)
        else:
            time = count * period if count else None
        cases.append((float(delta), phase_index, time))
    return cases


def ramp_run(params, n=N_RESET, kp=KP_RESET, ki=KI_RESET, rate=None):
    """Locked loop while the ring warms or cools at `rate` (C/ms) from the corner's temperature
    to the far end of the range: lock drops, band steps, start_err and the longest run of one
    sign."""
    params = check_parameters(params)
    rate = rate or RAMP_C_PER_MS
    temperature = params["temp"]
    low, high = TEMPERATURE_RANGE_C
    end = low if temperature - low > high - temperature else high
    cycles = int(abs(end - temperature) / rate * 1e-3 / params["ref_period_s"])
    loop, writes = start(params, n, kp, ki, seed=case_seed(6, n), reserve=SETTLE_CYCLES + cycles)
    lock_from_reset(loop, writes)
    loop.advance(SETTLE_CYCLES)
    loop.record()
    per_c = frequency_per_c(params, n)
    loop.advance(cycles, [warmed((end - temperature) * (k + 1) / cycles, per_c) for k in range(cycles)])
    trace = loop.arrays()
    return {
        "ramp_c": end - temperature,
        "ramp_lock_drops": lock_drops(trace["lock"]),
        "ramp_band_steps": int(np.sum(np.diff(trace["coarse"]) != 0)),
        "ramp_start_err": int(loop.out.start_err),
        "ramp_longest_run": longest_run(trace["sign"]),
    }


def tracking_run(params, n=N_RESET, kp=KP_RESET, ki=KI_RESET, cycles=TRACK_CYCLES, seed=None):
    """The trace of cycles after lock and SETTLE_CYCLES more. A loop that did not lock by
    STARTUP_LIMIT is traced all the same, and its figures show it."""
    loop, writes = start(params, n, kp, ki, seed=case_seed(3, n) if seed is None else seed,
                         reserve=SETTLE_CYCLES + cycles)
    lock_from_reset(loop, writes)
    loop.advance(SETTLE_CYCLES)
    snapshot = copy.deepcopy(loop)
    first = loop.plant.edge_index
    loop.record()
    loop.advance(cycles)
    trace = loop.arrays()
    trace["sources"] = {name: values[first:first + cycles] for name, values in loop.plant.sources.items()}
    return trace, snapshot


def tone_response(snapshot, frequency, amplitude):
    """Gain and phase from the reference's phase modulation at one tone to the divided edge."""
    loop = copy.deepcopy(snapshot)
    plant = loop.plant
    plant.reserve(TONE_SETTLE + TONE_CYCLES)
    plant.modulation = (amplitude, frequency)
    loop.advance(TONE_SETTLE)
    loop.record()
    loop.advance(TONE_CYCLES)
    trace = loop.arrays()
    k = np.arange(plant.edge_index - TONE_CYCLES, plant.edge_index)
    modulation = amplitude * np.sin(2 * np.pi * frequency * k * plant.ref_period)
    return lock_in(trace["x"], modulation, frequency, plant.ref_period)


def preset_run(params, n, kp, ki, cycles, seed, modulation=None):
    """Noisy TRACK at fixed gains from the lock codes, the logic deposited there, for the gain
    screen: the time error, the signs and the reference noise of every compare. None when the
    logic would leave TRACK or the accumulator ends at a re-band rail, which this run does not
    follow."""
    plant = Plant(params, n, seed=seed)
    band, acc = lock_codes(plant)
    plant.reserve(cycles)
    plant.running = True
    plant.modulation = modulation
    loop = Loop(Logic.preset(TRACK, band, acc, n, kp, ki), plant)
    loop.record()
    if loop.track(cycles) < cycles or not RAIL <= loop.logic.q.acc >> FRACTION_BITS <= FINE_MAX - RAIL:
        return None
    trace = loop.arrays()
    return trace["x"], trace["sign"], plant.sources["reference"][:cycles]
