import random
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from moisa import logic
from moisa.logic import ACQUIRE, ALIGN, BAND, BIAS_CYCLES, HOLD, TRACK, Logic
from moisa.spice import ROOT

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "cases" / "moisa_logic_tb.sv"
REF_PERIOD = 4e-9


class Plant:
    """Bands of a ring oscillator and a bang-bang detector, stepped once a reference cycle.

    The sign of compare j reaches the logic at edge j + 1, and the first compare after a
    divider release comes one cycle after the releasing edge.
    """

    def __init__(self, n, rng, phase=0.5, noise_ps=0.15, span=1.43, target=None, speed=1.0):
        self.n = n
        self.rng = rng
        self.phase = phase
        self.noise = noise_ps * 1e-12
        self.span = span
        self.drift = 0.0
        self.scale = 1.0 / speed
        if target is not None:
            band, fine = target
            self.scale = REF_PERIOD / n / self.band_period(band, fine)
        self.error = 0.0
        self.started = False
        self.pending = None

    def band_period(self, band, code):
        fastest = 1.0 / 10.6e9 * 1.028 ** band
        return fastest * (1 + 0.028 * self.span * code / 1023)

    def period(self, out, cycle):
        code = out.fine + out.prop - logic.PROP_REST
        return self.scale * self.band_period(out.coarse, code) * (1 + self.drift * cycle)

    def sign(self, out, cycle):
        """Detector outputs for the next edge, given the outputs after this one."""
        if not out.div_rst_n:
            self.started = False
            self.pending = None
            return 0, 0
        sign = (0, 0)
        if self.pending is not None:
            sign = (1, 0) if self.pending > self.rng.gauss(0, 0.1e-12) else (0, 1)
        period = self.period(out, cycle)
        if not self.started:
            self.started = True
            self.error = (self.phase - 0.5) * period
        else:
            self.error += self.n * period - REF_PERIOD + self.rng.gauss(0, self.noise)
        self.pending = self.error
        return sign


class GapPlant(Plant):
    """Bands above `band` are slowed by `gap`, so a re-band from `band` upward lands outside
    the next band while the band search still finds `band`."""

    def __init__(self, n, rng, band, gap=1.06, **options):
        self.gap_band = band
        self.gap = gap
        super().__init__(n, rng, **options)

    def band_period(self, band, code):
        period = super().band_period(band, code)
        return period * self.gap if band > self.gap_band else period


def ramp(plant, lsb_per_cycle, up):
    """Period factor a cycle that moves the target by lsb_per_cycle fine LSB."""
    lsb = 0.028 * plant.span / 1023
    return 1 - lsb_per_cycle * lsb if up else 1 + lsb_per_cycle * lsb


class Scenario:
    """Stimulus lines for the testbench, made by running the port against a plant."""

    def __init__(self, seed):
        self.rng = random.Random(seed)
        self.lines = []
        self.logic = Logic()
        self.lost_for = 12
        self.sign = (0, 0)
        self.outputs = self.logic.outputs()

    def edge(self, up=None, dn=None, write=None, gap=0, reset=False):
        # ref_lost is a guess at the monitor and only steers the stimulus, because the
        # comparison replays the testbench's own copy
        if reset:
            self.logic = Logic()
            self.lost_for = 12
        if gap >= 2:
            self.lost_for = 14
        if self.lost_for:
            self.lost_for -= 1
            self.logic.set_ref_lost(self.lost_for > 0)
        if up is None:
            up, dn = self.sign
        we, addr, data = 0, self.rng.randrange(4), self.rng.randrange(256)
        if write is not None:
            we, (addr, data) = 1, write
            self.logic.write(addr, data)
        self.lines.append("%d %d %d %d %d %d %d" % (up, dn, we, addr, data, gap, int(reset)))
        self.outputs = self.logic.step(up, dn)
        return self.outputs

    def run(self, plant, cycles, writes=None, until=None):
        writes = writes or {}
        for cycle in range(cycles):
            out = self.edge(write=writes.get(cycle))
            self.sign = plant.sign(out, len(self.lines))
            if until is not None and until(out):
                return True
        return False


def startup(seed, n=24, kp=4, ki=5, **plant_options):
    scenario = Scenario(seed)
    plant = Plant(n, scenario.rng, **plant_options)
    writes = {0: (1, ki << 4 | kp), 1: (0, n)}
    locked = scenario.run(plant, 1500, writes, until=lambda out: out.lock)
    return scenario, plant, locked


def scenario_lock_hold_bypass(seed):
    scenario, plant, locked = startup(seed, n=20)
    assert locked
    scenario.run(plant, 40)
    scenario.run(plant, 60, {0: (2, 1)})
    plant.scale *= 1 + 6e-4
    scenario.run(plant, 600, {0: (2, 0)}, until=lambda out: out.lock)
    scenario.run(plant, 50, {0: (2, 2), 20: (2, 3), 30: (2, 0x80)})
    scenario.run(plant, 1200, {0: (2, 0)}, until=lambda out: out.lock)
    return scenario


