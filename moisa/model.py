import copy
import os
from concurrent.futures import ProcessPoolExecutor
from typing import NamedTuple

import numpy as np

from moisa import noise
from moisa.logic import (ACC_MAX, BOOST_RUN, FRACTION_BITS, HOLD, KI_RESET, KP_RESET, LOCK_SUM,
                         LOCK_WINDOW, MODE_HOLD, MODE_RUN, N_RESET, RAIL, RUN_LIMIT, SHAPED_CYCLES,
                         TRACK, Logic, boosted_sixteenths, kick_sixteenths, min_ki, step_units)

BANDS = 64
FINE_MAX = 1023
PROP_REST = 3
PROP_MAX = 6

DIVIDE_RATIOS = range(16, 29)

# the ring's white-FM part is given as L(1 MHz) at 6 GHz; its walk a reference cycle is taken
# as the same in every band (equal timing noise)
RING_CARRIER_HZ = 6e9
RING_OFFSET_HZ = 1e6

# the ref-domain copy of ref_lost clears 8 reference edges after reset release, plus about three
# cycles of the mon_clk synchroniser and two of the ref-domain flip-flops
REF_LOST_CLEAR = 13


class Typed(NamedTuple):
    value: float
    unit: str
    basis: str


# typed inputs with their basis, printed by the model bench, which measures all else it uses
TYPED = {
    "reference_floor_dbc": Typed(
        -155.0, "dBc/Hz",
        "white phase-noise floor of the 250 MHz reference at the detector, assumed by the plan; "
        "no reference source is simulated"),
    "detector_noise_s": Typed(
        0.1e-12, "s rms",
        "jitter of the divider and the detector at the compare, an allowance of the plan; "
        "the noise of neither block is simulated"),
    "ramp_c_per_ms": Typed(
        20.0, "C/ms",
        "die temperature ramp of the relock hold and of the ramp run, the rate of the plan"),
    "hold_cycles": Typed(
        25000, "reference cycles",
        "hold before each relock case, 100 us, which drifts 2 C at the ramp rate"),
    "temperature_low_c": Typed(-20.0, "C", "low end of the operating range of the specification"),
    "temperature_high_c": Typed(110.0, "C", "high end of the operating range of the specification"),
    "kit_frequency_per_c": Typed(
        -0.066e-2, "1/C",
        "frequency drift of a kit ring, typed before the oscillator existed; only a plant without "
        "a measured coefficient (the logic bench) uses it, the model bench measures its own"),
}

HOLD_CYCLES = int(TYPED["hold_cycles"].value)
TEMPERATURE_RANGE_C = (TYPED["temperature_low_c"].value, TYPED["temperature_high_c"].value)
RAMP_C_PER_MS = TYPED["ramp_c_per_ms"].value
DRIFT_PER_C = -TYPED["kit_frequency_per_c"].value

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
LONGEST_RUN_TARGET = 105
BANDWIDTH_MARGIN_MHZ = (2.0, 5.0)

# modulation tones for the bandwidth, each analysed over a whole number of periods; the gain
# screen takes a quarter of the record
TONES_HZ = (0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 11e6, 15e6)
TONE_CYCLES = 2 ** 17
SCREEN_TONE_CYCLES = 2 ** 15
TONE_SETTLE = 1024
TONE_SHARE = 0.5

REQUIRED = ("temp", "ref_period_s", "band_period_s", "msb_to_32lsb", "prop_to_lsb", "detector_offset_s",
            "restart_delay_s", "ring_white_dbc", "ring_flicker_corner_hz", "reference_floor_dbc")


def _number(params, key, positive=False):
    try:
        value = float(params[key])
    except KeyError:
        raise ValueError("parameters lack %s" % key) from None
    except (TypeError, ValueError):
        raise ValueError("parameter %s is not a number: %r" % (key, params[key])) from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError("parameter %s out of range: %r" % (key, value))
    return value


