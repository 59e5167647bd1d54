"""Cycle-exact port of the reference-domain logic (rtl/moisa_logic.sv and below).

Each call of Logic.step is one rising reference edge. The loss-of-reference monitor
runs on mon_clk and is not ported; its output and the reference-domain copy of it are set
from outside with set_ref_lost.
"""

from collections import deque
from dataclasses import dataclass

RESET, BIAS, BAND, FINE, ALIGN, ACQUIRE, TRACK, HOLD = range(8)
STATE_NAMES = ("RESET", "BIAS", "BAND", "FINE", "ALIGN", "ACQUIRE", "TRACK", "HOLD")

MODE_RUN, MODE_HOLD, MODE_BYPASS = 0, 1, 2

N_MIN, N_MAX = 16, 28
N_RESET, KP_RESET, KI_RESET = 24, 3, 4

FRACTION_BITS = 10
ONE = 1 << FRACTION_BITS
ACC_MAX = (1 << 20) - 1
FINE_MAX = 1023
COARSE_MAX = 63
PROP_REST = 3

BIAS_CYCLES = 96
# reference edges from rst_n rising to the first BIAS cycle, and BIAS cycles with the filter
# resistor bypassed; bias_bypass falls on edge RESET_EDGES + BIAS_BYPASS_CYCLES
RESET_EDGES = 3
BIAS_BYPASS_CYCLES = 16
# A window holds the divider for two cycles, releases it and takes 32 compares. The
# decision is taken at the edge that samples the 32nd compare.
WINDOW_DECISION = 34
BAND_HIGH = 64
FINE_HIGH = 32
# BAND trials run with three quarters of the MSB bank on, so the kept band reaches the target
# with fine codes to spare at both ends
BAND_FINE = 768
# a park by the gears is rerun after this many good reference edges (4.1 us), longer than a
# whole start-up, so a reference that keeps dropping out leaves the loop parked on steady codes
STEADY_EDGES = 1024

# gears by index; a resume starts in gear 128 (index 3), which is followed by 32, 8 and 2
GEARS = (32, 8, 2, 128)
LAST_GEAR = 2
RESUME_GEAR = 3
GEAR_CYCLES = 128
LAST_GEAR_CYCLES = 48
SLIP_SIGNS = (32, 24, 20, 16)
WIDE_SLIP_SIGNS = 8
SLIP_STEPS = (32, 8, 2, 256)
# a re-band can start hundreds of LSB out, so its 32 LSB gear slips by 64
REBAND_SLIP = 64
SHAPED_CYCLES = 32
SHAPED_KP, SHAPED_KI = 12, 2

LOCK_WINDOW = 32
LOCK_SUM = 16
RUN_LIMIT = 120
# from the 49th equal sign on, TRACK's kick is four times larger, at most one LSB
BOOST_RUN = 48

RAIL = 16
BAND_STEP_RESET = 512 << FRACTION_BITS
RECIPROCAL_BITS = 24


def min_ki(kp):
    """Smallest KI that keeps the kick at least eight accumulator steps."""
    if kp <= 3:
        return 4
    if kp <= 7:
        return 3
    return 2