def scenario_resume_unwinding(seed):
    # the first run after a hold outlasts the slip count, then one in gear 32 slips
    scenario, plant, locked = startup(seed, n=16)
    assert locked
    scenario.run(plant, 30, {0: (2, 1)})
    scenario.edge(write=(2, 0))
    while scenario.outputs.state != ACQUIRE:
        scenario.edge(up=1, dn=0)
    for sign in [1] * 70 + [0] * 3 + [1] * 40:
        scenario.edge(up=sign, dn=1 - sign)
    scenario.run(plant, 800, until=lambda out: out.lock)
    return scenario


def scenario_registers(seed):
    scenario, plant, _ = startup(seed, n=27, kp=0, ki=0)
    writes = {}
    for index, kp in enumerate(range(16)):
        writes[2 * index] = (1, (kp * 7 % 8) << 4 | kp)
    for index, value in enumerate(range(32)):
        writes[40 + 3 * index] = (0, value)
    writes[200] = (0, 0xF7)
    writes[210] = (2, 0x81)
    writes[220] = (3, 0x55)
    scenario.run(plant, 400, writes)
    scenario.run(plant, 1500, until=lambda out: out.lock)
    return scenario


def scenario_reband(seed):
    # a band step of 512 LSB near the top rail, where the loop locks
    scenario, plant, locked = startup(seed, n=22, kp=6, ki=3, span=2.054, target=(20, 960))
    assert locked
    plant.drift = -0.8e-6
    scenario.run(plant, 4000)
    plant.drift = 0.0
    scenario.run(plant, 500)
    return scenario


def scenario_acquire_fail(seed):
    scenario, plant, _ = startup(seed, n=25)
    scenario.edge(write=(2, 0x80))
    for gear in (1, 2):
        scenario.run(plant, 1500,
                     until=lambda out: out.state == ACQUIRE and scenario.logic.q.gear == gear)
        for cycle in range(40):
            scenario.edge(up=gear & 1, dn=1 - (gear & 1))
    scenario.run(plant, 1500, until=lambda out: out.lock)
    for cycle in range(300):
        scenario.edge(up=1, dn=0)
    scenario.run(plant, 1500, until=lambda out: out.state == ALIGN)
    scenario.run(plant, 10, until=lambda out: out.state == ACQUIRE)
    for cycle in range(300):
        scenario.edge(up=1, dn=0)
    scenario.run(plant, 50, {10: (2, 0x80)})
    return scenario


def scenario_fine_rail(seed):
    scenario = Scenario(seed)
    for cycle in range(1200):
        slow = scenario.outputs.state == BAND
        scenario.edge(up=int(slow), dn=int(not slow))
    return scenario


def scenario_reband_far(seed):
    # a band step of 715 LSB against the starting estimate of 512, taken upward
    scenario, plant, locked = startup(seed, n=24, span=1.43, target=(30, 1003))
    assert locked
    factor = ramp(plant, 0.003, up=True)
    for cycle in range(2500):
        if scenario.outputs.coarse == 30:
            plant.scale *= factor
        scenario.run(plant, 1)
    return scenario


def scenario_reband_fails(seed):
    # every re-band upward misses, so the second one parks, and RESTART clears the count
    scenario = Scenario(seed)
    plant = GapPlant(24, scenario.rng, band=30, span=1.43, target=(30, 1003))
    factor = ramp(plant, 0.003, up=True)
    for cycle in range(6000):
        if scenario.outputs.coarse == 30 and scenario.outputs.state == TRACK:
            plant.scale *= factor
        scenario.run(plant, 1, {0: (1, 5 << 4 | 4)} if cycle == 0 else None)
        if scenario.outputs.start_err:
            break
    scenario.run(plant, 50)
    scenario.run(plant, 300, {0: (2, 0x80)})
    return scenario


def scenario_park_rerun(seed):
    # two failed re-bands park the loop, which reruns start-up after 1024 good edges, counted
    # again after a gap and paused while MODE 1 holds, and start_err stays set until the
    # rerun reaches TRACK
    scenario = Scenario(seed)
    plant = GapPlant(24, scenario.rng, band=30, span=1.43, target=(30, 1003))
    factor = ramp(plant, 0.003, up=True)
    for cycle in range(6000):
        if scenario.outputs.coarse == 30 and scenario.outputs.state == TRACK:
            plant.scale *= factor
        scenario.run(plant, 1)
        if scenario.outputs.start_err:
            break
    assert scenario.outputs.state == HOLD and scenario.outputs.start_err
    scenario.run(plant, 600)
    scenario.edge(gap=12)
    scenario.run(plant, 300, {100: (2, 1), 200: (2, 0)})
    assert scenario.outputs.state == HOLD
    scenario.run(plant, logic.STEADY_EDGES + 1500, until=lambda out: out.lock)
    scenario.run(plant, 100)
    return scenario


def scenario_drop_realign(seed):
    # a run of 120 signs in TRACK restarts the divider, and a hold in the ACQUIRE that follows
    # keeps the codes
    scenario, plant, locked = startup(seed, n=18)
    assert locked
    scenario.run(plant, 100)
    for _ in range(125):
        scenario.edge(up=1, dn=0)
    scenario.run(plant, 20, until=lambda out: out.state == ACQUIRE)
    scenario.run(plant, 10)
    scenario.run(plant, 40, {0: (2, 1), 20: (2, 0)})
    scenario.run(plant, 1000, until=lambda out: out.lock)
    for _ in range(130):
        scenario.edge(up=0, dn=1)
    scenario.run(plant, 1000, until=lambda out: out.lock)
    scenario.run(plant, 50)
    return scenario


