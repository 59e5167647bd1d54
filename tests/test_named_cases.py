import copy
import json

import pytest

from benches import model_scenarios as scenarios
from moisa import model
from moisa.spice import ROOT

BLOCKS = ROOT / "tests" / "cases" / "corner_blocks.json"
STARTUP_LIMIT_S = 4.0e-6
RELOCK_LIMIT_S = 1.0e-6


def corner_params(corner):
    return model.check_parameters(json.loads(BLOCKS.read_text())["corners"][corner])


def relock_case(params, n, phase, drift_c, seed_index):
    """One relock of relock_cases: the same loop, settle, hold and release."""
    loop, writes = scenarios.start(params, n, seed=scenarios.case_seed(2, n, seed_index),
                                   reserve=scenarios.SETTLE_CYCLES + scenarios.HOLD_CYCLES
                                   + scenarios.RELOCK_LIMIT)
    assert scenarios.lock_from_reset(loop, writes) is not None
    loop.advance(scenarios.SETTLE_CYCLES)
    held = scenarios.hold_loop(loop, drift_c, per_c=model.frequency_per_c(params, n))
    return scenarios.release(copy.deepcopy(held), phase)


# corner, N, release phase of 256, seed
STARTUP_CASES = [
    # finding 41, and the dense sweep's worst before the gear change
    ("ff_cold", 18, 103, 0),
    ("ff_cold", 18, 107, 0),
    ("ff_cold", 18, 109, 0),
    ("ff_cold", 18, 108, 0),
    # the dense sweep's worst at each corner after it
    ("tt", 19, 75, 1),
    ("ss_hot", 18, 19, 2),
    ("ff_cold", 18, 137, 2),
]

# corner, N, release phase as a fraction of a period, drift in C, seed
RELOCK_CASES = [
    # finding 42, at each seed
    ("ss_hot", 16, 6 / 64, 2.0, 0),
    ("ss_hot", 16, 6 / 64, 2.0, 1),
    ("ss_hot", 16, 6 / 64, 2.0, 2),
    # the dense sweep's worst before the gear change
    ("ss_hot", 18, 116 / 128, -0.5, 1),
    ("tt", 18, 10 / 128, 1.0, 1),
    # the dense sweep's worst at each corner after it
    ("tt", 18, 88 / 128, 1.5, 0),
    ("ss_hot", 17, 104 / 128, 2.0, 2),
    ("ff_cold", 16, 78 / 128, 2.0, 0),
]


def test_block_values_name_their_generator():
    document = json.loads(BLOCKS.read_text())
    assert "corner_blocks.py" in document["generated"]
    assert set(document["corners"]) == {"tt", "ss_hot", "ff_cold"}


@pytest.mark.parametrize("corner, n, phase, seed", STARTUP_CASES)
def test_startup_within_its_row(corner, n, phase, seed):
    time = scenarios.startup_case(corner_params(corner), n, phase, seed_index=seed)
    assert time is not None and time <= STARTUP_LIMIT_S, time


@pytest.mark.parametrize("corner, n, phase, drift_c, seed", RELOCK_CASES)
def test_relock_within_its_row(corner, n, phase, drift_c, seed):
    time = relock_case(corner_params(corner), n, phase, drift_c, seed)
    assert time is not None and time <= RELOCK_LIMIT_S, time


def test_relock_case_is_the_sweeps_own():
    params = corner_params("ff_cold")
    cases = scenarios.relock_cases(params, 16, seed_index=0)
    drift = scenarios.hold_drift_c(params)
    swept = {(round(d, 6), p): t for d, p, t in cases}
    assert relock_case(params, 16, 78 / 128, drift, 0) == swept[(round(drift, 6), 78)]