def check_parameters(params):
    """Validated copy of a corner's parameters dict; a missing or garbled key raises ValueError."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a dict")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ValueError("parameters lack %s" % ", ".join(missing))
    checked = dict(params)
    for key in ("ref_period_s", "msb_to_32lsb", "prop_to_lsb"):
        checked[key] = _number(params, key, positive=True)
    for key in ("temp", "detector_offset_s", "ring_white_dbc", "reference_floor_dbc"):
        checked[key] = _number(params, key)
    checked["ring_flicker_corner_hz"] = _number(params, "ring_flicker_corner_hz")
    if checked["ring_flicker_corner_hz"] < 0:
        raise ValueError("ring_flicker_corner_hz must not be negative")
    for key, default in (("detector_noise_s", TYPED["detector_noise_s"].value), ("detector_hysteresis_s", 0.0),
                         ("frequency_per_c", TYPED["kit_frequency_per_c"].value)):
        checked[key] = _number(params, key) if key in params else default
    if checked["detector_noise_s"] < 0:
        raise ValueError("detector_noise_s must not be negative")

    try:
        bands = np.array(params["band_period_s"], dtype=float)
    except (TypeError, ValueError):
        raise ValueError("band_period_s is not a table of numbers") from None
    if bands.shape != (BANDS, 2):
        raise ValueError("band_period_s must hold %d (fine 0, fine 1023) pairs, got shape %s"
                         % (BANDS, bands.shape))
    if not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise ValueError("band_period_s holds a non-positive or non-finite period")
    if np.any(bands[:, 1] <= bands[:, 0]):
        raise ValueError("band_period_s has a band whose fine 1023 period is not longer than fine 0")
    checked["band_period_s"] = bands

    try:
        low, high = (float(value) for value in params["restart_delay_s"])
    except (TypeError, ValueError):
        raise ValueError("restart_delay_s must be a (min, max) pair") from None
    if not (np.isfinite(low) and np.isfinite(high)) or high < low:
        raise ValueError("restart_delay_s must be a finite (min, max) pair with min <= max")
    checked["restart_delay_s"] = (low, high)
    return checked


def effective_gains(kp, ki):
    """Register gains as the logic reads them back."""
    if not (0 <= kp <= 15 and 0 <= ki <= 7):
        raise ValueError("KP must be 0..15 and KI 0..7, got %r, %r" % (kp, ki))
    kp = max(int(kp), 3)
    return kp, max(int(ki), min_ki(kp))


def gain_register(kp, ki):
    return (ki << 4) | kp


class Plant:
    """Oscillator, divider and detector once a reference cycle.

    Call edge() at every rising reference edge with the codes the logic set at that
    edge. It returns the sign of the compare at this edge, which the logic takes at
    the next one, and then runs the oscillator for one reference period on the codes.
    """

    def __init__(self, params, n, seed=0, noise_on=True, phase=0.0, block=2 ** 16):
        self.params = check_parameters(params)
        if n not in DIVIDE_RATIOS:
            raise ValueError("N must be 16 to 28, got %r" % n)
        self.n = n
        self.ref_period = self.params["ref_period_s"]
        bands = self.params["band_period_s"]
        self.t0 = bands[:, 0]
        msb = 32 * self.params["msb_to_32lsb"]
        self.msb_weight = msb
        self.slope = (bands[:, 1] - bands[:, 0]) / (31 * msb + 31)
        self.prop_to_lsb = self.params["prop_to_lsb"]
        self.offset = self.params["detector_offset_s"]
        self.hysteresis = self.params["detector_hysteresis_s"]
        self.last_sign = 0
        self.delay = self.params["restart_delay_s"]

        self.period_scale = 1.0
        self.modulation = None
        self.theta = float(phase) % 1.0
        self.x = 0.0
        self.error = np.nan
        self.reference = 0.0
        self.edge_index = 0
        self.running = False

        self.noise_on = noise_on
        self.rng = np.random.default_rng(seed)
        self.block = int(block)
        constant = noise.white_fm_constant(self.params["ring_white_dbc"], RING_OFFSET_HZ, RING_CARRIER_HZ)
        self.walk = np.sqrt(constant * self.ref_period)
        self.constant = constant
        self.reference_jitter = noise.reference_jitter_s(self.params["reference_floor_dbc"], 1 / self.ref_period)
        self.sources = {name: np.zeros(0) for name in ("ring_white", "ring_flicker", "reference", "detector")}

    def _extend(self, count):
        count = max(count, self.block)
        fresh = {
            "ring_white": self.walk * self.rng.standard_normal(count),
            "ring_flicker": noise.flicker_increments(count, self.ref_period, self.constant,
                                                     self.params["ring_flicker_corner_hz"], self.rng),
            "reference": self.reference_jitter * self.rng.standard_normal(count),
            "detector": self.params["detector_noise_s"] * self.rng.standard_normal(count),
        }
        for name, values in fresh.items():
            if not self.noise_on:
                values = np.zeros(count)
            self.sources[name] = np.concatenate([self.sources[name], values])

    def reserve(self, cycles):
        """Draw the noise for the next cycles in one block, so the flicker spans the whole run."""
        needed = self.edge_index + cycles - len(self.sources["ring_white"])
        if needed > 0:
            self._extend(needed)

    def period(self, coarse, fine, prop=PROP_REST):
        if not (0 <= coarse < BANDS and 0 <= fine <= FINE_MAX and 0 <= prop <= PROP_MAX):
            raise ValueError("codes out of range: coarse %r, fine %r, prop %r" % (coarse, fine, prop))
        msb, lsb = divmod(int(fine), 32)
        units = msb * self.msb_weight + lsb + self.prop_to_lsb * (prop - PROP_REST)
        return (self.t0[coarse] + units * self.slope[coarse]) * self.period_scale

    def restart_phase(self):
        """Fraction of a DCO period from the reference edge to the next rising DCO edge."""
        return (-self.theta) % 1.0

    def edge(self, coarse, fine, prop, div_rst_n=1):
        k = self.edge_index
        if k >= len(self.sources["ring_white"]):
            self._extend(self.block)
        reference = self.sources["reference"][k]
        if self.modulation is not None:
            amplitude, frequency = self.modulation
            reference += amplitude * np.sin(2 * np.pi * frequency * k * self.ref_period)
        self.reference = reference

        # compare at this edge; the trip moves against the last sign by half the hysteresis
        up = dn = 0
        self.error = np.nan
        if self.running:
            self.error = self.x - reference
            trip = self.offset - self.last_sign * self.hysteresis / 2
            if self.error + self.sources["detector"][k] > trip:
                up = 1
            else:
                dn = 1
        self.last_sign = up - dn

        # one reference period on the new codes
        period = self.period(coarse, fine, prop)
        gained = self.n * period - self.ref_period + self.sources["ring_white"][k] + self.sources["ring_flicker"][k]
        if div_rst_n and not self.running:
            # the delay range is measured at 6 GHz, and its span is the wait for the next DCO edge
            low, high = self.delay
            wait = (high - low) * RING_CARRIER_HZ * period
            self.x = reference + gained + low + self.restart_phase() * wait
        elif div_rst_n:
            self.x += gained
        self.running = bool(div_rst_n)
        self.theta = (self.theta + self.ref_period / period) % 1.0
        self.edge_index += 1
        return up, dn


# longest stretch of a fast run between two looks at the noise arrays
FAST_CHUNK = 8192


class Loop:
    """The logic's Python port closed around a plant."""

    def __init__(self, logic, plant):
        self.logic = logic
        self.plant = plant
        self.sign = (0, 0)
        self.cycle = 0
        self.out = None
        self.trace = None
        self.reference_returns = REF_LOST_CLEAR

    def record(self):
        self.trace = []

    def step(self):
        if self.cycle == self.reference_returns:
            self.logic.set_ref_lost(False)
        out = self.logic.step(*self.sign)
        self.plant.n = 16 + out.p
        self.sign = self.plant.edge(out.coarse, out.fine, out.prop, out.div_rst_n)
        self.out = out
        self.cycle += 1
        if self.trace is not None:
            self.trace.append((self.plant.error, self.plant.x, self.plant.reference, self.sign[0] - self.sign[1],
                               out.coarse, out.fine, out.prop, out.lock, out.state))
        return out

    def advance(self, cycles, scales=None):
        """Step `cycles` times, with the ring's period scale set to scales[k] before step k when
        scales is given. Settled TRACK and a requested HOLD run in a lean copy of the logic's
        rules and the plant's edge, which keeps the order of every floating-point operation, so
        the trace equals one made step by step."""
        done = 0
        while done < cycles:
            if self._plain():
                done += self._fast(cycles - done, scales, done)
            if done < cycles:
                if scales is not None:
                    self.plant.period_scale = scales[done]
                self.step()
                done += 1

    def _plain(self):
        """True in settled TRACK and in a requested HOLD, with no write or lost reference."""
        if not isinstance(self.logic, Logic) or self.logic.writes:
            return False
        q = self.logic.q
        if q.ref_lost:
            return False
        if q.state == HOLD:
            return q.mode == MODE_HOLD
        return q.state == TRACK and q.mode == MODE_RUN and not q.reband and q.shaped == SHAPED_CYCLES

    def _fast(self, count, scales, index):
        """Up to `count` steps while the loop stays plain; the count taken. A step that would
        drop to ACQUIRE or re-band is left to the logic itself."""
        plant, q = self.plant, self.logic.q
        count = min(count, FAST_CHUNK)
        first = plant.edge_index
        while len(plant.sources["ring_white"]) < first + count:
            plant._extend(plant.block)
        reference_noise, detector_noise, white, flicker = (
            plant.sources[name][first:first + count].tolist()
            for name in ("reference", "detector", "ring_white", "ring_flicker"))

        # plant
        t0, slopes = plant.t0.tolist(), plant.slope.tolist()
        msb_weight, prop_to_lsb = plant.msb_weight, plant.prop_to_lsb
        ref_period, trip_offset, hysteresis = plant.ref_period, plant.offset, plant.hysteresis
        low, high = plant.delay
        modulation = plant.modulation
        scale = float(plant.period_scale)
        theta, x = float(plant.theta), float(plant.x)
        error_s, reference = float(plant.error), float(plant.reference)
        last_sign, running = plant.last_sign, plant.running
        n = plant.n = q.n

        # logic
        tracking = q.state == TRACK
        coarse, fine, prop, lock, state, div_rst_n = q.coarse, q.fine, q.prop, q.lock, q.state, q.div_rst_n
        kick_size = kick_sixteenths(q.kp, n) << (FRACTION_BITS - 4)
        boosted_size = boosted_sixteenths(kick_sixteenths(q.kp, n)) << (FRACTION_BITS - 4)
        increment = step_units(q.ki, n)
        acc, carried, kick = q.acc, q.error, q.kick
        up_history, dn_history, fill, sign_sum = q.up_history, q.dn_history, q.fill, q.sign_sum
        run, run_slow = q.run, q.run_slow
        mask = (1 << LOCK_WINDOW) - 1
        fraction_mask = (1 << FRACTION_BITS) - 1
        up, dn = self.sign
        trace = self.trace

        done = 0
        for k in range(count):
            if tracking:
                informed = bool(up) != bool(dn)
                slow = bool(up) and not dn
                if informed:
                    next_run = min(run + 1, RUN_LIMIT) if (run and int(slow) == run_slow) else 1
                else:
                    next_run = 0
                whole = acc >> FRACTION_BITS
                if next_run >= RUN_LIMIT or whole < RAIL or whole > FINE_MAX - RAIL:
                    break

                # lock detector
                sign = (1 if slow else -1) if informed else 0
                oldest = ((up_history >> 31 & 1) - (dn_history >> 31 & 1)) if fill == LOCK_WINDOW else 0
                sign_sum += sign - oldest
                fill = min(fill + 1, LOCK_WINDOW)
                up_history = (up_history << 1 | int(sign > 0)) & mask
                dn_history = (dn_history << 1 | int(sign < 0)) & mask
                if fill == LOCK_WINDOW and abs(sign_sum) <= LOCK_SUM:
                    lock = 1
                run = next_run
                if informed:
                    run_slow = int(slow)

                # accumulator, kick and shaper
                size = boosted_size if run > BOOST_RUN else kick_size
                if informed:
                    if slow:
                        acc = max(acc - increment, 0)
                        kick = -size
                    else:
                        acc = min(acc + increment, ACC_MAX)
                        kick = size
                else:
                    kick = 0
                shaped = (acc & fraction_mask) + kick + carried
                carried = shaped & fraction_mask
                fine = acc >> FRACTION_BITS
                prop = PROP_REST + (shaped >> FRACTION_BITS)
                div_rst_n = 1
                if not 0 <= prop <= PROP_MAX:
                    raise ValueError("codes out of range: coarse %r, fine %r, prop %r" % (coarse, fine, prop))

            # compare at this edge, then one reference period on the codes
            if scales is not None:
                scale = scales[index + k]
            reference = reference_noise[k]
            if modulation is not None:
                amplitude, frequency = modulation
                reference += float(amplitude * np.sin(2 * np.pi * frequency * (first + k) * ref_period))
            up = dn = 0
            error_s = np.nan
            if running:
                error_s = x - reference
                if error_s + detector_noise[k] > trip_offset - last_sign * hysteresis / 2:
                    up = 1
                else:
                    dn = 1
            last_sign = up - dn
            msb, lsb = divmod(fine, 32)
            units = msb * msb_weight + lsb + prop_to_lsb * (prop - PROP_REST)
            period = (t0[coarse] + units * slopes[coarse]) * scale
            gained = n * period - ref_period + white[k] + flicker[k]
            if div_rst_n and not running:
                x = reference + gained + low + ((-theta) % 1.0) * ((high - low) * RING_CARRIER_HZ * period)
            elif div_rst_n:
                x += gained
            running = bool(div_rst_n)
            theta = (theta + ref_period / period) % 1.0
            if trace is not None:
                trace.append((error_s, x, reference, up - dn, coarse, fine, prop, lock, state))
            done += 1

        if done:
            if tracking:
                q.acc, q.error, q.kick, q.fine, q.prop, q.div_rst_n = acc, carried, kick, fine, prop, 1
                q.up_history, q.dn_history, q.fill, q.sign_sum = up_history, dn_history, fill, sign_sum
                q.run, q.run_slow, q.lock = run, run_slow, lock
            plant.period_scale = scale
            plant.theta, plant.x, plant.error, plant.reference = theta, x, error_s, reference
            plant.last_sign, plant.running = last_sign, running
            plant.edge_index = first + done
            self.sign = (up, dn)
            self.out = self.logic.outputs()
            self.cycle += done
        return done

    def run_until(self, condition, limit):
        """Step until condition(out) holds; the cycles taken, or None at the limit."""
        for count in range(1, limit + 1):
            if condition(self.step()):
                return count
        return None

    def arrays(self):
        names = ("error", "x", "reference", "sign", "coarse", "fine", "prop", "lock", "state")
        columns = list(zip(*self.trace)) if self.trace else [[] for _ in names]
        return {name: np.array(column) for name, column in zip(names, columns)}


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