def scenario_reband_hold(seed):
    # the reference stops, and MODE 1 is written, in a re-band's ACQUIRE and its shaped TRACK
    runs = []
    for delay, gap in ((3, 12), (20, 0), (60, 12), (75, 0)):
        scenario, plant, locked = startup(seed + delay, n=24, kp=8, ki=2, span=1.43,
                                          target=(30, 70))
        assert locked and scenario.outputs.coarse == 30
        factor = ramp(plant, 0.02, up=False)
        for cycle in range(4000):
            plant.scale *= factor
            scenario.run(plant, 1)
            if scenario.logic.q.reband:
                break
        assert scenario.logic.q.reband
        scenario.run(plant, delay)
        if gap:
            scenario.edge(gap=gap)
            scenario.run(plant, 30)
        else:
            scenario.run(plant, 30, {0: (2, 1), 20: (2, 0)})
        scenario.run(plant, 500)
        runs.append(scenario)
    merged = runs[0]
    for scenario in runs[1:]:
        scenario.lines[0] = scenario.lines[0][:-1] + "1"
        merged.lines += scenario.lines
    return merged


def scenario_no_band(seed):
    scenario, plant, _ = startup(seed, n=28, speed=0.3)
    scenario.run(plant, 100, {0: (2, 0x80)})
    return scenario


def scenario_stuck(seed):
    scenario = Scenario(seed)
    for cycle in range(3000):
        scenario.edge(up=1, dn=0)
    return scenario


def scenario_reference_gaps(seed):
    scenario, plant, locked = startup(seed, n=17)
    for gap in (1, 3, 6, 12):
        scenario.edge(gap=gap)
        scenario.run(plant, 300)
    scenario.edge(reset=True)
    scenario.run(plant, 400)
    return scenario


def scenario_long_runs(seed):
    # forced runs either side of the boosted kick's threshold, then the plant again
    scenario, plant, locked = startup(seed, n=20, kp=3, ki=4)
    assert locked
    for length in (47, 48, 49, 60, 110):
        for up in (1, 0):
            for _ in range(length):
                scenario.edge(up=up, dn=1 - up)
    scenario.run(plant, 300)
    return scenario


def scenario_random(seed):
    scenario = Scenario(seed)
    rng = scenario.rng
    for cycle in range(6000):
        write = None
        if rng.random() < 0.01:
            write = (rng.randrange(4), rng.randrange(256))
        up, dn = rng.choice(((1, 0), (0, 1), (1, 0), (0, 1), (0, 0), (1, 1)))
        gap = rng.choice((0,) * 400 + (1, 5))
        scenario.edge(up=up, dn=dn, write=write, gap=gap, reset=rng.random() < 0.0005)
    return scenario


SCENARIOS = {
    "lock_hold_bypass": scenario_lock_hold_bypass,
    "resume_unwinding": scenario_resume_unwinding,
    "registers": scenario_registers,
    "reband": scenario_reband,
    "reband_far": scenario_reband_far,
    "reband_fails": scenario_reband_fails,
    "park_rerun": scenario_park_rerun,
    "drop_realign": scenario_drop_realign,
    "reband_hold": scenario_reband_hold,
    "no_band": scenario_no_band,
    "acquire_fail": scenario_acquire_fail,
    "fine_rail": scenario_fine_rail,
    "stuck": scenario_stuck,
    "reference_gaps": scenario_reference_gaps,
    "long_runs": scenario_long_runs,
    "random": scenario_random,
}


@pytest.fixture(scope="module")
def folder():
    base = ROOT / "build" / "tests"
    base.mkdir(parents=True, exist_ok=True)
    path = Path(tempfile.mkdtemp(prefix="logic-", dir=base))
    yield path
    shutil.rmtree(path, ignore_errors=True)


