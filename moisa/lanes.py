import numpy as np

from moisa import logic as port
from moisa.logic import (ACQUIRE, ALIGN, BAND, BIAS, FINE, HOLD, RESET, TRACK, FRACTION_BITS, Logic,
                         Registers)
from moisa.model import PROP_REST, REF_LOST_CLEAR, Plant

FIELDS = tuple(vars(Registers()))
ONE = port.ONE
FINE_TOP = port.FINE_MAX << FRACTION_BITS
WINDOW_MASK = (1 << port.LOCK_WINDOW) - 1
GEARS = np.array(port.GEARS)
SLIP_SIGNS = np.array(port.SLIP_SIGNS)
SLIP_STEPS = np.array(port.SLIP_STEPS)


def _where(mask, value, other):
    return np.where(mask, value, other)


def _put(d, mask, **values):
    for name, value in values.items():
        d[name] = np.where(mask, value, d[name])


def _reciprocal(count):
    return np.where(count == 0, 0, ((1 << port.RECIPROCAL_BITS) + count // 2) // np.maximum(count, 1))


def _limit_cycle_mean(total, count):
    shift = port.RECIPROCAL_BITS - FRACTION_BITS
    return (total * _reciprocal(count) + (1 << (shift - 1))) >> shift


def _kick_sixteenths(kp, n):
    return np.maximum(1, (kp * 48 + n) // (2 * n))


def _boosted(sixteenths):
    return np.where(sixteenths >= 16, sixteenths, np.minimum(4 * sixteenths, 16))


def _step_units(ki, n):
    return np.maximum(1, (np.left_shift(1, 8 - ki) * 48 + n) // (2 * n))


class LogicLanes:
    """Logic.step on many lanes at once, each lane a port of its own.

    The register writes, the reference-domain copy of ref_lost and the monitor's output are
    shared by every lane. A lane that reaches a rule this form leaves out (a re-band, a rail
    at the last band, a park waiting to rerun start-up) is flagged in `escaped` at that edge
    and its registers are no longer kept; the caller reruns its case on the scalar port.
    """

    def __init__(self, registers, writes=(), ref_lost=0, monitor_lost=0):
        self.q = {name: np.asarray(values, dtype=np.int64) for name, values in registers.items()}
        self.count = len(self.q["state"])
        self.writes = list(writes)
        self.ref_lost = int(ref_lost)
        self.monitor_lost = int(monitor_lost)
        self.escaped = np.zeros(self.count, dtype=bool)

    @classmethod
    def from_logic(cls, logic, count):
        q = vars(logic.q)
        registers = {name: np.full(count, q[name], dtype=np.int64) for name in FIELDS}
        return cls(registers, logic.writes, logic.q.ref_lost, logic.monitor_lost)

    def lane(self, index):
        """The scalar port of one lane."""
        logic = Logic()
        logic.q = Registers(**{name: int(self.q[name][index]) for name in FIELDS})
        logic.writes.extend(self.writes)
        logic.monitor_lost = self.monitor_lost
        return logic

    def keep(self, chosen):
        self.q = {name: values[chosen] for name, values in self.q.items()}
        self.escaped = self.escaped[chosen]
        self.count = len(self.q["state"])

    def write(self, addr, data):
        if not 0 <= addr <= 3 or not 0 <= data <= 0xFF:
            raise ValueError("bad register write %r, %r" % (addr, data))
        self.writes.append((addr, data))

    def set_ref_lost(self, lost, monitor=None):
        self.ref_lost = int(bool(lost))
        self.monitor_lost = self.ref_lost if monitor is None else int(bool(monitor))
        self.q["ref_lost"] = np.full(self.count, self.ref_lost, dtype=np.int64)

    @property
    def lock(self):
        return self.q["lock"] & (1 - self.monitor_lost)

    def holding(self):
        """True when every lane sits in a requested hold, where an edge changes nothing."""
        q = self.q
        return (not self.writes and not self.ref_lost and bool(np.all(q["state"] == HOLD))
                and bool(np.all(q["mode"] == port.MODE_HOLD)) and not np.any(q["steady"])
                and not np.any(q["parked"] & q["recover"]))

    # sequencer steps

    @staticmethod
    def _window(d, mask):
        _put(d, mask, count=0, div_rst_n=0)

    def _start_bias(self, d, mask):
        _put(d, mask, state=BIAS, count=0, coarse=port.BAND_HIGH // 2, fine=port.BAND_FINE, prop=PROP_REST, kick=0)

    def _start_band(self, d, mask):
        _put(d, mask, state=BAND, low=0, high=port.BAND_HIGH, coarse=port.BAND_HIGH // 2, fine=port.BAND_FINE,
             prop=PROP_REST, kick=0, fine_retry=0, parked=0, recover=0, lock=0, reband=0, resumed=0,
             band_step=port.BAND_STEP_RESET)
        self._window(d, mask)

    def _start_fine(self, d, mask):
        _put(d, mask, state=FINE, low=0, high=port.FINE_HIGH, fine=32 * (port.FINE_HIGH // 2) + 16)
        self._window(d, mask)

    def _start_align(self, d, mask):
        _put(d, mask, state=ALIGN, fine=d["acc"] >> FRACTION_BITS, prop=PROP_REST, kick=0)
        self._window(d, mask)

    @staticmethod
    def _enter_hold(d, mask, resume_align, parked=0, recover=0):
        _put(d, mask, state=HOLD, resume_align=resume_align, parked=parked, recover=recover, lock=0)

    def _start_acquire(self, d, mask, gear):
        _put(d, mask, state=ACQUIRE, div_rst_n=1, gear=gear, reversals=0, cycles=0, gear_total=0, last_valid=0,
             total=0, count_mean=0, balance=0, streak=0, slipped=0, landed=0, unwinding=0, timeouts=0,
             fine=d["acc"] >> FRACTION_BITS, prop=PROP_REST, kick=0)

    def _start_track(self, d, mask):
        _put(d, mask, state=TRACK, shaped=0, error=0, up_history=0, dn_history=0, fill=0, sign_sum=0, run=0,
             timeouts=0)

    # decisions

    def _band_decision(self, d, mask, slow):
        q = self.q
        low = _where(slow, q["low"], q["coarse"] + 1)
        high = _where(slow, q["coarse"], q["high"])
        _put(d, mask, low=low, high=high)
        narrowing = mask & (low < high)
        _put(d, narrowing, coarse=(low + high) >> 1)
        self._window(d, narrowing)
        parking = mask & ~(low < high) & (low == port.BAND_HIGH)
        self._enter_hold(d, parking, 0, parked=1)
        kept = mask & ~(low < high) & (low != port.BAND_HIGH)
        _put(d, kept, coarse=low)
        self._start_fine(d, kept)
        return parking

    def _fine_decision(self, d, mask, slow):
        q = self.q
        msb = q["fine"] >> 5
        low = _where(slow, q["low"], msb + 1)
        high = _where(slow, msb, q["high"])
        _put(d, mask, low=low, high=high)
        narrowing = mask & (low < high)
        _put(d, narrowing, fine=32 * ((low + high) >> 1) + 16)
        self._window(d, narrowing)
        outside = mask & ~(low < high) & ((low == 0) | (low == port.FINE_HIGH))
        faster = low == 0
        outermost = (faster & (q["coarse"] == 0)) | (~faster & (q["coarse"] == port.COARSE_MAX))
        parking = outside & ((q["fine_retry"] == 1) | outermost)
        self._enter_hold(d, parking, 0, parked=1)
        retry = outside & ~parking
        _put(d, retry, fine_retry=1, coarse=_where(faster, q["coarse"] - 1, q["coarse"] + 1))
        self._start_fine(d, retry)
        inside = mask & ~(low < high) & ~outside
        _put(d, inside, acc=(32 * low) << FRACTION_BITS, error=0)
        self._start_align(d, inside)
        _put(d, inside, resumed=0)
        return parking

    def _acquire(self, d, mask, up, dn):
        q = self.q
        slow = up & ~dn
        informed = up != dn
        centre = q["acc"] >> FRACTION_BITS
        gear = GEARS[q["gear"]]
        stepped = _where(slow, np.maximum(centre - gear, 0), np.minimum(centre + gear, port.FINE_MAX))
        code = _where(informed, stepped, centre)
        last_valid = q["last_valid"] == 1
        reversal = informed & last_valid & (slow != (q["last_slow"] == 1))
        streak = _where(informed, _where(reversal | ~last_valid, 1, np.minimum(q["streak"] + 1, port.SLIP_SIGNS[0])),
                        q["streak"])
        slipped = q["slipped"] == 1
        done = reversal & (q["reversals"] == 3) & ~slipped
        last_gear = q["gear"] == port.LAST_GEAR
        last = _where(last_gear, port.LAST_GEAR_CYCLES, port.GEAR_CYCLES)
        timeout = ~done & (q["cycles"] == last - 1)
        land = reversal & slipped & ~timeout
        reband = q["reband"] == 1
        wide = (q["gear"] == 0) & (q["landed"] == 0) & (reband | (q["reversals"] > 0) | slipped)
        needed = _where(wide, port.WIDE_SLIP_SIGNS, SLIP_SIGNS[q["gear"]])
        slip = informed & ~done & ~land & ~timeout & (q["unwinding"] == 0) & (streak == needed)
        _put(d, mask, div_rst_n=1, prop=PROP_REST, kick=0)

        # done or landed
        ending = mask & (done | land)
        mean = _limit_cycle_mean(q["total"], q["count_mean"])
        _put(d, ending, acc=mean, fine=mean >> FRACTION_BITS, reversals=0, last_valid=0, total=0, count_mean=0,
             streak=0, slipped=0, unwinding=0, landed=land.astype(np.int64))
        landing = ending & land
        _put(d, landing, cycles=q["cycles"] + 1, gear_total=q["gear_total"] + (mean >> FRACTION_BITS))
        geared = ending & ~land
        _put(d, geared, cycles=0, balance=0, gear_total=0)
        self._start_track(d, geared & last_gear)
        _put(d, geared & ~last_gear, gear=(q["gear"] + 1) % len(port.GEARS))

        # repeated time-out, or one of the last gear
        rest = mask & ~(done | land)
        wander = rest & timeout & (last_gear | (q["timeouts"] != 0))
        mean = _limit_cycle_mean(q["gear_total"], q["cycles"])
        _put(d, wander, acc=mean, fine=mean >> FRACTION_BITS, reversals=0, cycles=0, last_valid=0, total=0,
             count_mean=0, balance=0, gear_total=0, streak=0, slipped=0, landed=0, unwinding=0)
        self._start_track(d, wander & last_gear)
        _put(d, wander & ~last_gear, gear=(q["gear"] + 1) % len(port.GEARS))

        # first time-out
        first = rest & timeout & ~(last_gear | (q["timeouts"] != 0))
        shift = gear << FRACTION_BITS
        moved = _where(q["balance"] > 0, np.maximum(q["acc"] - shift, 0),
                       _where(q["balance"] < 0, np.minimum(q["acc"] + shift, FINE_TOP), q["acc"]))
        moved = np.clip(moved, 0, port.ACC_MAX)
        _put(d, first, acc=moved, fine=moved >> FRACTION_BITS, gear=0, reversals=0, cycles=0, last_valid=0, total=0,
             count_mean=0, balance=0, gear_total=0, streak=0, slipped=0, landed=0, unwinding=0, reband=0, lock=0,
             timeouts=1)
        escaped = first & reband

        # a gear step, with a slip where the run is long enough
        going = rest & ~timeout
        slipping = going & slip
        size = _where(reband & (q["gear"] == 0), port.REBAND_SLIP, SLIP_STEPS[q["gear"]]) << FRACTION_BITS
        slipped_acc = _where(slow, np.maximum(q["acc"] - size, 0), np.minimum(q["acc"] + size, FINE_TOP))
        slipped_centre = slipped_acc >> FRACTION_BITS
        slipped_code = _where(slow, np.maximum(slipped_centre - gear, 0),
                              np.minimum(slipped_centre + gear, port.FINE_MAX))
        code = _where(slipping, slipped_code, code)
        streak = _where(slipping, 0, streak)
        _put(d, slipping, acc=slipped_acc, slipped=1)
        _put(d, going, fine=code, gear_total=q["gear_total"] + code, cycles=q["cycles"] + 1, streak=streak,
             reversals=q["reversals"] + reversal)
        _put(d, going & reversal, landed=0, unwinding=0)
        counted = going & informed
        _put(d, counted, last_valid=1, last_slow=slow.astype(np.int64), balance=q["balance"] + _where(slow, 1, -1))
        restarted = reversal & (q["reversals"] == 1)
        _put(d, going, total=_where(restarted, code, q["total"] + code),
             count_mean=_where(restarted, 1, q["count_mean"] + 1))
        return escaped

    def _track(self, d, mask, up, dn):
        q = self.q
        slow = up & ~dn
        informed = up != dn
        sign = _where(informed, _where(slow, 1, -1), 0)
        _put(d, mask, div_rst_n=1)

        # lock detector
        full = q["fill"] == port.LOCK_WINDOW
        oldest = _where(full, (q["up_history"] >> 31 & 1) - (q["dn_history"] >> 31 & 1), 0)
        sign_sum = q["sign_sum"] + sign - oldest
        fill = np.minimum(q["fill"] + 1, port.LOCK_WINDOW)
        _put(d, mask, sign_sum=sign_sum, fill=fill,
             up_history=(q["up_history"] << 1 | (sign > 0)) & WINDOW_MASK,
             dn_history=(q["dn_history"] << 1 | (sign < 0)) & WINDOW_MASK)
        _put(d, mask & (fill == port.LOCK_WINDOW) & (np.abs(sign_sum) <= port.LOCK_SUM), lock=1)
        same = (q["run"] != 0) & (slow.astype(np.int64) == q["run_slow"])
        run = _where(informed, _where(same, np.minimum(q["run"] + 1, port.RUN_LIMIT), 1), 0)
        _put(d, mask, run=run)
        _put(d, mask & informed, run_slow=slow.astype(np.int64))

        reband = q["reband"] == 1
        dropping = mask & (run >= port.RUN_LIMIT) & ~reband
        _put(d, dropping, lock=0)
        self._start_align(d, dropping)
        _put(d, dropping, resumed=1)
        going = mask & ~dropping

        acc_int = q["acc"] >> FRACTION_BITS
        settled = q["shaped"] == port.SHAPED_CYCLES
        rail = (acc_int < port.RAIL) | (acc_int > port.FINE_MAX - port.RAIL)
        escaped = going & settled & (reband | rail)

        # accumulator, kick and shaper
        shaping = q["shaped"] < port.SHAPED_CYCLES
        kp = _where(shaping, port.SHAPED_KP, q["kp"])
        ki = _where(shaping, port.SHAPED_KI, q["ki"])
        sixteenths = _kick_sixteenths(kp, q["n"])
        sixteenths = _where(settled & (run > port.BOOST_RUN), _boosted(sixteenths), sixteenths)
        kick = sixteenths << (FRACTION_BITS - 4)
        step = _step_units(ki, q["n"])
        acc = _where(informed, _where(slow, np.maximum(q["acc"] - step, 0), np.minimum(q["acc"] + step, port.ACC_MAX)),
                     q["acc"])
        kick = _where(informed, _where(slow, -kick, kick), 0)
        shaped = (acc & (ONE - 1)) + kick + q["error"]
        _put(d, going, kick=kick, acc=acc, error=shaped & (ONE - 1), fine=acc >> FRACTION_BITS,
             prop=PROP_REST + (shaped >> FRACTION_BITS), shaped=np.minimum(q["shaped"] + 1, port.SHAPED_CYCLES))
        return escaped

    # one rising reference edge

    def step(self, up, dn):
        q = self.q
        d = dict(q)
        up = np.asarray(up).astype(bool)
        dn = np.asarray(dn).astype(bool)
        slow = up & ~dn

        # register block
        restart = clear = refused = False
        if self.writes:
            addr, data = self.writes.pop(0)
            registers = np.stack([q["n"], q["kp"], q["ki"], q["mode"]], axis=1)
            kinds, inverse = np.unique(registers, axis=0, return_inverse=True)
            values = np.array([port.register_value(addr, data, *(int(value) for value in kind))[:4]
                               for kind in kinds], dtype=np.int64)[np.ravel(inverse)]
            for column, name in enumerate(("n", "kp", "ki", "mode")):
                d[name] = values[:, column]
            # the flags follow from the address and data alone
            restart, clear, refused = port.register_value(addr, data, port.N_RESET, port.KP_RESET,
                                                          port.KI_RESET, port.MODE_RUN)[4:]
        d["sel_ref"] = (d["mode"] == port.MODE_BYPASS).astype(np.int64)
        hold_request = (q["mode"] == port.MODE_HOLD) | bool(self.ref_lost)
        fail = np.zeros(self.count, dtype=bool)
        escaped = np.zeros(self.count, dtype=bool)
        d["steady"] = np.zeros(self.count, dtype=np.int64)

        # sequencer
        state = q["state"]
        present = set(np.unique(state).tolist())
        taken = np.zeros(self.count, dtype=bool)
        if RESET in present:
            mask = state == RESET
            self._start_bias(d, mask)
            taken |= mask
        if restart:
            mask = ~taken & (state != BIAS)
            self._start_band(d, mask)
            taken |= mask
        if BIAS in present:
            mask = ~taken & (state == BIAS)
            _put(d, mask, count=q["count"] + 1)
            ending = mask & (q["count"] == port.BIAS_CYCLES - 1)
            self._enter_hold(d, ending & hold_request, 0)
            self._start_band(d, ending & ~hold_request)
            taken |= mask
        if HOLD in present:
            mask = ~taken & (state == HOLD)
            parked = q["parked"] == 1
            leaving = mask & ~parked & ~hold_request
            aligning = leaving & (q["resume_align"] == 1)
            self._start_align(d, aligning)
            _put(d, aligning, resumed=1)
            self._start_band(d, leaving & ~aligning)
            escaped |= mask & parked & (q["recover"] == 1) & (not self.ref_lost)
            taken |= mask
        mask = ~taken & hold_request
        if mask.any():
            kept = (state == TRACK) | (((state == ALIGN) | (state == ACQUIRE))
                                       & ((q["reband"] == 1) | (q["resumed"] == 1)))
            self._enter_hold(d, mask, kept.astype(np.int64))
            taken |= mask
        if present & {BAND, FINE, ALIGN}:
            mask = ~taken & ((state == BAND) | (state == FINE) | (state == ALIGN))
            last = _where(state == ALIGN, 2, port.WINDOW_DECISION)
            counting = mask & (q["count"] < last)
            _put(d, counting, count=q["count"] + 1)
            _put(d, counting & (q["count"] == 1), div_rst_n=1)
            deciding = mask & ~counting
            if BAND in present:
                fail |= self._band_decision(d, deciding & (state == BAND), slow)
            if FINE in present:
                fail |= self._fine_decision(d, deciding & (state == FINE), slow)
            if ALIGN in present:
                aligned = deciding & (state == ALIGN)
                resume = (q["resumed"] == 1) & (q["reband"] == 0)
                self._start_acquire(d, aligned, _where(resume, port.RESUME_GEAR, 0))
                _put(d, aligned, unwinding=resume.astype(np.int64))
            taken |= mask
        if ACQUIRE in present:
            mask = ~taken & (state == ACQUIRE)
            escaped |= self._acquire(d, mask, up, dn)
            taken |= mask
        if TRACK in present:
            mask = ~taken & (state == TRACK)
            escaped |= self._track(d, mask, up, dn)

        if restart:
            d["reband_fails"] = np.zeros(self.count, dtype=np.int64)
        acquired = (state == ACQUIRE) & (d["state"] == TRACK)
        recovering = q["recovering"] == 1
        recovered = recovering & acquired
        d["start_err"] = (((q["start_err"] == 1) & (not clear) & ~recovered) | refused | fail).astype(np.int64)
        d["recovering"] = (recovering & (not clear) & ~acquired).astype(np.int64)
        d["bias_bypass"] = ((d["state"] == RESET)
                            | ((d["state"] == BIAS) & (d["count"] < port.BIAS_BYPASS_CYCLES))).astype(np.int64)
        self.q = d
        self.escaped |= escaped
        return d


class PlantLanes:
    """Plant.edge on many lanes at once. Every lane shares the plant's parameters and N; the
    noise is one run shared by every lane or one run a lane (rows), and the ring's period scale
    is one a lane."""

    def __init__(self, plant, count, sources=None):
        if plant.modulation is not None:
            raise ValueError("lanes take no reference modulation")
        self.plant = plant
        self.count = count
        self.n = plant.n
        self.ref_period = plant.ref_period
        self.t0, self.slope = plant.t0, plant.slope
        self.msb_weight, self.prop_to_lsb = plant.msb_weight, plant.prop_to_lsb
        self.offset, self.hysteresis = plant.offset, plant.hysteresis
        self.restart_fixed, self.restart_span = plant.restart_fixed, plant.restart_span
        self.sources = dict(plant.sources if sources is None else sources)
        self.theta = np.full(count, plant.theta)
        self.x = np.full(count, plant.x)
        self.last_sign = np.full(count, plant.last_sign, dtype=np.int64)
        self.running = np.full(count, plant.running, dtype=bool)
        self.period_scale = np.full(count, plant.period_scale)
        self.edge_index = plant.edge_index

    def keep(self, chosen):
        for name in ("theta", "x", "last_sign", "running", "period_scale"):
            setattr(self, name, getattr(self, name)[chosen])
        self.sources = {name: values[chosen] if values.ndim == 2 else values
                        for name, values in self.sources.items()}
        self.count = len(self.theta)

    def source(self, name, k):
        values = self.sources[name]
        return values[:, k] if values.ndim == 2 else values[k]

    def lane(self, index):
        """The scalar plant of one lane, with that lane's noise."""
        plant = Plant.__new__(Plant)
        plant.__dict__.update(self.plant.__dict__)
        plant.sources = {name: (values[index] if values.ndim == 2 else values).copy()
                         for name, values in self.sources.items()}
        plant.n = self.n
        plant.theta = float(self.theta[index])
        plant.x = float(self.x[index])
        plant.last_sign = int(self.last_sign[index])
        plant.running = bool(self.running[index])
        plant.period_scale = float(self.period_scale[index])
        plant.edge_index = self.edge_index
        plant.error = np.nan
        return plant

    def held(self, coarse, fine, prop, div_rst_n, scales):
        """Edges on fixed codes with the period scale of edge k from row k of scales (edges by
        lanes), as many edges of edge() would give them; the last up and dn."""
        scales = np.asarray(scales, dtype=float)
        if not (np.all(div_rst_n == 1) and np.all(self.running)):
            up = dn = None
            for row in scales:
                self.period_scale = row
                up, dn = self.edge(coarse, fine, prop, div_rst_n)
            return up, dn
        cycles = len(scales)
        k = self.edge_index
        if k + cycles > self.sources["ring_white"].shape[-1]:
            raise ValueError("the lanes' noise ends at edge %d" % self.sources["ring_white"].shape[-1])

        def column(name):
            values = self.sources[name]
            return values[:, k:k + cycles].T if values.ndim == 2 else values[k:k + cycles, None]

        reference = column("reference")
        msb, lsb = np.divmod(fine, 32)
        units = msb * self.msb_weight + lsb + self.prop_to_lsb * (prop - PROP_REST)
        period = (self.t0[coarse] + units * self.slope[coarse]) * scales
        gained = (self.n * period - self.ref_period + column("ring_white") + column("ring_flicker")
                  + column("bias"))
        # running sums in order, as the edges add them one by one
        x = np.add.accumulate(np.vstack([self.x[None, :], gained]), axis=0)

        # the sign with hysteresis: decided where the error clears both trips, kept otherwise
        level = x[:-1] - reference + column("detector")
        first = level[0] > self.offset - self.last_sign * self.hysteresis / 2
        high = level > self.offset - (-1) * self.hysteresis / 2
        low = level > self.offset - 1 * self.hysteresis / 2
        decided = high | ~low
        decided[0] = True
        sign = np.where(high, 1, -1)
        sign[0] = np.where(first, 1, -1)
        rows = np.where(decided, np.arange(cycles)[:, None], 0)
        np.maximum.accumulate(rows, axis=0, out=rows)
        last = np.take_along_axis(sign, rows[-1:], axis=0)[0]

        theta = self.theta
        for step in self.ref_period / period:
            theta = np.remainder(theta + step, 1.0)
        self.theta = theta
        self.x = x[-1]
        self.last_sign = last.astype(np.int64)
        self.period_scale = scales[-1].copy()
        self.edge_index += cycles
        up = last > 0
        return up, ~up

    def period(self, coarse, fine, prop):
        msb, lsb = np.divmod(fine, 32)
        units = msb * self.msb_weight + lsb + self.prop_to_lsb * (prop - PROP_REST)
        return (self.t0[coarse] + units * self.slope[coarse]) * self.period_scale

    def edge(self, coarse, fine, prop, div_rst_n):
        k = self.edge_index
        if k >= self.sources["ring_white"].shape[-1]:
            raise ValueError("the lanes' noise ends at edge %d" % k)
        reference = self.source("reference", k)
        running = self.running
        error = self.x - reference
        trip = self.offset - self.last_sign * self.hysteresis / 2
        up = running & (error + self.source("detector", k) > trip)
        dn = running & ~up
        self.last_sign = up.astype(np.int64) - dn

        period = self.period(coarse, fine, prop)
        gained = (self.n * period - self.ref_period + self.source("ring_white", k) + self.source("ring_flicker", k)
                  + self.source("bias", k))
        released = div_rst_n == 1
        restart = released & ~running
        wait = self.restart_span[self.n] * period
        restarted = reference + gained + self.restart_fixed[self.n] + np.remainder(-self.theta, 1.0) * wait
        self.x = np.where(restart, restarted, np.where(released, self.x + gained, self.x))
        self.running = released
        self.theta = np.remainder(self.theta + self.ref_period / period, 1.0)
        self.edge_index += 1
        return up, dn


class LoopLanes:
    """Loop.step on lanes: LogicLanes closed around PlantLanes."""

    def __init__(self, logic, plant, sign, cycle, reference_returns=REF_LOST_CLEAR):
        self.logic = logic
        self.plant = plant
        self.up, self.dn = (np.full(logic.count, bool(value)) for value in sign)
        self.cycle = cycle
        self.reference_returns = reference_returns
        self.out = logic.q
        self.index = np.arange(logic.count)

    @classmethod
    def from_loop(cls, loop, count, sources=None):
        logic = LogicLanes.from_logic(loop.logic, count)
        plant = PlantLanes(loop.plant, count, sources)
        return cls(logic, plant, loop.sign, loop.cycle, loop.reference_returns)

    def keep(self, chosen):
        self.logic.keep(chosen)
        self.plant.keep(chosen)
        self.up, self.dn = self.up[chosen], self.dn[chosen]
        self.out = self.logic.q
        self.index = self.index[chosen]

    def step(self):
        logic = self.logic
        if self.cycle == self.reference_returns:
            logic.set_ref_lost(False)
        q = logic.step(self.up, self.dn)
        if np.any(q["n"] != q["n"][0]):
            raise ValueError("lanes must share N")
        self.plant.n = int(q["n"][0])
        self.up, self.dn = self.plant.edge(q["coarse"], q["fine"], q["prop"], q["div_rst_n"])
        self.out = q
        self.cycle += 1
        return q

    def lock(self):
        return self.logic.lock

    def hold(self, scales):
        """Edges while every lane sits in a requested hold, with the period scale of edge k
        from row k of scales."""
        if not self.logic.holding():
            raise ValueError("not every lane sits in a requested hold")
        q = self.logic.q
        if len(scales):
            self.up, self.dn = self.plant.held(q["coarse"], q["fine"], q["prop"], q["div_rst_n"], scales)
        self.cycle += len(scales)

    def run_until(self, finished, limit, writes=()):
        """Step every lane until finished(q, lanes, count) marks it done, at most limit steps,
        with the k-th of writes queued before step k. finished returns (done, kept) over the
        lanes left, whose first numbers are in lanes.index: a lane done and kept ends with its
        step count, one done and not kept or never done with 0, and one that escaped the lane
        form with -1. Finished lanes are dropped as they go."""
        self.index = np.arange(self.logic.count)
        counts = np.zeros(self.logic.count, dtype=np.int64)
        active = np.ones(self.logic.count, dtype=bool)
        for count in range(1, limit + 1):
            if count <= len(writes):
                self.logic.write(*writes[count - 1])
            q = self.step()
            escaped = self.logic.escaped & active
            done, kept = finished(q, self, count)
            done = done & active & ~escaped
            counts[self.index[done & kept]] = count
            counts[self.index[escaped]] = -1
            active &= ~(done | escaped)
            if not active.any():
                break
            if escaped.any() or active.sum() < 0.75 * active.size:
                chosen = np.flatnonzero(active)
                self.keep(chosen)
                active = active[chosen]
        return counts