def kick_sixteenths(kp, n):
    """KP scaled by band to N = 24, rounded half up, at least one sixteenth."""
    return max(1, (kp * 48 + n) // (2 * n))


def boosted_sixteenths(sixteenths):
    """Kick in a long run: four times the kick, at most 16 sixteenths unless the kick is larger."""
    if sixteenths >= 16:
        return sixteenths
    return min(4 * sixteenths, 16)


def step_units(ki, n):
    """Accumulator step 2^-(KI+2) LSB in 1/1024 LSB, scaled by band to N = 24 and rounded
    like the kick."""
    return max(1, ((1 << (8 - ki)) * 48 + n) // (2 * n))


def reciprocal(count):
    """2^24 / count rounded to nearest, as in the RTL's table (0 for count 0)."""
    if count == 0:
        return 0
    return ((1 << RECIPROCAL_BITS) + count // 2) // count


def limit_cycle_mean(total, count):
    """Mean of count applied codes summing to total, in 1/1024 LSB, rounded."""
    shift = RECIPROCAL_BITS - FRACTION_BITS
    return (total * reciprocal(count) + (1 << (shift - 1))) >> shift


def saturate(value, low=0, high=ACC_MAX):
    return min(max(value, low), high)


def register_value(addr, data, n, kp, ki, mode):
    """Registers after a write of data to addr: (n, kp, ki, mode, restart, clear, refused)."""
    restart = clear = refused = False
    if addr == 0:
        value = data & 0x1F
        if N_MIN <= value <= N_MAX:
            n = value
            restart = True
        else:
            refused = True
    elif addr == 1:
        kp = max(data & 0xF, 3)
        ki = max((data >> 4) & 0x7, min_ki(kp))
    elif addr == 2:
        if data & 0x3 == 3:
            refused = True
        else:
            mode = data & 0x3
        if data & 0x80:
            restart = clear = True
    return n, kp, ki, mode, restart, clear, refused


@dataclass
class Outputs:
    coarse: int
    fine: int
    prop: int
    p: int
    div_rst_n: int
    bias_en: int
    bias_bypass: int
    sel_ref: int
    lock: int
    start_err: int
    state: int
    acc: int
    kick: int
    decided: int
    ref_lost: int


@dataclass
class Registers:
    # register block
    n: int = N_RESET
    kp: int = KP_RESET
    ki: int = KI_RESET
    mode: int = MODE_RUN
    start_err: int = 0
    sel_ref: int = 0
    recovering: int = 0

    # sequencer
    state: int = RESET
    count: int = 0
    low: int = 0
    high: int = 0
    coarse: int = 32
    div_rst_n: int = 0
    bias_bypass: int = 1
    fine_retry: int = 0
    parked: int = 0
    recover: int = 0
    steady: int = 0
    resume_align: int = 0

    # codes, gears and tracking
    acc: int = 512 << FRACTION_BITS
    fine: int = 512
    prop: int = PROP_REST
    error: int = 0
    kick: int = 0
    gear: int = 0
    reversals: int = 0
    cycles: int = 0
    last_valid: int = 0
    last_slow: int = 0
    total: int = 0
    count_mean: int = 0
    balance: int = 0
    streak: int = 0
    slipped: int = 0
    landed: int = 0
    resumed: int = 0
    unwinding: int = 0
    timeouts: int = 0
    gear_total: int = 0
    shaped: int = 0
    reband: int = 0
    reband_down: int = 0
    acc_before: int = 0
    band_step: int = BAND_STEP_RESET
    reband_fails: int = 0

    # lock detector
    up_history: int = 0
    dn_history: int = 0
    fill: int = 0
    sign_sum: int = 0
    run: int = 0
    run_slow: int = 0
    lock: int = 0

    # reference-domain copy of ref_lost
    ref_lost: int = 1

    def clone(self):
        other = object.__new__(Registers)
        other.__dict__.update(self.__dict__)
        return other


class Logic:
    """Reference-domain logic just after reset release (ref_lost still set)."""

    def __init__(self):
        self.q = Registers()
        self.writes = deque()
        self.monitor_lost = 1

    @classmethod
    def preset(cls, state, band, acc, n=N_RESET, kp=KP_RESET, ki=KI_RESET):
        """A running loop as the co-simulation wrapper deposits it: ACQUIRE at gear 32, or
        TRACK on the register gains, with the divider released on the first edge."""
        if state not in (ACQUIRE, TRACK):
            raise ValueError("a preset starts in ACQUIRE or TRACK, not %r" % state)
        if not (N_MIN <= n <= N_MAX and 0 <= band <= COARSE_MAX and 0 <= acc <= ACC_MAX):
            raise ValueError("preset out of range")
        logic = cls()
        q = logic.q
        q.n, q.kp, q.ki = register_value(1, ki << 4 | kp, n, kp, ki, MODE_RUN)[:3]
        q.state = state
        q.coarse = band
        q.acc = acc
        q.fine = acc >> FRACTION_BITS
        q.shaped = SHAPED_CYCLES if state == TRACK else 0
        q.ref_lost = 0
        logic.monitor_lost = 0
        return logic

    # register port

    def write(self, addr, data):
        """Queue a register write; one write is taken on each following step."""
        if not 0 <= addr <= 3 or not 0 <= data <= 0xFF:
            raise ValueError("bad register write %r, %r" % (addr, data))
        self.writes.append((addr, data))

    def read(self, addr):
        q = self.q
        if addr == 0:
            return q.n
        if addr == 1:
            return q.ki << 4 | q.kp
        if addr == 2:
            return q.mode
        if addr == 3:
            # lock and ref_lost as they are now, not as the reference last clocked them
            return (q.state | self.lock << 3 | self.monitor_lost << 4 | q.start_err << 5
                    | q.sel_ref << 6)
        raise ValueError("bad register address %r" % addr)

    @property
    def ref_lost(self):
        return bool(self.q.ref_lost)

    @property
    def lock(self):
        """Lock flag at the pin, low while the monitor reports the reference lost."""
        return int(self.q.lock and not self.monitor_lost)

    def set_ref_lost(self, lost, monitor=None):
        """Reference-domain copy of ref_lost, and the monitor's own output (the same by default)."""
        self.q.ref_lost = int(bool(lost))
        self.monitor_lost = self.q.ref_lost if monitor is None else int(bool(monitor))

    @property
    def state(self):
        return self.q.state

    def outputs(self):
        q = self.q
        return Outputs(
            coarse=q.coarse, fine=q.fine, prop=q.prop, p=q.n - N_MIN, div_rst_n=q.div_rst_n,
            bias_en=1, bias_bypass=q.bias_bypass, sel_ref=q.sel_ref, lock=self.lock, start_err=q.start_err, state=q.state,
            acc=q.acc, kick=q.kick, decided=(q.acc & (ONE - 1)) + q.kick,
            ref_lost=self.monitor_lost)

    # one rising reference edge

    def step(self, up, dn):
        q = self.q
        d = q.clone()
        up, dn = bool(up), bool(dn)
        slow = up and not dn

        # register block
        restart = clear = refused = False
        if self.writes:
            addr, data = self.writes.popleft()
            d.n, d.kp, d.ki, d.mode, restart, clear, refused = register_value(
                addr, data, q.n, q.kp, q.ki, q.mode)
        d.sel_ref = int(d.mode == MODE_BYPASS)
        hold_request = q.mode == MODE_HOLD or q.ref_lost
        fail = False
        rerun = False
        d.steady = 0

        # sequencer
        state = q.state
        if state == RESET:
            self._start_bias(d)
        elif restart and state != BIAS:
            # start-up in RESET or BIAS is on its way to BAND already
            self._start_band(d)
        elif state == BIAS:
            d.count = q.count + 1
            if q.count == BIAS_CYCLES - 1:
                if hold_request:
                    self._enter_hold(d, resume_align=0)
                else:
                    self._start_band(d)
        elif state == HOLD:
            if not q.parked and not hold_request:
                if q.resume_align:
                    self._start_align(d)
                    d.resumed = 1
                else:
                    self._start_band(d)
            elif q.parked and q.recover and not q.ref_lost:
                # MODE 1 pauses the count, and a lost reference starts it again
                d.steady = q.steady
                if not hold_request:
                    d.steady = q.steady + 1
                    if q.steady == STEADY_EDGES - 1:
                        self._start_band(d)
                        rerun = True
        elif hold_request:
            # TRACK, a re-band and a resume keep their codes through the hold
            kept = state == TRACK or (state in (ALIGN, ACQUIRE) and (q.reband or q.resumed))
            self._enter_hold(d, resume_align=int(kept))
        elif state in (BAND, FINE, ALIGN):
            last = 2 if state == ALIGN else WINDOW_DECISION
            if q.count < last:
                # divider held for two cycles, released, then the compares
                d.count = q.count + 1
                if q.count == 1:
                    d.div_rst_n = 1
            elif state == BAND:
                fail = self._band_decision(d, slow)
            elif state == FINE:
                fail = self._fine_decision(d, slow)
            else:
                # a re-band resumed after a hold keeps its own start, because its band step
                # can be hundreds of LSB out
                resume = q.resumed and not q.reband
                self._start_acquire(d, gear=RESUME_GEAR if resume else 0)
                d.unwinding = int(resume)
        elif state == ACQUIRE:
            fail = self._acquire(d, up, dn)
        elif state == TRACK:
            fail = self._track(d, up, dn)

        # a failed re-band is forgiven only by a restart, written or after a park
        if restart or rerun:
            d.reband_fails = 0

        # start error, which a start-up rerun after a park clears once its gears hand over
        # to TRACK
        acquired = state == ACQUIRE and d.state == TRACK
        recovered = q.recovering and acquired
        d.start_err = int((q.start_err and not clear and not recovered) or refused or fail)
        d.recovering = int(rerun or (q.recovering and not clear and not acquired))

        d.bias_bypass = int(d.state == RESET or (d.state == BIAS and d.count < BIAS_BYPASS_CYCLES))
        self.q = d
        return self.outputs()

    # sequencer steps

    @staticmethod
    def _window(d):
        d.count = 0
        d.div_rst_n = 0

    def _start_bias(self, d):
        d.state = BIAS
        d.count = 0
        d.coarse = BAND_HIGH // 2
        d.fine = BAND_FINE
        d.prop = PROP_REST
        d.kick = 0

    def _start_band(self, d):
        d.state = BAND
        d.low, d.high = 0, BAND_HIGH
        d.coarse = BAND_HIGH // 2
        d.fine = BAND_FINE
        d.prop = PROP_REST
        d.kick = 0
        d.fine_retry = 0
        d.parked = 0
        d.recover = 0
        d.lock = 0
        d.reband = 0
        d.resumed = 0
        d.band_step = BAND_STEP_RESET
        self._window(d)

    def _start_fine(self, d):
        d.state = FINE
        d.low, d.high = 0, FINE_HIGH
        d.fine = 32 * (FINE_HIGH // 2) + 16
        self._window(d)

    def _start_align(self, d):
        d.state = ALIGN
        d.fine = d.acc >> FRACTION_BITS
        d.prop = PROP_REST
        d.kick = 0
        self._window(d)

    def _enter_hold(self, d, resume_align, parked=0, recover=0):
        d.state = HOLD
        d.resume_align = resume_align
        d.parked = parked
        d.recover = recover
        d.lock = 0

    def _park(self, d, recover=0):
        """HOLD with start_err; a park after failed re-bands reruns start-up once the reference is steady."""
        self._enter_hold(d, resume_align=0, parked=1, recover=recover)
        return True

    def _band_decision(self, d, slow):
        # smallest band that is slow at the trial fine code
        q = self.q
        low, high = (q.low, q.coarse) if slow else (q.coarse + 1, q.high)
        d.low, d.high = low, high
        if low < high:
            d.coarse = (low + high) >> 1
            self._window(d)
            return False
        if low == BAND_HIGH:
            return self._park(d)
        d.coarse = low
        self._start_fine(d)
        return False

    def _fine_decision(self, d, slow):
        q = self.q
        msb = q.fine >> 5
        low, high = (q.low, msb) if slow else (msb + 1, q.high)
        d.low, d.high = low, high
        if low < high:
            d.fine = 32 * ((low + high) >> 1) + 16
            self._window(d)
            return False
        if low in (0, FINE_HIGH):
            # the target lies outside the band, so the band steps once and FINE repeats
            faster = low == 0
            outermost = (faster and q.coarse == 0) or (not faster and q.coarse == COARSE_MAX)
            if q.fine_retry or outermost:
                return self._park(d)
            d.fine_retry = 1
            d.coarse = q.coarse - 1 if faster else q.coarse + 1
            self._start_fine(d)
            return False
        # ACQUIRE starts halfway between the last fast trial and the first slow one
        d.acc = (32 * low) << FRACTION_BITS
        d.error = 0
        self._start_align(d)
        d.resumed = 0
        return False

    # gears and tracking

    def _start_acquire(self, d, gear):
        d.state = ACQUIRE
        d.div_rst_n = 1
        d.gear = gear
        d.reversals = 0
        d.cycles = 0
        d.gear_total = 0
        d.last_valid = 0
        d.total = 0
        d.count_mean = 0
        d.balance = 0
        d.streak = 0
        d.slipped = 0
        d.landed = 0
        d.unwinding = 0
        d.timeouts = 0
        d.fine = d.acc >> FRACTION_BITS
        d.prop = PROP_REST
        d.kick = 0

    def _start_track(self, d):
        d.state = TRACK
        d.shaped = 0
        d.error = 0
        d.up_history = d.dn_history = 0
        d.fill = 0
        d.sign_sum = 0
        d.run = 0
        d.timeouts = 0

    def _acquire(self, d, up, dn):
        q = self.q
        slow = up and not dn
        informed = up != dn
        centre = q.acc >> FRACTION_BITS
        gear = GEARS[q.gear]
        code = centre
        if informed:
            code = max(centre - gear, 0) if slow else min(centre + gear, FINE_MAX)
        reversal = informed and q.last_valid and slow != q.last_slow
        streak = q.streak
        if informed:
            streak = 1 if reversal or not q.last_valid else min(q.streak + 1, SLIP_SIGNS[0])
        done = reversal and q.reversals == 3 and not q.slipped
        last = LAST_GEAR_CYCLES if q.gear == LAST_GEAR else GEAR_CYCLES
        timeout = not done and q.cycles == last - 1
        land = reversal and q.slipped and not timeout
        # In gear 32 a run of 8 signs slips once the phase is known to have crossed zero,
        # which a re-band's start, a reversal or an earlier slip shows. The first run after
        # a start or a landing may only be unwinding a phase offset, so it needs 32. After a
        # hold or a lost lock the divider restart can leave most of a DCO period, and the ring
        # may have drifted by up to about 100 LSB (2 C at N = 16), so a resume starts in gear
        # 128 and its first run never slips.
        wide = (q.gear == 0 and not q.landed
                and (q.reband or q.reversals > 0 or q.slipped))
        needed = WIDE_SLIP_SIGNS if wide else SLIP_SIGNS[q.gear]
        slip = (informed and not done and not land and not timeout and not q.unwinding
                and streak == needed)
        d.div_rst_n = 1
        d.prop = PROP_REST
        d.kick = 0

        if done or land:
            # the mean applied code between two crossings of the same phase is the target
            d.acc = limit_cycle_mean(q.total, q.count_mean)
            d.fine = d.acc >> FRACTION_BITS
            d.reversals = d.last_valid = d.total = d.count_mean = d.streak = d.slipped = 0
            d.unwinding = 0
            d.landed = int(land)
            if land:
                d.cycles = q.cycles + 1
                d.gear_total = q.gear_total + d.fine
            elif q.gear == LAST_GEAR:
                d.cycles = d.balance = d.gear_total = 0
                self._start_track(d)
            else:
                d.cycles = d.balance = d.gear_total = 0
                d.gear = (q.gear + 1) % len(GEARS)
            return False

        if timeout and (q.gear == LAST_GEAR or q.timeouts):
            # A repeated time-out, or one of the last gear, means the phase wanders on a
            # frequency error smaller than the gear. The phase stays within the gear's limit
            # cycle, so the mean of every code applied in the gear is the target, slips and
            # landings included, where the sign balance would count the signs before a slip
            # against the wrong centre. The lock flag of a re-band stays up, since the phase
            # stays within the gear.
            d.acc = limit_cycle_mean(q.gear_total, q.cycles)
            d.fine = d.acc >> FRACTION_BITS
            d.reversals = d.cycles = d.last_valid = d.total = d.count_mean = d.balance = 0
            d.gear_total = 0
            d.streak = d.slipped = d.landed = d.unwinding = 0
            if q.gear == LAST_GEAR:
                self._start_track(d)
            else:
                d.gear = (q.gear + 1) % len(GEARS)
            return False

        if timeout:
            # the target lies beyond the gear, so the centre moves one gear step toward
            # the dominant sign before the gears restart
            if q.balance > 0:
                d.acc = saturate(q.acc - (gear << FRACTION_BITS))
            elif q.balance < 0:
                d.acc = saturate(q.acc + (gear << FRACTION_BITS), high=FINE_MAX << FRACTION_BITS)
            d.fine = d.acc >> FRACTION_BITS
            d.gear = 0
            d.reversals = d.cycles = d.last_valid = d.total = d.count_mean = d.balance = 0
            d.gear_total = 0
            d.streak = d.slipped = d.landed = d.unwinding = 0
            d.reband = 0
            d.lock = 0
            d.timeouts = 1
            if q.reband:
                # the count survives the rerun, so a band that cannot be held ends in a park
                # instead of a loop
                if q.reband_fails:
                    return self._park(d, recover=1)
                d.reband_fails = 1
            return False

        if slip:
            # a long run of one sign means the target lies beyond the gear, so the centre
            # moves with the signs until they reverse
            step = (REBAND_SLIP if q.reband and q.gear == 0 else SLIP_STEPS[q.gear]) << FRACTION_BITS
            if slow:
                d.acc = saturate(q.acc - step)
            else:
                d.acc = saturate(q.acc + step, high=FINE_MAX << FRACTION_BITS)
            centre = d.acc >> FRACTION_BITS
            code = max(centre - gear, 0) if slow else min(centre + gear, FINE_MAX)
            streak = 0
            d.slipped = 1

        d.fine = code
        d.gear_total = q.gear_total + code
        d.cycles = q.cycles + 1
        d.streak = streak
        d.reversals = q.reversals + int(reversal)
        if reversal:
            d.landed = 0
            d.unwinding = 0
        if informed:
            d.last_valid = 1
            d.last_slow = int(slow)
            d.balance = q.balance + (1 if slow else -1)
        if reversal and q.reversals == 1:
            d.total, d.count_mean = code, 1
        else:
            d.total, d.count_mean = q.total + code, q.count_mean + 1
        return False

    def _track(self, d, up, dn):
        q = self.q
        slow = up and not dn
        informed = up != dn
        sign = (1 if slow else -1) if informed else 0
        d.div_rst_n = 1
        fail = False

        # lock detector
        oldest = 0
        if q.fill == LOCK_WINDOW:
            oldest = (q.up_history >> 31 & 1) - (q.dn_history >> 31 & 1)
        d.sign_sum = q.sign_sum + sign - oldest
        d.fill = min(q.fill + 1, LOCK_WINDOW)
        mask = (1 << LOCK_WINDOW) - 1
        d.up_history = (q.up_history << 1 | int(sign > 0)) & mask
        d.dn_history = (q.dn_history << 1 | int(sign < 0)) & mask
        if d.fill == LOCK_WINDOW and abs(d.sign_sum) <= LOCK_SUM:
            d.lock = 1
        if informed:
            d.run = min(q.run + 1, RUN_LIMIT) if (q.run and int(slow) == q.run_slow) else 1
            d.run_slow = int(slow)
        else:
            d.run = 0

        if d.run >= RUN_LIMIT and not q.reband:
            # back through ALIGN with the kept codes, because a missed reference edge can
            # leave the detector a whole period out
            d.lock = 0
            self._start_align(d)
            d.resumed = 1
            return False

        acc_int = q.acc >> FRACTION_BITS
        settled = q.shaped == SHAPED_CYCLES
        if settled and q.reband:
            # a settled re-band keeps its measured band step and is judged by where it landed
            d.band_step = abs(q.acc - q.acc_before)
            d.reband = 0
            landed = acc_int < RAIL if q.reband_down else acc_int > FINE_MAX - RAIL
            d.reband_fails = q.reband_fails + 1 if landed else 0
            if d.reband_fails == 2:
                d.reband_fails = 0
                fail = True
        elif settled and (acc_int < RAIL or acc_int > FINE_MAX - RAIL):
            down = acc_int < RAIL
            if (down and q.coarse == 0) or (not down and q.coarse == COARSE_MAX):
                fail = True
            else:
                d.coarse = q.coarse - 1 if down else q.coarse + 1
                d.acc_before = q.acc
                d.acc = saturate(q.acc + q.band_step if down else q.acc - q.band_step)
                d.reband = 1
                d.reband_down = int(down)
                self._start_acquire(d, gear=0)
                return False

        # accumulator, kick and shaper
        kp, ki = (SHAPED_KP, SHAPED_KI) if q.shaped < SHAPED_CYCLES else (q.kp, q.ki)
        sixteenths = kick_sixteenths(kp, q.n)
        # slow wander that the small kick follows too slowly shows as a long run; the
        # integrator is not boosted, because a larger step in a run winds up and overshoots
        if settled and d.run > BOOST_RUN:
            sixteenths = boosted_sixteenths(sixteenths)
        kick = sixteenths << (FRACTION_BITS - 4)
        step = step_units(ki, q.n)
        acc = q.acc
        if informed:
            acc = saturate(acc - step) if slow else saturate(acc + step)
            d.kick = -kick if slow else kick
        else:
            d.kick = 0
        shaped = (acc & (ONE - 1)) + d.kick + q.error
        carry = shaped >> FRACTION_BITS
        d.acc = acc
        d.error = shaped & (ONE - 1)
        d.fine = acc >> FRACTION_BITS
        d.prop = PROP_REST + carry
        d.shaped = min(q.shaped + 1, SHAPED_CYCLES)
        return fail


WINDOW_MASK = (1 << LOCK_WINDOW) - 1


class Tracking:
    """Settled TRACK and a requested HOLD in plain integers, for long runs.

    While the logic stays in one of the two, with no register write, no lost reference and no
    re-band, step(up, dn) sets the codes as Logic.step would. At an edge that would leave (a run
    that drops lock, an accumulator at a rail) it returns None and changes nothing, and after
    store() Logic.step takes that edge itself.
    """

    __slots__ = ("logic", "holding", "n", "coarse", "fine", "prop", "div_rst_n", "acc", "error",
                 "kick", "up_history", "dn_history", "fill", "sign_sum", "run", "run_slow", "lock",
                 "kick_size", "boosted_size", "increment")

    @staticmethod
    def applies(logic):
        if not isinstance(logic, Logic) or logic.writes:
            return False
        q = logic.q
        if q.ref_lost:
            return False
        if q.state == HOLD:
            return q.mode == MODE_HOLD
        return q.state == TRACK and q.mode == MODE_RUN and not q.reband and q.shaped == SHAPED_CYCLES

    def __init__(self, logic):
        if not self.applies(logic):
            raise ValueError("the logic is neither in settled TRACK nor in a requested HOLD")
        q = logic.q
        self.logic = logic
        self.holding = q.state == HOLD
        self.n = q.n
        self.coarse, self.fine, self.prop, self.div_rst_n = q.coarse, q.fine, q.prop, q.div_rst_n
        self.acc, self.error, self.kick = q.acc, q.error, q.kick
        self.up_history, self.dn_history = q.up_history, q.dn_history
        self.fill, self.sign_sum = q.fill, q.sign_sum
        self.run, self.run_slow, self.lock = q.run, q.run_slow, q.lock
        sixteenths = kick_sixteenths(q.kp, q.n)
        self.kick_size = sixteenths << (FRACTION_BITS - 4)
        self.boosted_size = boosted_sixteenths(sixteenths) << (FRACTION_BITS - 4)
        self.increment = step_units(q.ki, q.n)

    def step(self, up, dn):
        """(fine, prop) after one rising reference edge, or None where the logic leaves."""
        if self.holding:
            return self.fine, self.prop
        informed = bool(up) != bool(dn)
        slow = bool(up) and not dn
        run = self.run
        if informed:
            run = min(run + 1, RUN_LIMIT) if (run and int(slow) == self.run_slow) else 1
        else:
            run = 0
        acc = self.acc
        whole = acc >> FRACTION_BITS
        if run >= RUN_LIMIT or whole < RAIL or whole > FINE_MAX - RAIL:
            return None

        # lock detector
        sign = (1 if slow else -1) if informed else 0
        fill, up_history, dn_history = self.fill, self.up_history, self.dn_history
        oldest = 0
        if fill == LOCK_WINDOW:
            oldest = (up_history >> 31 & 1) - (dn_history >> 31 & 1)
        else:
            fill += 1
        self.sign_sum += sign - oldest
        self.up_history = (up_history << 1 | (sign > 0)) & WINDOW_MASK
        self.dn_history = (dn_history << 1 | (sign < 0)) & WINDOW_MASK
        self.fill = fill
        if fill == LOCK_WINDOW and abs(self.sign_sum) <= LOCK_SUM:
            self.lock = 1
        self.run = run

        # accumulator, kick and shaper
        size = self.boosted_size if run > BOOST_RUN else self.kick_size
        kick = 0
        if informed:
            self.run_slow = int(slow)
            if slow:
                acc = max(acc - self.increment, 0)
                kick = -size
            else:
                acc = min(acc + self.increment, ACC_MAX)
                kick = size
        shaped = (acc & (ONE - 1)) + kick + self.error
        self.acc, self.kick = acc, kick
        self.error = shaped & (ONE - 1)
        self.fine = fine = acc >> FRACTION_BITS
        self.prop = prop = PROP_REST + (shaped >> FRACTION_BITS)
        self.div_rst_n = 1
        return fine, prop

    def store(self):
        """Registers back into the logic, as Logic.step would have left them."""
        q = self.logic.q
        if self.holding:
            return
        q.acc, q.error, q.kick, q.fine, q.prop, q.div_rst_n = (self.acc, self.error, self.kick, self.fine,
                                                               self.prop, self.div_rst_n)
        q.up_history, q.dn_history, q.fill, q.sign_sum = self.up_history, self.dn_history, self.fill, self.sign_sum
        q.run, q.run_slow, q.lock = self.run, self.run_slow, self.lock