@pytest.fixture(scope="module")
def testbench(folder):
    vvp = folder / "moisa_logic_tb.vvp"
    proc = subprocess.run(
        ["iverilog", "-g2012", "-s", "moisa_logic_tb", "-o", str(vvp), str(TESTBENCH)]
        + [str(path) for path in RTL],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0 and vvp.is_file(), proc.stdout
    return vvp


def simulate(testbench, name, lines):
    stimulus = testbench.parent / (name + ".stim")
    log = testbench.parent / (name + ".log")
    stimulus.write_text("\n".join(lines) + "\n")
    proc = subprocess.run(["vvp", "-n", str(testbench), "+stimulus=%s" % stimulus, "+log=%s" % log],
                          cwd=testbench.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-3000:]
    return log.read_text().splitlines()


FIELDS = ("state", "coarse", "fine", "prop", "p", "div_rst_n", "bias_en", "bias_bypass", "sel_ref",
          "lock", "start_err", "acc", "kick")


def compare(lines, log):
    """Replay the stimulus on the port with the testbench's ref_lost, its reference-domain copy
    and the monitor's pin alike, and compare every edge."""
    assert log and log[-1].startswith("end "), "testbench log truncated"
    assert log[-1].split()[1] == str(len(lines)), log[-1]
    assert log[-1].split()[3] == "0", [line for line in log if line.startswith("FAIL")][:5]
    rows = iter(log[:-1])
    model = None
    visits = set()
    for index, line in enumerate(lines):
        up, dn, we, addr, data, gap, reset = map(int, line.split())
        if model is None or reset:
            assert next(rows) == "reset"
            model = Logic()
        values = [int(word) for word in next(rows).split()]
        lost, lost_after, rtl = values[0], values[1], dict(zip(FIELDS, values[2:15]))
        rdata, force_dco, ref_lost, fine, prop = values[15:]
        model.set_ref_lost(lost, ref_lost)
        if we:
            model.write(addr, data)
        out = model.step(up, dn)
        expected = {field: getattr(out, field) for field in FIELDS}
        assert rtl == expected, "edge %d (%s): rtl %s, port %s" % (index, line, rtl, expected)
        model.set_ref_lost(lost_after, ref_lost)
        assert rdata == model.read(addr), "edge %d: read of %d" % (index, addr)
        assert (fine, prop) == (out.fine, out.prop)
        assert force_dco == ref_lost
        visits.add(out.state)
    return visits


@pytest.mark.parametrize("name", sorted(SCENARIOS))
def test_rtl_matches_port(testbench, name):
    scenario = SCENARIOS[name](sum(map(ord, name)))
    visits = compare(scenario.lines, simulate(testbench, name, scenario.lines))
    assert visits


def test_compare_catches_a_difference(testbench):
    scenario = scenario_stuck(3)
    log = simulate(testbench, "garbled", scenario.lines)
    words = log[500].split()
    words[3] = str(int(words[3]) + 1)
    log[500] = " ".join(words)
    with pytest.raises(AssertionError):
        compare(scenario.lines, log)
    with pytest.raises(AssertionError):
        compare(scenario.lines, log[:-20])


def test_verilator_lint(folder):
    proc = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "moisa_logic"]
        + [str(path) for path in RTL],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    assert "%Warning" not in proc.stdout and "%Error" not in proc.stdout, proc.stdout


