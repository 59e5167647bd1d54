from typing import NamedTuple

import numpy as np

from moisa import noise
from moisa.logic import Tracking

BANDS = 64
FINE_MAX = 1023
PROP_REST = 3
PROP_MAX = 6

DIVIDE_RATIOS = range(16, 29)

RING_OFFSET_HZ = 1e6

NOISE_SOURCES = ("ring_white", "ring_flicker", "bias", "reference", "detector")


class Typed(NamedTuple):
    value: float
    unit: str
    basis: str


# typed inputs of the model and its runs with their basis, printed by the model bench, which
# measures all else it uses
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
    "ref_lost_clear_cycles": Typed(
        13, "reference cycles",
        "reference edges from reset release until the ref-domain copy of ref_lost clears: 8 edges "
        "of the monitor's window, about three of the mon_clk synchroniser and two of the ref-domain "
        "flip-flops, counted from the RTL; the monitor itself is not in the cycle model"),
    "ring_walk_carrier_hz": Typed(
        6e9, "Hz",
        "carrier at which the ring's white FM is given as L(1 MHz); its walk a reference cycle is "
        "taken as the same in every band (equal timing noise), not measured at each band"),
    "kit_frequency_per_c": Typed(
        -0.066e-2, "1/C",
        "frequency drift of a kit ring, typed before the oscillator existed; only a plant without "
        "a measured coefficient (the logic bench) uses it, the model bench measures its own"),
}

REF_LOST_CLEAR = int(TYPED["ref_lost_clear_cycles"].value)
RING_CARRIER_HZ = TYPED["ring_walk_carrier_hz"].value
TEMPERATURE_RANGE_C = (TYPED["temperature_low_c"].value, TYPED["temperature_high_c"].value)
DRIFT_PER_C = -TYPED["kit_frequency_per_c"].value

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


