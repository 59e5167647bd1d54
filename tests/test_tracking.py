import numpy as np
import pytest

from moisa import logic
from moisa.logic import HOLD, TRACK, Logic, Tracking


def tracked_logic(n, acc, kp=logic.KP_RESET, ki=logic.KI_RESET):
    port = Logic.preset(TRACK, 30, acc, n, kp, ki)
    port.step(0, 0)
    return port


def signs(seed):
    """Random signs, runs long enough for the boosted kick, and compares with no sign."""
    rng = np.random.default_rng(seed)
    sequence = [(int(up), 1 - int(up)) for up in rng.integers(0, 2, 300)]
    sequence += [(1, 0)] * 70 + [(0, 1)] * 70 + [(0, 0)] * 3 + [(1, 0)] * 20
    return sequence + [(int(up), 1 - int(up)) for up in rng.integers(0, 2, 200)]


def registers(port):
    return dict(vars(port.q))


@pytest.mark.parametrize("n, kp, ki", [(16, 3, 4), (24, 4, 5), (28, 9, 2)])
def test_fast_form_gives_the_port_outputs_and_registers(n, kp, ki):
    port = tracked_logic(n, 511 << 10 | 300, kp, ki)
    fast = Tracking(port)
    reference = tracked_logic(n, 511 << 10 | 300, kp, ki)
    for up, dn in signs(n):
        out = reference.step(up, dn)
        assert fast.step(up, dn) == (out.fine, out.prop)
        assert fast.lock == out.lock
    fast.store()
    assert registers(port) == registers(reference)
    assert port.outputs() == reference.outputs()


@pytest.mark.parametrize("acc, sequence", [
    (17 << 10, [(1, 0)] * 200),
    (1006 << 10, [(0, 1)] * 200),
    (511 << 10, [(1, 0)] * 200),
])
def test_fast_form_stops_where_the_port_leaves_settled_track(acc, sequence):
    port = tracked_logic(24, acc)
    fast = Tracking(port)
    reference = tracked_logic(24, acc)
    for count, (up, dn) in enumerate(sequence):
        codes = fast.step(up, dn)
        if codes is None:
            break
        out = reference.step(up, dn)
        assert codes == (out.fine, out.prop)
    else:
        pytest.fail("the fast form never stopped")
    fast.store()
    assert registers(port) == registers(reference)
    # the port takes the edge itself, and leaves TRACK's settled tracking there
    out = port.step(up, dn)
    assert out.state != TRACK or port.q.reband or port.q.shaped < logic.SHAPED_CYCLES
    assert not Tracking.applies(port)


def test_fast_form_holds_the_codes_in_a_requested_hold():
    port = tracked_logic(20, 600 << 10)
    port.write(2, 1)
    port.step(1, 0)
    port.step(1, 0)
    assert port.q.state == HOLD and Tracking.applies(port)
    before = registers(port)
    fast = Tracking(port)
    for up, dn in signs(3)[:50]:
        assert fast.step(up, dn) == (port.q.fine, port.q.prop)
    fast.store()
    assert registers(port) == before
    reference = tracked_logic(20, 600 << 10)
    reference.write(2, 1)
    reference.step(1, 0)
    reference.step(1, 0)
    for up, dn in signs(3)[:50]:
        reference.step(up, dn)
    assert registers(reference) == before


def test_fast_form_does_not_apply_elsewhere():
    assert not Tracking.applies(Logic())
    port = tracked_logic(24, 511 << 10)
    port.write(0, 20)
    assert not Tracking.applies(port)
    port = Logic.preset(TRACK, 30, 511 << 10)
    port.q.shaped = 0
    assert not Tracking.applies(port)
    with pytest.raises(ValueError):
        Tracking(port)