def test_yosys_synth(folder):
    sources = " ".join(str(path) for path in RTL)
    proc = subprocess.run(
        ["yosys", "-p", "read_slang %s; synth -top moisa_logic; stat" % sources],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout[-4000:]
    assert "ERROR" not in proc.stdout
    assert "$_DLATCH" not in proc.stdout and "$dlatch" not in proc.stdout, "latch inferred"
    assert "$_DFF" in proc.stdout, "no flip-flop left after synthesis"


def test_sign_swap_fault_applies():
    patch = ROOT / "tests" / "faults" / "controller_sign_swap.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    proc = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    assert "offset" not in proc.stdout and "fuzz" not in proc.stdout, proc.stdout


def test_one_module_a_file():
    assert len(RTL) == 7
    for path in RTL:
        text = path.read_text()
        assert text.count("endmodule") == 1 and "module %s" % path.stem in text, path.name


# port on its own


def expected_codes(plant, n):
    """Smallest band that is slow at the BAND trial code, and the fine code there."""
    target = REF_PERIOD / n / plant.scale
    band = next(b for b in range(64) if plant.band_period(b, logic.BAND_FINE) >= target)
    fine = min(range(1024), key=lambda code: abs(plant.band_period(band, code) - target))
    return band, fine


@pytest.mark.parametrize("n,target", [(24, (20, 960)), (24, (20, 100)), (16, (40, 500)),
                                      (28, (8, 30))])
def test_band_search_finds_the_band(n, target):
    scenario = Scenario(5)
    plant = Plant(n, scenario.rng, phase=0.5, noise_ps=0.0, target=target)
    band, fine = expected_codes(plant, n)
    scenario.run(plant, 1000, until=lambda out: out.state == ALIGN)
    out = scenario.outputs
    assert out.state == ALIGN and not out.start_err
    assert out.coarse == band
    assert abs(out.fine - fine) <= 24


@pytest.mark.parametrize("speed,band", [(4.0, 63), (0.25, 0)])
def test_band_search_flags_an_unreachable_target(speed, band):
    scenario = Scenario(5)
    plant = Plant(16, scenario.rng, speed=speed)
    scenario.run(plant, 1000, until=lambda out: out.state == HOLD)
    out = scenario.outputs
    assert out.state == HOLD and out.start_err and out.coarse == band
    scenario.run(plant, 300)
    assert scenario.outputs.state == HOLD


def test_startup_locks_over_ratio_and_phase():
    # 4 us is 1000 reference cycles
    for n in range(16, 29):
        for index in range(8):
            scenario = Scenario(n * 10 + index)
            plant = Plant(n, scenario.rng, phase=index / 8)
            locked = scenario.run(plant, 1000, {0: (1, 5 << 4 | 4), 1: (0, n)},
                                  until=lambda out: out.lock)
            assert locked and not scenario.outputs.start_err, (n, index)


def reband_run(step, up, seed, cycles=2000):
    """The port locked near a rail of band 30 while the target drifts across the rail, with
    its outputs and the cycle of the first band change."""
    start = 1005 if up else 18
    plant = Plant(24, random.Random(seed), span=1023 / step, target=(30, start))
    model = Logic.preset(ACQUIRE, 30, start << 10)
    factor = ramp(plant, 0.002, up)
    sign, outs, moved = (0, 0), [], None
    for cycle in range(cycles):
        if moved is None:
            plant.scale *= factor
        out = model.step(*sign)
        sign = plant.sign(out, cycle)
        outs.append(out)
        if moved is None and out.coarse != 30:
            moved = cycle
    return model, plant, outs, moved


@pytest.mark.parametrize("step", [400, 512, 640, 715, 800])
@pytest.mark.parametrize("up", [True, False])
def test_reband_holds_lock(step, up):
    model, plant, outs, moved = reband_run(step, up, seed=step)
    assert moved is not None and outs[moved - 1].lock and outs[moved - 1].state == TRACK
    after = outs[moved:]
    assert all(out.lock for out in after[:400])
    assert {out.coarse for out in after} == {31 if up else 29}
    assert not any(out.start_err for out in outs)
    assert after[-1].state == TRACK and logic.RAIL <= after[-1].fine <= logic.FINE_MAX - logic.RAIL

    # the settled difference replaces the starting band step
    before = outs[moved - 1].acc / logic.ONE
    slope = 0.028 * plant.span / 1023
    ratio = 1.028 if up else 1 / 1.028
    landed = ((1 + slope * before) / ratio - 1) / slope
    assert abs(model.q.band_step / logic.ONE - abs(before - landed)) < 3


def test_second_failed_reband_parks_without_another_band_search():
    scenario = Scenario(4)
    plant = GapPlant(24, scenario.rng, band=30, span=1.43, target=(30, 1003))
    factor = ramp(plant, 0.003, up=True)
    states = []
    for cycle in range(8000):
        if scenario.outputs.coarse == 30 and scenario.outputs.state == TRACK:
            plant.scale *= factor
        scenario.run(plant, 1)
        states.append(scenario.outputs.state)
        if scenario.outputs.start_err:
            break
    assert scenario.outputs.start_err and scenario.outputs.state == HOLD
    searches = sum(1 for old, new in zip(states, states[1:]) if new == BAND and old != BAND)
    assert searches == 1
    parked = scenario.outputs
    scenario.run(plant, 100)
    assert (scenario.outputs.coarse, scenario.outputs.fine) == (parked.coarse, parked.fine)
    assert scenario.outputs.state == HOLD and scenario.logic.q.reband_fails == 1

    scenario.edge(write=(2, 0x80))
    assert scenario.logic.q.reband_fails == 0 and not scenario.outputs.start_err
    assert scenario.outputs.state == BAND


def track_run(kp, n, signs, acc=517 * 1024 + 700):
    model = Logic.preset(TRACK, 20, acc, n=n, kp=kp, ki=logic.min_ki(kp))
    carried = 0
    for up in signs:
        out = model.step(up, not up)
        carried += (out.decided - (out.prop - logic.PROP_REST) * logic.ONE)
        yield out, carried


@pytest.mark.parametrize("kp,n", [(3, 28), (4, 24), (8, 16), (15, 28)])
def test_shaper_follows_the_decided_sum(kp, n):
    rng = random.Random(kp * n)
    signs = [rng.random() < 0.5 for _ in range(3000)] + [True] * 100 + [False] * 100
    lowest = highest = 0
    for out, carried in track_run(kp, n, signs):
        # running sum of decided values less the applied units is the carried error
        assert out.state == TRACK and 0 <= carried < logic.ONE
        lowest = min(lowest, out.prop - logic.PROP_REST)
        highest = max(highest, out.prop - logic.PROP_REST)
    assert (lowest, highest) == (-1, 2) if logic.kick_sixteenths(kp, n) <= 16 else lowest >= -2
    assert 0 <= out.prop <= 6


def test_track_step_and_kick_signs():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=24, kp=4, ki=5)
    out = model.step(1, 0)
    assert out.acc == 600 * 1024 - 8 and out.kick == -4 * 64
    out = model.step(0, 1)
    assert out.acc == 600 * 1024 and out.kick == 4 * 64
    out = model.step(1, 1)
    assert out.acc == 600 * 1024 and out.kick == 0 and out.decided == 0


def test_long_run_boosts_the_kick():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=24, kp=3, ki=4)
    for cycle in range(1, 61):
        out = model.step(1, 0)
        assert out.kick == -(12 if cycle > logic.BOOST_RUN else 3) * 64
    assert out.acc == 600 * 1024 - 60 * logic.step_units(4, 24)
    out = model.step(0, 1)
    assert out.kick == 3 * 64
    assert [logic.boosted_sixteenths(k) for k in (1, 3, 4, 15, 16, 23)] == [4, 12, 16, 16, 16, 23]


def test_kick_scaling():
    assert logic.kick_sixteenths(4, 24) == 4
    assert logic.kick_sixteenths(4, 16) == 6
    assert logic.kick_sixteenths(4, 28) == 3
    assert logic.kick_sixteenths(5, 16) == 8
    assert logic.kick_sixteenths(3, 28) == 3
    assert logic.kick_sixteenths(15, 16) == 23


