import copy
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from plant import Plant, nominal_parameters

REF_PS = 4000
HALF_PS = REF_PS // 2
STATUS = 3
RELEASE_EDGES = 2

STATES = ("RESET", "BIAS", "BAND", "FINE", "ALIGN", "ACQUIRE", "TRACK", "HOLD")
RESET, BIAS, BAND, FINE, ALIGN, ACQUIRE, TRACK, HOLD = range(8)

THERMOMETERS = {"coarse": 63, "fine_lsb": 31, "fine_msb": 31, "prop": 6}
OUTPUTS = ("coarse", "fine_lsb", "fine_msb", "prop", "p", "div_rst_n", "bias_en", "bias_bypass",
           "sel_ref", "force_dco", "ref_lost", "lock", "start_err", "cfg_rdata")
COMPARED = ("coarse", "fine", "prop", "p", "div_rst_n", "bias_en", "bias_bypass", "sel_ref", "lock",
            "start_err", "state")
KEPT_MESSAGES = 12

mon_task = None


@dataclass
class Sample:
    cycle: int
    time_ps: int
    values: dict = field(default_factory=dict)
    unknown: list = field(default_factory=list)

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def codes(self):
        return (self.coarse, self.fine, self.prop)


def thermometer(text):
    """Units on in a thermometer word (MSB first), or None if it is not one."""
    count = text.count("1")
    if text != "0" * (len(text) - count) + "1" * count:
        return None
    return count


def decode(handles):
    """Sample every output once; unknown or high-impedance bits leave the field None."""
    values, unknown = {}, []
    for name in OUTPUTS:
        text = str(handles[name].value)
        if set(text) - {"0", "1"}:
            unknown.append(name)
            values[name] = None
        elif name in THERMOMETERS:
            values[name] = thermometer(text)
            if values[name] is None:
                unknown.append(name + " (not a thermometer code)")
        else:
            values[name] = int(text, 2)
    if values["fine_lsb"] is not None and values["fine_msb"] is not None:
        values["fine"] = 32 * values["fine_msb"] + values["fine_lsb"]
    else:
        values["fine"] = None
    status = values["cfg_rdata"]
    values["state"] = None if status is None else status & 7
    values["status_lock"] = None if status is None else (status >> 3) & 1
    values["status_ref_lost"] = None if status is None else (status >> 4) & 1
    values["status_start_err"] = None if status is None else (status >> 5) & 1
    values["status_sel_ref"] = None if status is None else (status >> 6) & 1
    return values, unknown


def reference_logic():
    """The cycle-exact Python port, or the reason it cannot be used."""
    try:
        from moisa.logic import Logic
    except Exception as error:
        return None, "moisa.logic cannot be imported (%s: %s)" % (type(error).__name__, error)
    return Logic, None