def worst_us(times, limit_us):
    """Largest time in us, or the limit when any case missed (None)."""
    if not times or any(time is None for time in times):
        return limit_us
    return max(times) * 1e6


def _seed(*keys):
    return int(np.random.SeedSequence(list(keys)).generate_state(1)[0])


def startup_case(params, n, phase_index, kp=KP_RESET, ki=KI_RESET, seed_index=0):
    loop, writes = start(params, n, kp, ki, seed=_seed(1, n, phase_index, seed_index),
                         phase=phase_index / STARTUP_PHASES)
    cycles = lock_from_reset(loop, writes)
    return None if cycles is None else cycles * loop.plant.ref_period


def hold_drift_c(params, rate=None):
    """Temperature change (C) over a hold of HOLD_CYCLES at the ramp rate (C/ms)."""
    return (rate or RAMP_C_PER_MS) * 1e3 * HOLD_CYCLES * params["ref_period_s"]


def relock_cases(params, n, kp=KP_RESET, ki=KI_RESET, seed_index=0):
    """(drift, phase index, relock time) over the drifts and restart phases; a time is None for
    a miss. Each hold is run once and released at every phase from a copy."""
    per_c = params.get("frequency_per_c", TYPED["kit_frequency_per_c"].value)
    drift = hold_drift_c(params)
    loop, writes = start(params, n, kp, ki, seed=_seed(2, n, seed_index),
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


def warmed(delta_c, per_c=None):
    """Period scale of the ring after delta_c of warming, for a frequency change of per_c (1/C),
    by default the typed kit figure."""
    per_c = TYPED["kit_frequency_per_c"].value if per_c is None else per_c
    return 1 / (1 + per_c * delta_c)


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
    loop, writes = start(params, n, kp, ki, seed=_seed(6, n), reserve=SETTLE_CYCLES + cycles)
    lock_from_reset(loop, writes)
    loop.advance(SETTLE_CYCLES)
    loop.record()
    per_c = params["frequency_per_c"]
    loop.advance(cycles, [warmed((end - temperature) * (k + 1) / cycles, per_c) for k in range(cycles)])
    trace = loop.arrays()
    return {
        "ramp_c": end - temperature,
        "ramp_lock_drops": lock_drops(trace["lock"]),
        "ramp_band_steps": int(np.sum(np.diff(trace["coarse"]) != 0)),
        "ramp_start_err": int(loop.out.start_err),
        "ramp_longest_run": longest_run(trace["sign"]),
    }


def largest_rate(ramps):
    """Largest ramp rate (C/ms) up to which no ramp dropped the lock flag or raised start_err,
    from {rate: ramp_run result}; 0 when the slowest one already did."""
    tracked = 0.0
    for rate in sorted(ramps):
        if ramps[rate]["ramp_lock_drops"] or ramps[rate]["ramp_start_err"]:
            break
        tracked = rate
    return tracked


def longest_run(signs):
    """Longest run of one sign; a compare with no sign (0) ends a run, as in the logic."""
    signs = np.asarray(signs)
    if signs.size == 0:
        return 0
    change = np.flatnonzero(np.diff(signs) != 0)
    edges = np.concatenate([[-1], change, [signs.size - 1]])
    lengths = np.diff(edges)
    return int(np.max(lengths[signs[edges[1:]] != 0], initial=0))


def lock_drops(lock):
    """Falls of the lock flag; a trace that starts low counts one, because it should start locked."""
    lock = np.concatenate([[1], np.asarray(lock, dtype=int)])
    return int(np.sum((lock[:-1] == 1) & (lock[1:] == 0)))


def tracking_run(params, n=N_RESET, kp=KP_RESET, ki=KI_RESET, cycles=TRACK_CYCLES, seed=None):
    """The trace of cycles after lock and SETTLE_CYCLES more. A loop that did not lock by
    STARTUP_LIMIT is traced all the same, and its figures show it."""
    loop, writes = start(params, n, kp, ki, seed=_seed(3, n) if seed is None else seed,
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


def jitter_figures(trace, params, n=N_RESET):
    params = check_parameters(params)
    period = params["ref_period_s"]
    carrier = n / period
    f, s_x = noise.time_error_psd(trace["x"], period)
    total = noise.rms_jitter(f, s_x)
    sources = trace["sources"]
    split_sources = {
        "ring white": np.asarray(sources["ring_white"]),
        "ring flicker": np.asarray(sources["ring_flicker"]),
        "reference": np.asarray(sources["reference"]),
        "detector": np.asarray(sources["detector"]),
    }
    f_split, s_total, parts, residual = noise.split_by_source(trace["x"], split_sources, period)
    parts["sign loop and shaper"] = residual
    low = max(noise.JITTER_LOW_HZ, f_split[0])
    split = {name: noise.rms_jitter(f_split, np.maximum(part, 1e-60), low) for name, part in parts.items()}
    return {
        "jitter_rms_s": total,
        "carrier_hz": carrier,
        "f": f, "s_x": s_x,
        "split_f": f_split, "split_total": s_total, "split": parts, "split_rms_s": split,
        "lock_drops": lock_drops(trace["lock"]),
        "longest_run": longest_run(trace["sign"]),
        "error_rms_s": float(np.sqrt(np.nanmean(trace["error"] ** 2))),
    }


def lock_in(x, reference, frequency, period):
    """Complex ratio of x to reference at one tone, over a whole number of its periods."""
    x = np.asarray(x, dtype=float)
    reference = np.asarray(reference, dtype=float)
    k = np.arange(x.size)
    cycles = frequency * period * x.size
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError("the record is not a whole number of periods of %g Hz" % frequency)
    basis = np.exp(-2j * np.pi * frequency * period * k)
    trend = np.polyval(np.polyfit(k, x, 1), k)
    return np.sum((x - trend) * basis) / np.sum((reference - reference.mean()) * basis)


def tone(frequency, period, cycles=SCREEN_TONE_CYCLES):
    """Nearest tone with a whole number of periods in the record."""
    return max(1, round(frequency * period * cycles)) / (period * cycles)


def corner_frequency(frequencies, gains, level=1 / np.sqrt(2)):
    """First frequency where a low-pass gain falls through level, interpolated in log f.

    Below the first tone or above the last the result is clamped to that tone.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size < 2 or frequencies.size != gains.size:
        raise ValueError("need at least two tones with one gain each")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(gains)):
        raise ValueError("tones must increase and gains must be finite")
    if gains[0] < level:
        return float(frequencies[0])
    below = np.flatnonzero(gains < level)
    if below.size == 0:
        return float(frequencies[-1])
    i = below[0]
    fraction = (gains[i - 1] - level) / (gains[i - 1] - gains[i])
    return float(np.exp(np.log(frequencies[i - 1]) + fraction * np.log(frequencies[i] / frequencies[i - 1])))


def tone_response(snapshot, frequency, amplitude):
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


def _tone_job(arguments):
    return abs(tone_response(*arguments))


def bandwidth(snapshot, amplitude, tones=TONES_HZ, pool=None):
    """-3 dB frequency of the locked loop from a run at each tone, with the tones and their
    gains; the runs go to pool when one is given."""
    period = snapshot.plant.ref_period
    frequencies = sorted({tone(f, period) for f in tones})
    jobs = [(snapshot, f, amplitude) for f in frequencies]
    gains = list(pool.map(_tone_job, jobs)) if pool is not None else [_tone_job(job) for job in jobs]
    return corner_frequency(frequencies, gains), frequencies, gains


class Tracker:
    """TRACK at fixed register gains: accumulator, band-scaled kick and the error-feedback shaper.

    Used for the gain sweep and the phase-step prediction, where the sequencer has
    nothing to do. It follows the logic's TRACK rules cycle for cycle.
    """

    def __init__(self, n, kp, ki, acc):
        kp, ki = effective_gains(kp, ki)
        self.kick = 64 * kick_sixteenths(kp, n)
        self.boosted = 64 * boosted_sixteenths(kick_sixteenths(kp, n))
        self.increment = step_units(ki, n)
        self.acc = int(acc)
        self.carry = 0
        self.decided = 0
        self.run = 0
        self.run_slow = False

    def step(self, up, dn):
        kick = 0
        informed = bool(up) != bool(dn)
        slow = bool(up) and not dn
        if not informed:
            self.run = 0
        elif self.run and slow == self.run_slow:
            self.run = min(self.run + 1, RUN_LIMIT)
        else:
            self.run = 1
        self.run_slow = slow
        size = self.boosted if self.run > BOOST_RUN else self.kick
        if up and not dn:
            self.acc -= self.increment
            kick = -size
        elif dn and not up:
            self.acc += self.increment
            kick = size
        fraction = self.acc & 1023
        self.decided = fraction + kick
        total = self.decided + self.carry
        shaped = total >> 10
        self.carry = total - (shaped << 10)
        return self.acc >> 10, PROP_REST + shaped


def _start_acc(start_acc):
    if isinstance(start_acc, float) and not start_acc.is_integer():
        raise ValueError("start_acc is a 10.10 integer (1/1024 LSB), got %r" % start_acc)
    start_acc = int(start_acc)
    if not 16 * 1024 <= start_acc <= 1008 * 1024 - 1:
        raise ValueError("start_acc %d (1/1024 LSB) is outside TRACK's 16..1007 LSB" % start_acc)
    return start_acc


def step_response(params, n, kp, ki, start_acc, band, step_s, cycles, drift_s=0.0):
    """Time error at each compare after a phase step, noise off, from a frequency-locked start in TRACK.

    start_acc is the accumulator in 1/1024 LSB. The oscillator is trimmed so that
    the start codes, fraction included, gain drift_s a reference cycle. The first
    entry is the compare at the edge where the start codes are applied, at step_s.
    """
    start_acc = _start_acc(start_acc)
    plant = Plant(params, n, noise_on=False)
    if not 0 <= band < BANDS:
        raise ValueError("band %r out of 0..%d" % (band, BANDS - 1))
    fraction = (start_acc & 1023) / 1024
    mean = plant.period(band, start_acc >> 10) + fraction * plant.prop_to_lsb * plant.slope[band]
    plant.period_scale = (plant.ref_period + drift_s) / (n * mean)
    plant.running = True
    plant.x = float(step_s)
    tracker = Tracker(n, kp, ki, start_acc)
    errors = np.empty(int(cycles))
    sign = (0, 0)
    for k in range(int(cycles)):
        fine, prop = tracker.step(*sign)
        sign = plant.edge(band, fine, prop)
        errors[k] = plant.error
    return errors


def tracker_run(params, n, kp, ki, cycles, seed, modulation=None):
    """Noisy TRACK at fixed gains from a locked start, for the gain sweep; None if the
    accumulator reaches a re-band rail, which this sweep does not follow."""
    plant = Plant(params, n, seed=seed)
    band, acc = lock_codes(plant)
    plant.reserve(cycles)
    plant.running = True
    plant.modulation = modulation
    tracker = Tracker(n, kp, ki, acc)
    run = _tracker_cycles(plant, tracker, band, cycles)
    if run is None:
        return None
    x, signs = run
    return np.array(x), np.array(signs), plant.sources["reference"][:cycles]


def _tracker_cycles(plant, tracker, band, cycles):
    """Tracker.step and Plant.edge in one loop of plain floats, in the same order of
    operations, on noise already reserved; the time error and sign of every compare, or None
    at a rail. The plant and the tracker are left as they were."""
    first = plant.edge_index
    reference_noise, detector_noise, white, flicker = (
        plant.sources[name][first:first + cycles].tolist()
        for name in ("reference", "detector", "ring_white", "ring_flicker"))
    t0, slope = float(plant.t0[band]), float(plant.slope[band])
    msb_weight, prop_to_lsb, scale = plant.msb_weight, plant.prop_to_lsb, plant.period_scale
    ref_period, offset, hysteresis, n = plant.ref_period, plant.offset, plant.hysteresis, plant.n
    modulation = plant.modulation
    x, last_sign = float(plant.x), plant.last_sign
    kick_size, boosted, increment = tracker.kick, tracker.boosted, tracker.increment
    acc, carry, run, run_slow = tracker.acc, tracker.carry, tracker.run, tracker.run_slow
    xs, signs = [0.0] * cycles, [0] * cycles
    up = dn = 0
    for k in range(cycles):
        # tracker
        kick = 0
        informed = bool(up) != bool(dn)
        slow = bool(up) and not dn
        if not informed:
            run = 0
        elif run and slow == run_slow:
            run = min(run + 1, RUN_LIMIT)
        else:
            run = 1
        run_slow = slow
        size = boosted if run > BOOST_RUN else kick_size
        if up and not dn:
            acc -= increment
            kick = -size
        elif dn and not up:
            acc += increment
            kick = size
        total = (acc & 1023) + kick + carry
        shaped = total >> 10
        carry = total - (shaped << 10)
        fine, prop = acc >> 10, PROP_REST + shaped
        if not 16 <= fine <= 1007:
            return None
        if not 0 <= prop <= PROP_MAX:
            raise ValueError("codes out of range: coarse %r, fine %r, prop %r" % (band, fine, prop))

        # plant
        reference = reference_noise[k]
        if modulation is not None:
            amplitude, frequency = modulation
            reference += float(amplitude * np.sin(2 * np.pi * frequency * (first + k) * ref_period))
        if x - reference + detector_noise[k] > offset - last_sign * hysteresis / 2:
            up, dn = 1, 0
        else:
            up, dn = 0, 1
        last_sign = up - dn
        msb, lsb = divmod(fine, 32)
        units = msb * msb_weight + lsb + prop_to_lsb * (prop - PROP_REST)
        period = (t0 + units * slope) * scale
        x += n * period - ref_period + white[k] + flicker[k]
        xs[k] = x
        signs[k] = last_sign
    return xs, signs


def lock_codes(plant):
    """Band and 10.10 accumulator that put N periods at the reference period, the band nearest mid-scale."""
    target = plant.ref_period / plant.n / plant.period_scale
    best = None
    for band in range(BANDS):
        units = (target - plant.t0[band]) / plant.slope[band]
        msb = int(np.clip(units // plant.msb_weight, 0, 31))
        code = 32 * msb + units - msb * plant.msb_weight
        if 16 <= code < 1008 and (best is None or abs(code - 511.5) < abs(best[1] - 511.5)):
            best = (band, code)
    if best is None:
        raise ValueError("no band reaches %.4g GHz" % (1e-9 / target))
    band, code = best
    return band, int(round(code * 1024))


def gain_candidates():
    """Every KP from 3 to 15 with its smallest KI and the two above it."""
    candidates = []
    for kp in range(3, 16):
        floor = min_ki(kp)
        candidates += [(kp, ki) for ki in range(floor, min(floor + 2, 7) + 1)]
    return candidates


def screen_gains(params, n=N_RESET, cycles=TRACK_CYCLES, candidates=None, pool=None):
    """Bandwidth, longest run and rms error of gain pairs, from TRACK alone at fixed gains."""
    params = check_parameters(params)
    if candidates is None:
        candidates = gain_candidates()
    jobs = [(params, n, kp, ki, cycles) for kp, ki in candidates]
    results = list(pool.map(_screen_job, jobs)) if pool is not None else [_screen_job(job) for job in jobs]
    return dict(zip(candidates, results))


def select_gains(params, pool=None):
    """choose_gains over the screen, with the reset gains screened first. Where they serve,
    no other pair can be chosen, so the rest of the screen is not run."""
    reset = (KP_RESET, KI_RESET)
    first = screen_gains(params, candidates=[reset])
    chosen, reset_serves = choose_gains(first)
    if reset_serves:
        return chosen, reset_serves
    others = [pair for pair in gain_candidates() if pair != reset]
    return choose_gains({**first, **screen_gains(params, candidates=others, pool=pool)})


def _screen_job(arguments):
    params, n, kp, ki, cycles = arguments
    period = params["ref_period_s"]
    lost = {"bandwidth_hz": np.nan, "longest_run": cycles, "error_rms_s": np.inf}
    run = tracker_run(params, n, kp, ki, cycles, seed=_seed(4, kp, ki))
    if run is None:
        return lost
    x, signs, reference = run
    error = float(np.std(x - reference))
    frequencies = sorted({tone(f, period) for f in TONES_HZ})
    gains = []
    for frequency in frequencies:
        amplitude = TONE_SHARE * error
        run = tracker_run(params, n, kp, ki, TONE_SETTLE + SCREEN_TONE_CYCLES, seed=_seed(5, kp, ki),
                          modulation=(amplitude, frequency))
        if run is None:
            return lost
        k = np.arange(TONE_SETTLE, TONE_SETTLE + SCREEN_TONE_CYCLES)
        modulation = amplitude * np.sin(2 * np.pi * frequency * k * period)
        gains.append(abs(lock_in(run[0][TONE_SETTLE:], modulation, frequency, period)))
    return {
        "bandwidth_hz": corner_frequency(frequencies, gains),
        "longest_run": longest_run(signs),
        "error_rms_s": error,
    }


def choose_gains(screen):
    """Reset gains when they serve with margin, otherwise the serving pair with the smallest error."""
    low, high = BANDWIDTH_MARGIN_MHZ

    def serves(result):
        return low <= result["bandwidth_hz"] / 1e6 <= high and result["longest_run"] <= LONGEST_RUN_TARGET

    reset_serves = (KP_RESET, KI_RESET) in screen and serves(screen[(KP_RESET, KI_RESET)])
    if reset_serves:
        return (KP_RESET, KI_RESET), True
    serving = [pair for pair, result in screen.items() if serves(result)]
    if not serving:
        return None, False
    return min(serving, key=lambda pair: screen[pair]["error_rms_s"]), False


def _workers():
    return max(1, min(3, int(os.environ.get("MOISA_WORKERS", "3"))))


def _held_job(params, n, kp, ki):
    trace, _ = tracking_run(params, n, kp, ki)
    return lock_drops(trace["lock"]), longest_run(trace["sign"])


def _startup_job(params, n, kp, ki, seed_index):
    return [(phase, startup_case(params, n, phase, kp, ki, seed_index))
            for phase in range(STARTUP_PHASES)]


def _relock_job(params, n, kp, ki, seed_index):
    return relock_cases(params, n, kp, ki, seed_index)


def _worst(cases):
    """The case with the longest time, a miss (None) first."""
    return max(cases, key=lambda case: np.inf if case[-1] is None else case[-1])


def _locked_job(params, kp, ki):
    """Jitter figures and the snapshot for the tones, of 1 ms of tracking at N_RESET."""
    trace, snapshot = tracking_run(params, N_RESET, kp, ki)
    return jitter_figures(trace, params), snapshot


def _tone_futures(snapshot, amplitude, pool, tones=TONES_HZ):
    period = snapshot.plant.ref_period
    frequencies = sorted({tone(f, period) for f in tones})
    return frequencies, [pool.submit(_tone_job, (snapshot, f, amplitude)) for f in frequencies]


def figures(params, plot_dir=None, workers=None):
    """The model's figures at one corner, as a dict of name to value, and the plots if plot_dir
    is given. The parameters must carry the ring's measured temperature coefficient."""
    if "frequency_per_c" not in params:
        raise ValueError("parameters lack frequency_per_c, the ring's measured temperature coefficient")
    params = check_parameters(params)
    # the same loop with a detector that has no memory of its last decision
    plain = dict(params, detector_hysteresis_s=0.0)
    period = params["ref_period_s"]
    result = {}

    with ProcessPoolExecutor(max_workers=workers or _workers()) as pool:
        chosen, reset_serves = select_gains(params, pool)
        kp, ki = chosen if chosen is not None else (KP_RESET, KI_RESET)
        result["kp"] = kp
        result["ki"] = ki
        result["reset_gains_serve"] = int(reset_serves)
        result["gains_found"] = int(chosen is not None)

        # longest runs first, so that the pool stays full to the end
        locked = {name: pool.submit(_locked_job, case, kp, ki) for name, case in (("", params), ("plain", plain))}
        ramps = {rate: pool.submit(ramp_run, params, N_RESET, kp, ki, rate) for rate in RAMP_RATES_C_PER_MS}
        ends = {n: pool.submit(_held_job, params, n, kp, ki) for n in (DIVIDE_RATIOS[0], DIVIDE_RATIOS[-1])}
        relock_jobs = {(n, seed): pool.submit(_relock_job, params, n, kp, ki, seed)
                       for n in DIVIDE_RATIOS for seed in range(SWEEP_SEEDS)}
        startup_jobs = {(n, seed): pool.submit(_startup_job, params, n, kp, ki, seed)
                        for n in DIVIDE_RATIOS for seed in range(SWEEP_SEEDS)}

        jitters, tones = {}, {}
        for name, job in locked.items():
            jitters[name], snapshot = job.result()
            amplitude = TONE_SHARE * jitters[name]["error_rms_s"]
            tones[name] = (amplitude,) + _tone_futures(snapshot, amplitude, pool)
        responses = {}
        for name, (amplitude, frequencies, jobs) in tones.items():
            gains = [job.result() for job in jobs]
            responses[name] = (amplitude, corner_frequency(frequencies, gains), gains)

        startup_cases = [(n, phase, seed, time) for (n, seed), job in startup_jobs.items()
                         for phase, time in job.result()]
        relock_cases_all = [(n, phase, drift, seed, time) for (n, seed), job in relock_jobs.items()
                            for drift, phase, time in job.result()]
        held = {n: job.result() for n, job in ends.items()}
        ramped = {rate: job.result() for rate, job in ramps.items()}

    startups = [case[-1] for case in startup_cases]
    relocks = [case[-1] for case in relock_cases_all]
    relock_pairs = [(case[2], case[-1]) for case in relock_cases_all]
    limit_us = STARTUP_LIMIT * period * 1e6
    result["startup_lock_us"] = worst_us(startups, limit_us)
    worst = _worst(startup_cases)
    result["startup_worst_n"], result["startup_worst_phase"], result["startup_worst_seed"] = worst[:3]
    result["startup_cases"] = len(startups)
    result["startup_misses"] = startups.count(None)
    relock_limit_us = RELOCK_LIMIT * period * 1e6
    result["relock_us"] = worst_us(relocks, relock_limit_us)
    for name, chosen_sign in (("warm", 1), ("cool", -1), ("still", 0)):
        result["relock_%s_us" % name] = worst_us([time for drift, time in relock_pairs
                                                 if np.sign(drift) == chosen_sign], relock_limit_us)
    result["relock_cases"] = len(relocks)
    worst = _worst(relock_cases_all)
    (result["relock_worst_n"], result["relock_worst_phase"], result["relock_worst_drift_c"],
     result["relock_worst_seed"]) = worst[:4]
    result["relock_misses"] = relocks.count(None)
    result["hold_us"] = HOLD_CYCLES * period * 1e6
    result["hold_drift_c"] = hold_drift_c(params)

    jitter = jitters[""]
    result["jitter_rms_ps"] = jitter["jitter_rms_s"] * 1e12
    for name, value in jitter["split_rms_s"].items():
        result["jitter_%s_ps" % name.replace(" and ", "_").replace(" ", "_")] = value * 1e12
    result["lock_drops"] = jitter["lock_drops"]
    result["longest_run"] = jitter["longest_run"]
    result["error_rms_ps"] = jitter["error_rms_s"] * 1e12

    for n, (drops, run) in held.items():
        result["lock_drops_n%d" % n], result["longest_run_n%d" % n] = drops, run
    result.update(ramped[RAMP_C_PER_MS])
    for rate, ramp in ramped.items():
        result["ramp_drops_at_%d" % rate] = ramp["ramp_lock_drops"]
        result["ramp_start_err_at_%d" % rate] = ramp["ramp_start_err"]
    result["ramp_max_c_per_ms"] = largest_rate(ramped)

    amplitude, corner, gains = responses[""]
    result["bandwidth_mhz"] = corner / 1e6
    result["peaking_db"] = 20 * np.log10(max(gains))
    result["modulation_ps"] = amplitude * 1e12
    result["detector_noise_ps"] = params["detector_noise_s"] * 1e12
    result["detector_hysteresis_ps"] = params["detector_hysteresis_s"] * 1e12

    _, corner, gains = responses["plain"]
    result["jitter_rms_no_hysteresis_ps"] = jitters["plain"]["jitter_rms_s"] * 1e12
    result["peaking_no_hysteresis_db"] = 20 * np.log10(max(gains))
    result["bandwidth_no_hysteresis_mhz"] = corner / 1e6
    result["lock_drops_no_hysteresis"] = jitters["plain"]["lock_drops"]

    if plot_dir is not None:
        plot_startup(params, kp, ki, os.path.join(plot_dir, "model_startup.png"))
        plot_phase_noise(jitter, os.path.join(plot_dir, "model_phase_noise.png"))
    return result


def typed_values():
    """name, value and basis of every typed input, for the bench log."""
    return [(name, entry.value, "%s, %s" % (entry.unit, entry.basis)) for name, entry in TYPED.items()]


def startup_trace(params, n=N_RESET, kp=KP_RESET, ki=KI_RESET, phase=0.0):
    loop, writes = start(params, n, kp, ki, seed=_seed(1, n, 0), phase=phase)
    loop.record()
    cycles = lock_from_reset(loop, writes)
    loop.advance(200)
    return loop.arrays(), cycles


def plot_startup(params, kp, ki, path, n=N_RESET):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace, cycles = startup_trace(params, n, kp, ki)
    period = check_parameters(params)["ref_period_s"]
    time_us = np.arange(1, len(trace["fine"]) + 1) * period * 1e6
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(8, 7))
    axes[0].plot(time_us, trace["error"] * 1e12, ".", markersize=2)
    axes[0].set_ylabel("time error (ps)")
    axes[0].set_yscale("symlog", linthresh=10)
    axes[1].step(time_us, trace["fine"] + (trace["prop"] - PROP_REST), where="post", label="fine + prop - 3")
    axes[1].step(time_us, trace["coarse"] * 16, where="post", label="coarse x 16")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper right")
    axes[2].step(time_us, trace["lock"], where="post", label="lock")
    axes[2].step(time_us, trace["state"] / 7, where="post", label="state / 7")
    axes[2].set_ylabel("flag")
    axes[2].set_xlabel("time from reset release (us)")
    axes[2].legend(loc="center right")
    locked = "lock at %.3f us" % (cycles * period * 1e6) if cycles else "no lock"
    axes[0].set_title("model start-up, N = %d, KP %d, KI %d, corner %s: %s"
                      % (n, kp, ki, params.get("corner", "?"), locked))
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def log_bins(f, psd, per_decade=20):
    """Mean PSD in log-spaced bins, for plotting; empty or zero bins are dropped."""
    edges = np.logspace(np.log10(f[0]), np.log10(f[-1]), int(per_decade * np.log10(f[-1] / f[0])) + 2)
    index = np.digitize(f, edges)
    centres, means = [], []
    for k in np.unique(index):
        chosen = index == k
        mean = np.mean(psd[chosen])
        if mean > 0:
            centres.append(np.exp(np.mean(np.log(f[chosen]))))
            means.append(mean)
    return np.array(centres), np.array(means)


def plot_phase_noise(jitter, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    carrier = jitter["carrier_hz"]
    figure, axis = pyplot.subplots(figsize=(8, 5))
    f, psd = log_bins(jitter["f"], jitter["s_x"])
    axis.semilogx(f, noise.time_psd_dbc(psd, carrier), color="black",
                  label="total, %.2f ps rms" % (jitter["jitter_rms_s"] * 1e12))
    for name, part in jitter["split"].items():
        f, psd = log_bins(jitter["split_f"], part)
        axis.semilogx(f, noise.time_psd_dbc(psd, carrier),
                      label="%s, %.2f ps" % (name, jitter["split_rms_s"][name] * 1e12))
    axis.set_xlim(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("model phase noise by source at %.2f GHz: ring from simulated device noise,\n"
                   "reference floor and detector jitter typed" % (carrier / 1e9))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