def test_step_scaling():
    assert logic.step_units(5, 24) == 8
    assert logic.step_units(3, 24) == 32
    assert logic.step_units(3, 16) == 48
    assert logic.step_units(3, 28) == 27
    assert logic.step_units(7, 28) == 2
    assert logic.step_units(0, 16) == 384


def test_track_step_follows_the_ratio():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=16, kp=6, ki=3)
    assert model.step(1, 0).acc == 600 * 1024 - 48
    model = Logic.preset(TRACK, 20, 600 * 1024, n=28, kp=6, ki=3)
    assert model.step(0, 1).acc == 600 * 1024 + 27


def acquire_run(logic, signs):
    return [logic.step(up, not up) for up in signs]


def test_resume_starts_in_gear_128_and_its_first_run_never_slips():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=16, kp=6, ki=3)
    model.write(2, 1)
    model.step(1, 0)
    model.write(2, 0)
    while model.step(1, 0).state != ACQUIRE:
        pass
    kept = model.q.acc
    assert model.q.gear == logic.RESUME_GEAR
    outs = acquire_run(model, [True] * 80)
    assert {out.fine for out in outs} == {(kept >> 10) - 128} and model.q.acc == kept
    outs = acquire_run(model, [False] * 3 + [True] * 15)
    assert model.q.acc == kept
    out = acquire_run(model, [True])[0]
    assert model.q.acc == kept - (256 << 10) and out.fine == (kept >> 10) - 384

    # the reversal after the slip lands, and gear 128 hands over to gear 32 four reversals later
    acquire_run(model, [False, True, False, True, False])
    assert model.q.gear == logic.RESUME_GEAR
    acquire_run(model, [True])
    assert model.q.gear == 0


def test_lost_lock_resumes_like_a_hold():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=16, kp=6, ki=3)
    for cycle in range(logic.RUN_LIMIT):
        out = model.step(0, 1)
    assert out.state == ALIGN and model.q.resumed
    while out.state != ACQUIRE:
        out = model.step(0, 0)
    assert model.q.gear == logic.RESUME_GEAR and model.q.unwinding and out.acc == model.q.acc


def test_hold_in_a_reband_keeps_the_stepped_codes():
    model = Logic.preset(TRACK, 20, 1010 * 1024, n=24, kp=4, ki=5)
    out = model.step(0, 1)
    assert out.state == ACQUIRE and out.coarse == 21 and model.q.reband and out.lock == 0
    for up in (1, 1, 0, 0, 1):
        model.step(up, 1 - up)
    stepped = model.q.acc
    model.write(2, 1)
    model.step(1, 0)
    held = model.step(1, 0)
    assert held.state == HOLD and (held.coarse, held.acc) == (21, stepped) and model.q.reband
    model.write(2, 0)
    outs = [model.step(0, 0) for _ in range(5)]
    assert [out.state for out in outs] == [HOLD, ALIGN, ALIGN, ALIGN, ACQUIRE]
    assert all((out.coarse, out.acc) == (21, stepped) for out in outs)
    # a re-band keeps its own start, gear 32 with the short slip count
    assert model.q.gear == 0 and not model.q.unwinding and model.q.reband


def test_parked_reband_reruns_start_up_once_the_reference_is_steady():
    model = Logic.preset(ACQUIRE, 20, 600 * 1024, n=24)
    model.q.reband = model.q.reband_fails = 1
    for cycle in range(logic.GEAR_CYCLES):
        out = model.step(1, 0)
    assert out.state == HOLD and out.start_err and model.q.parked and model.q.recover

    # a lost reference starts the count again, and MODE 1 pauses it
    for cycle in range(logic.STEADY_EDGES - 10):
        assert model.step(1, 0).state == HOLD
    model.set_ref_lost(True)
    model.step(1, 0)
    assert model.q.steady == 0
    model.set_ref_lost(False)
    for cycle in range(logic.STEADY_EDGES - 20):
        assert model.step(1, 0).state == HOLD
    model.write(2, 1)
    for cycle in range(50):
        assert model.step(1, 0).state == HOLD
    assert model.q.steady == logic.STEADY_EDGES - 19
    model.write(2, 0)
    for cycle in range(19):
        assert model.step(1, 0).state == HOLD
    out = model.step(1, 0)
    assert out.state == BAND and out.start_err and model.q.recovering

    # start_err stays set until the rerun's gears hand over to TRACK
    q = model.q
    q.state, q.gear, q.reversals, q.last_valid, q.last_slow = ACQUIRE, logic.LAST_GEAR, 3, 1, 0
    q.total, q.count_mean = 600 * 3, 3
    out = model.step(1, 0)
    assert out.state == TRACK and not out.start_err and not model.q.recovering


def test_band_search_park_waits_for_restart():
    model = Logic()
    model.set_ref_lost(False)
    for cycle in range(2000):
        out = model.step(0, 1)
    assert out.state == HOLD and out.start_err and not model.q.recover
    assert model.q.steady == 0


def test_lock_and_status_follow_the_monitor():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=24, kp=4, ki=5)
    for cycle in range(32):
        out = model.step(cycle % 2, 1 - cycle % 2)
    assert out.lock and model.read(3) & 0x18 == 0x08
    model.set_ref_lost(False, monitor=True)
    assert model.outputs().lock == 0 and model.read(3) & 0x18 == 0x10
    model.set_ref_lost(True)
    assert model.step(1, 0).state == HOLD and model.read(3) & 0x18 == 0x10


