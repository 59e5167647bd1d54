import copy

import numpy as np

from benches.model_measurements import TONE_CYCLES, lock_drops, lock_in, longest_run
from moisa.logic import (FINE_MAX, FRACTION_BITS, HOLD, KI_RESET, KP_RESET, N_RESET, RAIL, RESET_EDGES, TRACK,
                         Logic)
from moisa.model import (TEMPERATURE_RANGE_C, TYPED, Loop, Plant, check_parameters, frequency_per_c,
                         lock_codes, warmed)

HOLD_CYCLES = int(TYPED["hold_cycles"].value)
RAMP_C_PER_MS = TYPED["ramp_c_per_ms"].value

# rates of the ramp runs, for the largest ramp tracked
RAMP_RATES_C_PER_MS = (20.0, 50.0, 100.0, 200.0)

# release phases of the dense sweeps, each run with SWEEP_SEEDS noise seeds at every N; the
# relock drifts are these shares of the hold's drift, both ways
STARTUP_PHASES = 256
STARTUP_LIMIT = 4000
RELOCK_PHASES = 128
RELOCK_DRIFT_SHARES = (0.0, 0.25, -0.25, 0.5, -0.5, 0.75, -0.75, 1.0, -1.0)
SWEEP_SEEDS = 3
RELOCK_LIMIT = 2000
SETTLE_CYCLES = 1000
TRACK_CYCLES = 250000
TONE_SETTLE = 1024


def case_seed(*keys):
    return int(np.random.SeedSequence(list(keys)).generate_state(1)[0])


def gain_register(kp, ki):
    return (ki << 4) | kp


def start(params, n, kp=KP_RESET, ki=KI_RESET, seed=0, phase=0.0, noise_on=True, reserve=0):
    """A loop just after reset release, with the gains and N written in its first cycles."""
    logic = Logic()
    plant = Plant(params, n, seed=seed, noise_on=noise_on, phase=phase)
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


def startup_case(params, n, phase_index, kp=KP_RESET, ki=KI_RESET, seed_index=0):
    loop, writes = start(params, n, kp, ki, seed=case_seed(1, n, phase_index, seed_index),
                         phase=phase_index / STARTUP_PHASES)
    cycles = lock_from_reset(loop, writes)
    # rst_n may rise just after an edge, and the port's first step is edge RESET_EDGES
    return None if cycles is None else (cycles + RESET_EDGES - 1) * loop.plant.ref_period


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


def relock_cases(params, n, kp=KP_RESET, ki=KI_RESET, seed_index=0):
    """(drift, phase index, relock time) over the drifts and restart phases; a time is None for
    a miss. Each hold is run once and released at every phase from a copy."""
    per_c = frequency_per_c(params, n)
    drift = hold_drift_c(params)
    loop, writes = start(params, n, kp, ki, seed=case_seed(2, n, seed_index),
                         reserve=SETTLE_CYCLES + HOLD_CYCLES + RELOCK_LIMIT)
    if lock_from_reset(loop, writes) is None:
        return [(0.0, 0, None)]
    loop.advance(SETTLE_CYCLES)
    cases = []
    for share in RELOCK_DRIFT_SHARES:
        held = hold_loop(copy.deepcopy(loop), share * drift, per_c=per_c)
        for phase_index in range(RELOCK_PHASES):
            time = release(copy.deepcopy(held), phase_index / RELOCK_PHASES)
            cases.append((share * drift, phase_index, time))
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
