import copy
import json

import numpy as np
import pytest

from benches import model_scenarios as scenarios
from moisa import logic, model
from moisa.lanes import FIELDS, LogicLanes, LoopLanes
from moisa.logic import ACQUIRE, HOLD, TRACK, Logic
from moisa.spice import ROOT

BLOCKS = ROOT / "tests" / "cases" / "corner_blocks.json"
SIGNS = ((1, 0), (0, 1), (0, 0), (1, 1))


def corner_params(corner):
    return model.check_parameters(json.loads(BLOCKS.read_text())["corners"][corner])


def sign_runs(rng, steps):
    """Signs in runs of random length, long enough for slips, time-outs and dropped locks,
    with now and then a compare that gives no sign or both."""
    signs = []
    while len(signs) < steps:
        up = int(rng.integers(0, 2))
        signs += [(up, 1 - up)] * int(rng.choice([1, 1, 2, 3, 5, 9, 14, 16, 20, 40, 130]))
        if rng.random() < 0.05:
            signs.append(SIGNS[int(rng.integers(2, 4))])
    return signs[:steps]


def registers(port):
    return {name: getattr(port.q, name) for name in FIELDS}


def outside_the_lanes(before):
    """True where the scalar port's next edge takes a rule the lane form leaves out."""
    q = before.q
    acc = q.acc >> logic.FRACTION_BITS
    rail = acc < logic.RAIL or acc > logic.FINE_MAX - logic.RAIL
    settled_track = q.state == TRACK and q.shaped == logic.SHAPED_CYCLES and (q.reband or rail)
    return bool(settled_track or q.reband or (q.state == HOLD and q.parked and q.recover))


def starts(count, rng):
    """Ports at reset, in ACQUIRE and in TRACK, at several N, bands and codes."""
    ports = []
    for k in range(count):
        kind = k % 3
        n = int(rng.integers(16, 29))
        if kind == 0:
            port = Logic()
            port.set_ref_lost(False)
        else:
            acc = int(rng.integers(40 << 10, 980 << 10))
            port = Logic.preset(ACQUIRE if kind == 1 else TRACK, int(rng.integers(1, 63)), acc, n,
                                int(rng.integers(3, 16)), int(rng.integers(2, 8)))
            if kind == 1:
                # any gear, as the gears leave it with their counters cleared
                port.q.gear = int(rng.integers(0, 4))
                port.q.timeouts = int(rng.integers(0, 2))
        ports.append(port)
    return ports


def random_run(seed):
    """Ports and lanes side by side under random signs and writes; the states and gear events
    the ports went through."""
    rng = np.random.default_rng(seed)
    ports = starts(45, rng)
    lanes = LogicLanes({name: [getattr(port.q, name) for port in ports] for name in FIELDS})
    writes = {200: (2, 1), 230: (2, 0), 500: (0, 20), 520: (1, 0x35), 700: (2, 0x80), 900: (2, 1), 1000: (2, 0),
              1100: (0, 31)}
    seen = set()
    live = np.ones(len(ports), dtype=bool)
    signs = [sign_runs(rng, 1500) for _ in ports]
    for step in range(1500):
        if step in writes:
            for port in ports:
                port.write(*writes[step])
            lanes.write(*writes[step])
        before = [copy.deepcopy(port) for port in ports]
        up = np.array([signs[k][step][0] for k in range(len(ports))])
        dn = np.array([signs[k][step][1] for k in range(len(ports))])
        for k, port in enumerate(ports):
            port.step(up[k], dn[k])
        lanes.step(up, dn)
        for k in np.flatnonzero(live & lanes.escaped):
            assert outside_the_lanes(before[k]), (step, k)
            live[k] = False
        for k in np.flatnonzero(live):
            lane = lanes.lane(k)
            assert registers(lane) == registers(ports[k]), (step, k)
            assert lane.outputs() == ports[k].outputs()
            seen.add(ports[k].q.state)
            was, now = before[k].q, ports[k].q
            if now.state == ACQUIRE and now.slipped:
                seen.add(("slip", now.gear))
            last = logic.LAST_GEAR_CYCLES if was.gear == logic.LAST_GEAR else logic.GEAR_CYCLES
            if was.state == ACQUIRE and was.cycles == last - 1 and now.cycles != last:
                seen.add(("timeout", was.gear, was.timeouts))
    assert live.sum() > len(ports) // 2
    return seen


def test_lanes_give_the_port_registers_under_random_signs():
    seen = set().union(*(random_run(seed) for seed in range(4)))
    # the runs reached every state, slips in every gear and repeated time-outs
    assert set(range(1, 8)) <= seen
    assert {("slip", gear) for gear in range(4)} <= seen
    assert {("timeout", 0, 0), ("timeout", 0, 1), ("timeout", 2, 0)} <= seen


@pytest.mark.parametrize("corner, n, seed", [("tt", 16, 0), ("ss_hot", 22, 1), ("ff_cold", 18, 2),
                                             ("tt", 28, 1)])