def test_gear_32_slips_and_lands_on_the_mean():
    model = Logic.preset(ACQUIRE, 20, 600 << 10)
    outs = acquire_run(model, [True] * 31)
    assert {out.fine for out in outs} == {568} and model.q.acc == 600 << 10

    # the first run after a start slips by one gear step after 32 signs, later ones after 8
    out = acquire_run(model, [True])[0]
    assert model.q.acc == 568 << 10 and out.fine == 536
    outs = acquire_run(model, [True] * 8)
    assert model.q.acc == 536 << 10 and outs[-1].fine == 504

    # the reversal lands on the mean applied code since the gear started
    expected = logic.limit_cycle_mean(31 * 568 + 8 * 536 + 504, 40)
    out = acquire_run(model, [False])[0]
    assert out.acc == expected and out.fine == expected >> 10 and out.state == ACQUIRE
    assert model.q.gear == 0 and model.q.landed

    # after a landing a run needs 32 signs again
    outs = acquire_run(model, [False] * 31)
    assert model.q.acc == expected and {out.fine for out in outs} == {(expected >> 10) + 32}


def test_reband_start_slips_after_8_signs():
    model = Logic.preset(ACQUIRE, 20, 600 << 10)
    model.q.reband = 1
    acquire_run(model, [False] * 7)
    assert model.q.acc == 600 << 10
    out = acquire_run(model, [False])[0]
    assert model.q.acc == 664 << 10 and out.fine == 696


def test_limit_cycle_mean():
    rng = random.Random(7)
    for count in range(2, 128):
        total = sum(rng.randrange(1024) for _ in range(count))
        assert abs(logic.limit_cycle_mean(total, count) - total * 1024 / count) < 4
    assert logic.limit_cycle_mean(1023 * 127, 127) == 1023 * 1024
    assert logic.limit_cycle_mean(5 * 3, 3) == 5 * 1024
    assert logic.limit_cycle_mean(1023 * 100 + 1, 100) == 1023 * 1024 + 9


def test_register_clamps():
    model = Logic()
    for kp in range(16):
        for ki in range(8):
            model.write(1, ki << 4 | kp)
            model.step(0, 0)
            kept = max(kp, 3)
            assert model.read(1) == max(ki, logic.min_ki(kept)) << 4 | kept
    assert [logic.min_ki(kp) for kp in (3, 4, 7, 8, 15)] == [4, 3, 3, 2, 2]


def test_ratio_refused_out_of_range():
    model = Logic()
    model.set_ref_lost(False)
    for value in (15, 29, 0, 31):
        model.write(0, value)
        out = model.step(0, 0)
        assert out.start_err and model.read(0) == 24 and out.p == 8
    model.write(2, 0x80)
    out = model.step(0, 0)
    assert not out.start_err and model.read(2) == 0
    model.write(2, 3)
    out = model.step(0, 0)
    assert out.start_err and model.read(2) == 0
    model.write(0, 20)
    assert model.step(0, 0).p == 4


def test_ratio_write_restarts_from_band():
    scenario, plant, locked = startup(11, n=24)
    assert locked
    scenario.edge(write=(0, 25))
    assert scenario.outputs.state == BAND and not scenario.outputs.lock
    assert scenario.outputs.p == 9 and scenario.outputs.div_rst_n == 0


def test_lock_window_and_run():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=24, kp=4, ki=5)
    for cycle in range(32):
        out = model.step(1 - cycle % 2, cycle % 2)
        assert out.lock == (cycle == 31)
    for cycle in range(119):
        out = model.step(1, 0)
        assert out.lock and out.state == TRACK
    kept = model.q.acc
    out = model.step(1, 0)
    assert not out.lock and out.state == ALIGN and out.div_rst_n == 0
    assert out.acc == kept and out.fine == kept >> 10 and out.prop == logic.PROP_REST


def test_lock_needs_a_balanced_window():
    model = Logic.preset(TRACK, 20, 600 * 1024, n=24, kp=4, ki=5)
    for cycle in range(100):
        out = model.step(cycle % 6 != 0, cycle % 6 == 0)
        assert not out.lock


def test_hold_keeps_codes_and_resumes_through_align():
    model = Logic.preset(TRACK, 20, 600 * 1024 + 333, n=24, kp=4, ki=5)
    model.write(2, 1)
    model.step(1, 0)
    held = model.step(1, 0)
    assert held.state == HOLD
    for cycle in range(50):
        out = model.step(cycle % 2, 1 - cycle % 2)
        codes = (out.fine, out.prop, out.acc, out.coarse)
        assert codes == (held.fine, held.prop, held.acc, held.coarse)
    model.write(2, 0)
    model.step(0, 0)
    out = model.step(0, 0)
    assert out.state == ALIGN and out.acc == held.acc and out.div_rst_n == 0