class Harness:
    """Drives moisa_logic around the plant, one reference period at a time."""

    def __init__(self, dut, params=None, seed=1, phase=0.0, reserve=0):
        self.dut = dut
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.plant = Plant(params or nominal_parameters(), seed=seed, phase=phase, reserve=reserve)
        self.port = None
        self.failures = []
        self.failure_count = 0
        self.mismatch_cycles = 0
        self.cycle = 0
        self.samples = []
        self.last = None
        self.sign = (0, 0)
        self.pending_write = None
        self.restore_cfg = False
        self.read_value = None
        self.mode = 0
        self.n = 24
        self.lags = {}
        self.pending_skip = 0
        self.watching = False
        self.mon_log = []
        self.in_reset = True
        self.forced = None
        self.read_lost = None

    # checks

    def fail(self, message):
        self.failure_count += 1
        if len(self.failures) < KEPT_MESSAGES:
            self.failures.append("cycle %d: %s" % (self.cycle, message))
            self.dut._log.error("cycle %d: %s", self.cycle, message)

    def check(self, condition, message):
        if not condition:
            self.fail(message)
        return bool(condition)

    def finish(self):
        """Fails the scenario with its first messages if any check failed."""
        finish_all([self])

    # clocks

    def set_inputs_idle(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.mon_clk.value = 0
        dut.up.value = 0
        dut.dn.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = STATUS
        dut.cfg_wdata.value = 0

    def start_mon_clock(self):
        # one mon clock a simulation: a clock left by an earlier run in the same test stops here
        global mon_task
        if mon_task is not None and not mon_task.done():
            mon_task.cancel()
        mon_task = cocotb.start_soon(self._mon_clock())

    async def _mon_clock(self):
        now = float(get_sim_time("ps"))
        while True:
            # the ring, and with it the prescaler, stops while the bias is off
            if str(self.dut.bias_en.value) != "1":
                self.dut.mon_clk.value = 0
                await Timer(HALF_PS // 4, "ps")
                now = float(get_sim_time("ps"))
                continue
            half = self.plant.mon_period() * 1e12 / 2
            self.dut.mon_clk.value = 1
            wait = round(now + half) - round(now)
            rise = round(now)
            now += half
            await Timer(wait, "ps")
            if self.watching:
                self._watch(rise)
            self.dut.mon_clk.value = 0
            wait = round(now + half) - round(now)
            now += half
            await Timer(wait, "ps")

    def _watch(self, rise):
        values, unknown = decode(self.handles)
        self.mon_log.append((rise, values, unknown))
        if unknown:
            self.fail("unknown outputs at a mon edge: %s" % ", ".join(unknown))
        else:
            self._flags(values, "at a mon edge")

    def _flags(self, values, when):
        """Flags that must agree whether or not the reference is running."""
        self.check(values["force_dco"] == values["ref_lost"], "force_dco %d differs from ref_lost %d %s"
                   % (values["force_dco"], values["ref_lost"], when))
        self.check(not (values["lock"] and values["ref_lost"]), "lock high with ref_lost %s" % when)
        if values["cfg_rdata"] is not None and str(self.dut.cfg_addr.value) == format(STATUS, "02b"):
            self.check(values["status_lock"] == values["lock"]
                       and values["status_ref_lost"] == values["ref_lost"],
                       "STATUS reads lock %d, ref_lost %d against pins %d, %d %s"
                       % (values["status_lock"], values["status_ref_lost"], values["lock"],
                          values["ref_lost"], when))

    # reset

    async def reset(self, cycles=4, stop_level=None, missed=24):
        """Reset with the reference running, released half a period after an edge. With a
        stop level, the reference stops after the first edge of the release."""
        self.set_inputs_idle()
        self.dut.rst_n.value = 0
        await Timer(HALF_PS, "ps")
        self.start_mon_clock()
        self.in_reset = True
        for _ in range(cycles):
            await self.cycle_once()
        self.dut.rst_n.value = 1

        # the release passes a two-stage synchroniser on the reference
        for index in range(RELEASE_EDGES):
            if index == 0 and stop_level is not None:
                await self.stop_reference(stop_level, missed)
            else:
                await self.cycle_once()
        self.in_reset = False
        logic, reason = reference_logic()
        if logic is None:
            self.fail(reason)
        else:
            self.port = logic()

    # registers

    def write(self, addr, data):
        """Register write taken at the next rising edge."""
        assert self.pending_write is None, "one write a cycle"
        self.pending_write = (addr, data)

    async def read(self, addr):
        await self.cycle_once(read_addr=addr)
        return self.read_value

    # one reference period

    async def cycle_once(self, read_addr=None, stop_level=None, missed=0):
        dut = self.dut
        dut.ref_clk.value = 1
        self.cycle += 1
        if self.restore_cfg or read_addr is not None:
            await Timer(HALF_PS // 2, "ps")
            dut.cfg_we.value = 0
            dut.cfg_addr.value = STATUS if read_addr is None else read_addr
            self.restore_cfg = False
            await Timer(HALF_PS // 4, "ps")
            if read_addr is not None:
                text = str(dut.cfg_rdata.value)
                self.read_value = None if set(text) - {"0", "1"} else int(text, 2)
                self.read_lost = str(dut.ref_lost.value) == "1"
                dut.cfg_addr.value = STATUS
            await Timer(HALF_PS // 4, "ps")
        else:
            await Timer(HALF_PS, "ps")

        sample = self._sample()
        if read_addr is not None and self.port is not None:
            self.port.set_ref_lost(self.port.ref_lost, self.read_lost)
            expected = self.port.read(read_addr)
            self.port.set_ref_lost(self.port.ref_lost, sample.ref_lost)
            if self.read_value != expected:
                self.mismatch("register %d reads %s, moisa.logic %s"
                              % (read_addr, self.read_value, expected))

        if not self.in_reset:
            if self.pending_skip:
                self.plant.skip(self.pending_skip)
            self.sign = self.plant.step(sample.coarse or 0, sample.fine or 0,
                                        3 if sample.prop is None else sample.prop,
                                        sample.p or 0, sample.div_rst_n or 0)
            if self.forced is not None:
                self.sign = self.forced
            dut.up.value, dut.dn.value = self.sign
            # a callable decides the missed edges from the plant's next compare
            if callable(missed):
                missed = missed(self.plant)
            self.pending_skip = missed
        elif callable(missed):
            missed = 0
        if self.pending_write is not None:
            addr, data = self.pending_write
            dut.cfg_we.value = 1
            dut.cfg_addr.value = addr
            dut.cfg_wdata.value = data
            if self.port is not None:
                self.port.write(addr, data)
            self._expect_write(addr, data)
            self.pending_write = None
            self.restore_cfg = True

        if stop_level == 1:
            await Timer(missed * REF_PS, "ps")
            dut.ref_clk.value = 0
            await Timer(HALF_PS, "ps")
        else:
            dut.ref_clk.value = 0
            await Timer(HALF_PS + missed * REF_PS, "ps")
        return sample

    def _expect_write(self, addr, data):
        if addr == 0 and 16 <= (data & 31) <= 28:
            self.n = data & 31
        elif addr == 2 and (data & 3) != 3:
            self.mode = data & 3

    def _sample(self):
        values, unknown = decode(self.handles)
        # the reference-domain copy of ref_lost, which the STATUS register no longer shows
        text = str(self.dut.refmon.ref_lost_sync.value)
        values["lost_sync"] = None if text not in ("0", "1") else int(text)
        sample = Sample(self.cycle, get_sim_time("ps"), values, unknown)
        if self.port is not None and not self.in_reset:
            self._compare(sample)
        if not self.in_reset:
            self._invariants(sample)
        self.samples.append(sample)
        self.last = sample
        return sample

    def mismatch(self, message):
        self.mismatch_cycles += 1
        if self.mismatch_cycles <= 3:
            self.fail("differs from moisa.logic: " + message)

    def _compare(self, sample):
        previous = self.samples[-1] if self.samples else None
        lost = self.port.ref_lost
        if previous is not None and previous.lost_sync is not None:
            lost = bool(previous.lost_sync)
        self.port.set_ref_lost(lost, sample.ref_lost)
        out = self.port.step(*self.sign)
        differences = []
        for name in COMPARED:
            expected = int(getattr(out, name))
            if sample.values.get(name) != expected:
                differences.append("%s %s (port %d)" % (name, sample.values.get(name), expected))
        if differences:
            self.mismatch(", ".join(differences))

    def _invariants(self, sample):
        if sample.unknown:
            self.fail("unknown outputs: %s" % ", ".join(sample.unknown))
            return
        self._flags(sample.values, "at a reference edge")
        if sample.state in (RESET, BIAS, BAND, FINE):
            self.check(not sample.lock, "lock asserted in %s" % STATES[sample.state])
        self.check(sample.status_start_err == sample.start_err,
                   "STATUS start_err differs from the start_err output")
        self.check(sample.status_sel_ref == sample.sel_ref,
                   "STATUS sel_ref differs from the sel_ref output")
        self.check(sample.bias_en == 1, "bias_en low")
        self.settles("p", sample.p == self.n - 16, "p %d with N %d" % (sample.p, self.n))
        self.settles("sel_ref", sample.sel_ref == (self.mode == 2),
                     "sel_ref %d in MODE %d" % (sample.sel_ref, self.mode))
        previous = self.samples[-1] if self.samples else None
        if previous is not None and previous.coarse is not None and sample.state not in (BAND, FINE):
            self.check(abs(sample.coarse - previous.coarse) <= 1,
                       "coarse moved from %d to %d in one cycle" % (previous.coarse, sample.coarse))

    def settles(self, name, condition, message, cycles=4):
        """A condition that may lag a register write by a few cycles."""
        if condition:
            self.lags[name] = 0
            return
        self.lags[name] = self.lags.get(name, 0) + 1
        if self.lags[name] == cycles + 1:
            self.fail(message)

    def next_state(self):
        """State after the next edge as the port predicts it, or None without the port."""
        if self.port is None:
            return None
        port = copy.deepcopy(self.port)
        if self.last.lost_sync is not None:
            port.set_ref_lost(bool(self.last.lost_sync), self.last.ref_lost)
        return port.step(*self.sign).state

    # running

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle_once()
        return self.last

    async def run_until(self, predicate, limit):
        """Cycles until predicate(sample) holds, or None after limit cycles."""
        for count in range(1, limit + 1):
            sample = await self.cycle_once()
            if predicate(sample):
                return count
        return None

    async def stop_reference(self, level, missed=24):
        """One edge, then the reference held at level while `missed` edges do not come."""
        self.mon_log = []
        self.watching = True
        sample = await self.cycle_once(stop_level=level, missed=missed)
        self.watching = False
        return sample


def finish_all(harnesses):
    """Fails the scenario if a check of any of its runs failed."""
    count, messages = 0, []
    for harness in harnesses:
        count += harness.failure_count
        messages += harness.failures
        if harness.mismatch_cycles:
            messages.append("%d cycles differ from moisa.logic" % harness.mismatch_cycles)
    if count:
        raise AssertionError("%d failed checks: %s" % (count, " | ".join(messages)))