def test_startup_lanes_give_the_scalar_cases(corner, n, seed):
    params = corner_params(corner)
    phases = [int(phase) for phase in np.random.default_rng(n).choice(scenarios.STARTUP_PHASES, 12, replace=False)]
    cases = scenarios.startup_cases(params, n, seed_index=seed, phases=phases)
    assert [phase for phase, _ in cases] == phases
    for phase, time in cases:
        assert time == scenarios.startup_case(params, n, phase, seed_index=seed)


def scalar_relock(params, n, seed, delta, phase, hold, limit):
    loop, writes = scenarios.start(params, n, seed=scenarios.case_seed(2, n, seed),
                                   reserve=scenarios.SETTLE_CYCLES + hold + limit)
    assert scenarios.lock_from_reset(loop, writes) is not None
    loop.advance(scenarios.SETTLE_CYCLES)
    return scenarios.relock(loop, delta, phase, hold, limit, model.frequency_per_c(params, n))


@pytest.mark.parametrize("corner, n, seed, limit", [("ss_hot", 16, 0, scenarios.RELOCK_LIMIT),
                                                    ("tt", 20, 2, 120), ("ff_cold", 24, 1, 120)])
def test_relock_lanes_give_the_scalar_cases(corner, n, seed, limit):
    params = corner_params(corner)
    shares = (0.0, 0.05, -0.35, 1.0, -1.0)
    hold = 4000
    cases = scenarios.relock_cases(params, n, seed_index=seed, shares=shares, phases=16, hold=hold, limit=limit)
    assert len(cases) == len(shares) * 16
    rng = np.random.default_rng(seed)
    picked = [cases[k] for k in rng.choice(len(cases), 10, replace=False)]
    # the short limits cut some releases, so misses are compared too
    picked += [case for case in cases if case[2] is None][:3]
    for delta, phase, time in picked:
        assert time == scalar_relock(params, n, seed, delta, phase / 16, hold, limit), (delta, phase)
    if limit < scenarios.RELOCK_LIMIT:
        assert any(time is None for _, _, time in cases)


def test_relock_lanes_give_the_scalar_sweep():
    params = corner_params("ff_cold")
    shares, hold, limit = (0.0, 0.6, -0.15), 3000, 140
    cases = scenarios.relock_cases(params, 17, seed_index=1, shares=shares, phases=8, hold=hold, limit=limit)
    loop, writes = scenarios.start(params, 17, seed=scenarios.case_seed(2, 17, 1),
                                   reserve=scenarios.SETTLE_CYCLES + hold + limit)
    assert scenarios.lock_from_reset(loop, writes) is not None
    loop.advance(scenarios.SETTLE_CYCLES)
    deltas = [share * scenarios.hold_drift_c(params) for share in shares]
    assert cases == scenarios.scalar_relock_cases(loop, deltas, 8, hold, limit, model.frequency_per_c(params, 17))


def test_relock_lanes_hold_like_the_scalar_hold():
    params = corner_params("ss_hot")
    loop, writes = scenarios.start(params, 16, seed=5, reserve=scenarios.SETTLE_CYCLES + 3000)
    assert scenarios.lock_from_reset(loop, writes) is not None
    loop.advance(scenarios.SETTLE_CYCLES)
    per_c = model.frequency_per_c(params, 16)
    deltas = np.array([0.0, 0.7, -2.0])
    lanes = LoopLanes.from_loop(loop, 3)
    lanes.logic.write(2, 1)
    for k in range(2):
        lanes.plant.period_scale = model.warmed(deltas * (k + 1) / 3000, per_c)
        lanes.step()
    lanes.hold(model.warmed(deltas[None, :] * np.arange(3, 3001)[:, None] / 3000, per_c))
    for lane, delta in enumerate(deltas):
        held = scenarios.hold_loop(copy.deepcopy(loop), delta, 3000, per_c)
        plant = held.plant
        assert (plant.theta, plant.x, plant.last_sign, plant.period_scale, plant.edge_index) == (
            lanes.plant.theta[lane], lanes.plant.x[lane], lanes.plant.last_sign[lane],
            lanes.plant.period_scale[lane], lanes.plant.edge_index)
        assert held.sign == (int(lanes.up[lane]), int(lanes.dn[lane]))
        assert registers(held.logic) == registers(lanes.logic.lane(lane))


def test_lanes_noise_must_cover_the_run():
    params = corner_params("tt")
    loop, _ = scenarios.startup_loop(params, 24, 0)
    sources = {name: values[:, :10] for name, values in
               {name: np.stack([loop.plant.sources[name][:scenarios.STARTUP_LIMIT]]) for name in model.NOISE_SOURCES}.items()}
    lanes = LoopLanes.from_loop(loop, 1, sources)
    with pytest.raises(ValueError, match="noise ends"):
        lanes.run_until(lambda q, lanes, count: (np.zeros(1, bool), np.zeros(1, bool)), 20)