def bias_table(params):
    """The bias's relative frequency noise (1/Hz) over offset frequency, or None for a plant
    whose ring figures hold the bias already."""
    if params.get("bias_fm_hz") is None and params.get("bias_fm_psd") is None:
        return None, None
    try:
        frequency = np.array(params["bias_fm_hz"], dtype=float)
        psd = np.array(params["bias_fm_psd"], dtype=float)
    except KeyError as missing:
        raise ValueError("parameters hold one half of the bias table, not %s" % missing) from None
    except (TypeError, ValueError):
        raise ValueError("the bias table is not numbers") from None
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape != frequency.shape:
        raise ValueError("the bias table needs one PSD value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError("the bias table holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise ValueError("the bias table needs increasing positive frequencies and no negative PSD")
    return frequency, psd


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

    checked["bias_fm_hz"], checked["bias_fm_psd"] = bias_table(params)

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

    # settings of a few N, linear between them
    checked["frequency_per_c_by_n"] = _rows(params, "frequency_per_c_by_n", 1,
                                            [(24, checked["frequency_per_c"])])
    checked["restart_delay_by_n"] = _rows(params, "restart_delay_by_n", 2, [(24, low, high)])
    return checked


def _rows(params, key, width, default):
    rows = params.get(key, default)
    try:
        rows = sorted(tuple(float(value) for value in row) for row in rows)
    except (TypeError, ValueError):
        raise ValueError("%s must be rows of N and %d numbers" % (key, width)) from None
    if not rows or any(len(row) != width + 1 or not np.all(np.isfinite(row)) for row in rows):
        raise ValueError("%s must be rows of N and %d finite numbers" % (key, width))
    if any(row[0] not in DIVIDE_RATIOS for row in rows) or len({row[0] for row in rows}) != len(rows):
        raise ValueError("%s must give each N of 16 to 28 at most once" % key)
    return rows


def at_ratio(rows, n, column=1):
    """A column of a by-N table at divide ratio n, linear between its rows and held beyond."""
    return float(np.interp(n, [row[0] for row in rows], [row[column] for row in rows]))


def frequency_per_c(params, n):
    """Measured frequency change of the ring (1/C) at the setting of divide ratio n."""
    return at_ratio(check_parameters(params)["frequency_per_c_by_n"], n)


def warmed(delta_c, per_c=None):
    """Period scale of the ring after delta_c of warming, for a frequency change of per_c (1/C),
    by default the typed kit figure."""
    per_c = TYPED["kit_frequency_per_c"].value if per_c is None else per_c
    return 1 / (1 + per_c * delta_c)


class Plant:
    """Oscillator, divider and detector once a reference cycle.

    Call edge() at every rising reference edge with the codes the logic set at that
    edge. It returns the sign of the compare at this edge, which the logic takes at
    the next one, and then runs the oscillator for one reference period on the codes.
    The state is x, the divided edge's time after the reference edge it is compared with,
    and theta, the ring's phase at the reference edge in DCO periods.
    """

    def __init__(self, params, n, seed=0, noise_on=True, phase=0.0, block=2 ** 16):
        self.params = check_parameters(params)
        if n not in DIVIDE_RATIOS:
            raise ValueError("N must be 16 to 28, got %r" % n)
        self.n = n
        self.ref_period = self.params["ref_period_s"]

        # period: a straight line in units over each band, an MSB unit msb_weight units
        bands = self.params["band_period_s"]
        self.t0 = bands[:, 0]
        self.msb_weight = 32 * self.params["msb_to_32lsb"]
        self.slope = (bands[:, 1] - bands[:, 0]) / (31 * self.msb_weight + 31)
        self.prop_to_lsb = self.params["prop_to_lsb"]
        self.period_scale = 1.0
        self._t0, self._slope = self.t0.tolist(), self.slope.tolist()

        # detector
        self.offset = self.params["detector_offset_s"]
        self.hysteresis = self.params["detector_hysteresis_s"]
        self.last_sign = 0

        # divider restart: the fixed part, then the wait for the next DCO edge, whose span is
        # given in periods of the setting where it was measured
        rows = self.params["restart_delay_by_n"]
        spans = [(row[0], (row[2] - row[1]) * row[0] / self.ref_period) for row in rows]
        self.restart_fixed = {ratio: at_ratio(rows, ratio) for ratio in DIVIDE_RATIOS}
        self.restart_span = {ratio: at_ratio(spans, ratio) for ratio in DIVIDE_RATIOS}

        self.modulation = None
        self.theta = float(phase) % 1.0
        self.x = 0.0
        self.error = np.nan
        self.reference = 0.0
        self.edge_index = 0
        self.running = False

        # noise sources, one value a cycle, drawn in blocks
        self.noise_on = noise_on
        self.rng = np.random.default_rng(seed)
        self.block = int(block)
        self.constant = noise.white_fm_constant(self.params["ring_white_dbc"], RING_OFFSET_HZ, RING_CARRIER_HZ)
        self.walk = noise.cycle_walk_s(self.params["ring_white_dbc"], RING_OFFSET_HZ, RING_CARRIER_HZ, self.ref_period)
        self.reference_jitter = noise.reference_jitter_s(self.params["reference_floor_dbc"], 1 / self.ref_period)
        self.sources = {name: np.zeros(0) for name in NOISE_SOURCES}

    def _extend(self, count):
        count = max(count, self.block)
        fresh = {
            "ring_white": self.walk * self.rng.standard_normal(count),
            "ring_flicker": noise.flicker_increments(count, self.ref_period, self.constant,
                                                     self.params["ring_flicker_corner_hz"], self.rng),
            "reference": self.reference_jitter * self.rng.standard_normal(count),
            "detector": self.params["detector_noise_s"] * self.rng.standard_normal(count),
            # drawn last, so that a plant without a bias table draws as before
            "bias": self._bias_increments(count),
        }
        for name, values in fresh.items():
            if not self.noise_on:
                values = np.zeros(count)
            self.sources[name] = np.concatenate([self.sources[name], values])

    def _bias_increments(self, count):
        # time error gained in a cycle is the cycle times the relative frequency error
        if self.params["bias_fm_hz"] is None:
            return np.zeros(count)
        return noise.shaped_increments(count, self.ref_period, self.params["bias_fm_hz"],
                                       self.ref_period ** 2 * self.params["bias_fm_psd"], self.rng)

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
        return (self._t0[coarse] + units * self._slope[coarse]) * self.period_scale

    def compare(self, error, k):
        """Sign of the compare at edge k: up when the error lies above the trip, which moves
        against the last sign by half the hysteresis."""
        trip = self.offset - self.last_sign * self.hysteresis / 2
        if error + self.sources["detector"].item(k) > trip:
            return 1, 0
        return 0, 1

    def restart_phase(self):
        """Fraction of a DCO period from the reference edge to the next rising DCO edge."""
        return (-self.theta) % 1.0

    def edge(self, coarse, fine, prop, div_rst_n=1):
        k = self.edge_index
        if k >= len(self.sources["ring_white"]):
            self._extend(self.block)
        sources = self.sources
        reference = sources["reference"].item(k)
        if self.modulation is not None:
            amplitude, frequency = self.modulation
            reference += float(amplitude * np.sin(2 * np.pi * frequency * k * self.ref_period))
        self.reference = reference

        up = dn = 0
        self.error = np.nan
        if self.running:
            self.error = self.x - reference
            up, dn = self.compare(self.error, k)
        self.last_sign = up - dn

        # one reference period on the new codes
        period = self.period(coarse, fine, prop)
        gained = (self.n * period - self.ref_period + sources["ring_white"].item(k) + sources["ring_flicker"].item(k)
                  + sources["bias"].item(k))
        if div_rst_n and not self.running:
            wait = self.restart_span[self.n] * period
            self.x = reference + gained + self.restart_fixed[self.n] + self.restart_phase() * wait
        elif div_rst_n:
            self.x += gained
        self.running = bool(div_rst_n)
        self.theta = (self.theta + self.ref_period / period) % 1.0
        self.edge_index += 1
        return up, dn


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


class Loop:
    """The logic's port closed around a plant, with the latency of the loop: the sign of the
    compare at one edge reaches the logic at the next, whose codes the plant runs on for the
    period that follows."""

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

    def _record(self, coarse, fine, prop, lock, state):
        plant = self.plant
        self.trace.append((plant.error, plant.x, plant.reference, self.sign[0] - self.sign[1],
                           coarse, fine, prop, lock, state))

    def step(self):
        if self.cycle == self.reference_returns:
            self.logic.set_ref_lost(False)
        out = self.logic.step(*self.sign)
        self.plant.n = 16 + out.p
        self.sign = self.plant.edge(out.coarse, out.fine, out.prop, out.div_rst_n)
        self.out = out
        self.cycle += 1
        if self.trace is not None:
            self._record(out.coarse, out.fine, out.prop, out.lock, out.state)
        return out

    def track(self, cycles, scales=None, index=0):
        """Up to `cycles` steps through the logic's fast form while it applies; the count taken.
        scales[index + k] is the ring's period scale for step k."""
        if not Tracking.applies(self.logic):
            return 0
        tracking = Tracking(self.logic)
        plant = self.plant
        plant.n = tracking.n
        state = self.logic.q.state
        trace = self.trace
        done = 0
        for k in range(cycles):
            codes = tracking.step(*self.sign)
            if codes is None:
                break
            if scales is not None:
                plant.period_scale = scales[index + k]
            self.sign = plant.edge(tracking.coarse, codes[0], codes[1], tracking.div_rst_n)
            if trace is not None:
                trace.append((plant.error, plant.x, plant.reference, self.sign[0] - self.sign[1],
                              tracking.coarse, codes[0], codes[1], tracking.lock, state))
            done += 1
        tracking.store()
        if done:
            self.out = self.logic.outputs()
            self.cycle += done
        return done

    def advance(self, cycles, scales=None):
        """Step `cycles` times, with the ring's period scale set to scales[k] before step k when
        scales is given. Settled TRACK and a requested HOLD take the logic's fast form, whose
        trace equals one made step by step."""
        done = 0
        while done < cycles:
            done += self.track(cycles - done, scales, done)
            if done < cycles:
                if scales is not None:
                    self.plant.period_scale = scales[done]
                self.step()
                done += 1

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