def test_hold_before_track_reruns_from_band():
    model = Logic()
    model.set_ref_lost(False)
    for cycle in range(BIAS_CYCLES + 24):
        model.step(1, 0)
    assert model.state == BAND
    model.set_ref_lost(True)
    assert model.step(1, 0).state == HOLD
    model.set_ref_lost(False)
    out = model.step(1, 0)
    assert out.state == BAND and out.coarse == 32 and out.fine == logic.BAND_FINE


def test_bad_port_use():
    model = Logic()
    with pytest.raises(ValueError):
        model.write(4, 0)
    with pytest.raises(ValueError):
        model.write(0, 256)
    with pytest.raises(ValueError):
        model.read(4)
    with pytest.raises(ValueError):
        Logic.preset(BAND, 20, 0)
    with pytest.raises(ValueError):
        Logic.preset(TRACK, 64, 0)


# loss-of-reference monitor


def refmon_events(folder, mon_period_ps, mon_delay_ps):
    name = "refmon_%d_%d" % (mon_period_ps, mon_delay_ps)
    vvp = folder / (name + ".vvp")
    proc = subprocess.run(
        ["iverilog", "-g2012", "-s", "moisa_refmon_tb", "-o", str(vvp),
         "-Pmoisa_refmon_tb.MON_PERIOD=%d" % mon_period_ps,
         "-Pmoisa_refmon_tb.MON_DELAY=%d" % mon_delay_ps,
         str(ROOT / "tests" / "cases" / "moisa_refmon_tb.sv"),
         str(ROOT / "rtl" / "moisa_refmon.sv")],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    proc = subprocess.run(["vvp", "-n", str(vvp)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)
    assert proc.returncode == 0 and "done at" in proc.stdout, proc.stdout[-2000:]
    return parse_refmon(proc.stdout)


def parse_refmon(text):
    """Events of the monitor testbench as (name, value, time in ps)."""
    events = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("lost", "sync", "ref", "stop", "start", "reset", "done"):
            continue
        if words[-2] != "at" or not words[-1].isdigit():
            raise ValueError("unreadable monitor line %r" % line)
        value = words[1] if words[1] != "at" else None
        events.append((words[0], value, int(words[-1])))
    if not any(name == "done" for name, _, _ in events):
        raise ValueError("monitor run has no end")
    return events


def check_refmon(events, mon_period_ps):
    """Loss within 5 mon periods of every missing edge, clear after 8 edges, no false alarm."""
    reset = next(event for event in events if event[0] == "reset")
    assert reset[1] == "1", "ref_lost not set in reset"
    refs = [time for name, _, time in events if name == "ref"]
    stops = [time for name, _, time in events if name == "stop"]
    starts = [time for name, _, time in events if name == "start"]
    lost = [(value, time) for name, value, time in events if name == "lost" and time > reset[2]]
    sync = [(value, time) for name, value, time in events if name == "sync" and time > reset[2]]
    assert stops and len(stops) == len(starts)

    # cleared after reset, then raised once in every stop and cleared once after it
    assert [value for value, _ in lost] == ["0"] + ["1", "0"] * len(stops), lost

    # A Gray count passes two flip-flops and one compare, and the second quiet mon edge
    # after it raises ref_lost, so the loss comes 4 to 5 mon periods after the last edge.
    latencies = []
    for index, (stop, start) in enumerate(zip(stops, starts)):
        missing = max(time for time in refs if time <= stop) + REF_PERIOD_PS
        raised = lost[1 + 2 * index][1]
        latency = raised - missing
        assert stop <= raised <= start
        assert 4 * mon_period_ps - REF_PERIOD_PS < latency <= 5 * mon_period_ps - REF_PERIOD_PS
        latencies.append(latency / mon_period_ps)

        # eighth edge back, two flip-flops and one compare
        eighth = [time for time in refs if time > start][7]
        cleared = lost[2 + 2 * index][1]
        assert 2 * mon_period_ps < cleared - eighth <= 3 * mon_period_ps

        # the reference-domain copy follows two reference edges later
        after = [time for time in refs if time > cleared]
        assert ("0", after[1]) in sync
    return latencies


REF_PERIOD_PS = 4000


@pytest.mark.parametrize("mon_period_ps,mon_delay_ps", [
    (2400, 0), (2400, 1100), (2400, 2300), (4000, 700), (5300, 1234), (8000, 3000),
    (15000, 0), (15000, 3700), (15000, 9100), (15000, 14200)])
def test_refmon_timing(folder, mon_period_ps, mon_delay_ps):
    latencies = check_refmon(refmon_events(folder, mon_period_ps, mon_delay_ps), mon_period_ps)
    assert max(latencies) < 5


def test_refmon_check_catches_a_slow_monitor(folder):
    events = refmon_events(folder, 8000, 3000)
    check_refmon(events, 8000)
    late = [(name, value, time + 8000 if name == "lost" and value == "1" else time)
            for name, value, time in events]
    with pytest.raises(AssertionError):
        check_refmon(late, 8000)
    early = [(name, value, time - 8000 if name == "lost" and value == "0" else time)
             for name, value, time in events]
    with pytest.raises(AssertionError):
        check_refmon(early, 8000)
    with pytest.raises(ValueError):
        parse_refmon("lost 1 at 5000\nref at 9000\n")
    with pytest.raises(ValueError):
        parse_refmon("lost 1 at five\ndone at 9000\n")
