import numpy as np
import pytest

from moisa import ringclock

PS = 1e-12


def trapezoid(low, high, rise, fall, width, period, start, stop, step=0.05 * PS):
    """Samples of a pulse source: from `start` a ramp of `rise`, `width` high, a ramp of `fall`."""
    knots, levels = [0.0], [low]
    moment = start
    while moment < stop:
        knots += [moment, moment + rise, moment + rise + width, moment + rise + width + fall]
        levels += [low, high, high, low]
        moment += period
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, knots, levels)


def pulse_fields(line):
    return [float(word) for word in line.split("pulse(")[1].rstrip(")").split()]


def test_edge_shape_of_a_known_trapezoid():
    period = 160 * PS
    time, ring = trapezoid(0.05, 0.6, 0.3 * period, 0.2 * period, 0.2 * period, period, 10 * PS, 3e-9)
    shape = ringclock.edge_shape(time, ring)
    assert shape.low == pytest.approx(0.05, abs=1e-6)
    assert shape.high == pytest.approx(0.6, abs=1e-6)
    assert shape.rise == pytest.approx(0.3, abs=2e-3)
    assert shape.fall == pytest.approx(0.2, abs=2e-3)
    # mid swing from halfway up the rise to halfway down the fall
    assert shape.duty == pytest.approx(0.15 + 0.2 + 0.1, abs=2e-3)
    assert shape.ghz == pytest.approx(6.25, rel=1e-4)


def test_edge_shape_tells_rise_from_fall():
    period = 160 * PS
    time, ring = trapezoid(0.05, 0.6, 0.2 * period, 0.3 * period, 0.2 * period, period, 10 * PS, 3e-9)
    shape = ringclock.edge_shape(time, ring)
    assert shape.rise == pytest.approx(0.2, abs=2e-3)
    assert shape.fall == pytest.approx(0.3, abs=2e-3)


def test_source_reproduces_the_shape():
    shape = ringclock.RingShape(0.04, 0.62, 0.33, 0.24, 0.47, 6.0)
    period = 90 * PS
    lines = ringclock.source(shape, period, 50 * PS, "ring", "tap")
    low, high, start, rise, fall, width, every = pulse_fields(lines[0])
    assert (low, high, every) == (0.04, 0.62, pytest.approx(period))
    assert start + rise / 2 == pytest.approx(50 * PS)
    time, ring = trapezoid(low, high, rise, fall, width, every, start, 2e-9)
    again = ringclock.edge_shape(time, ring)
    assert again.rise == pytest.approx(shape.rise, abs=2e-3)
    assert again.fall == pytest.approx(shape.fall, abs=2e-3)
    assert again.duty == pytest.approx(shape.duty, abs=2e-3)
    assert lines[1].split() == ["Rtap", "ring_src", "ring", "{%g*rfac}" % ringclock.SOURCE_OHMS]


def test_source_shortens_edges_that_overlap():
    shape = ringclock.RingShape(0.0, 0.6, 0.6, 0.5, 0.5, 6.0)
    _, _, _, rise, fall, width, period = pulse_fields(ringclock.source(shape, 100 * PS, 50 * PS, "n", "v")[0])
    assert rise + fall == pytest.approx(0.95 * period)
    assert rise / fall == pytest.approx(1.2)
    assert 0 <= width <= period - rise - fall


def test_tap_clock_enables_the_oscillator_tap():
    shape = ringclock.RingShape(0.04, 0.62, 0.33, 0.24, 0.47, 6.0)
    lines = ringclock.tap_clock(shape, 100 * PS, 50 * PS, "clk", "tap")
    assert "Xtap vdd 0 vdd tap_ring clk dco_tap" in lines


@pytest.mark.parametrize("ring", [
    np.full(2000, 0.3),
    np.concatenate([np.full(1000, 0.0), np.full(1000, 0.6)]),
    np.where(np.arange(2000) % 400 < 200, 0.6, np.nan),
])
def test_edge_shape_fails_on_a_dead_or_garbled_ring(ring):
    with pytest.raises(ValueError):
        ringclock.edge_shape(np.arange(ring.size) * PS, ring)


def test_source_fails_on_a_bad_period_or_an_early_edge():
    shape = ringclock.RingShape(0.04, 0.62, 0.33, 0.24, 0.47, 6.0)
    with pytest.raises(ValueError):
        ringclock.source(shape, 0.0, 50 * PS, "n", "v")
    with pytest.raises(ValueError):
        ringclock.source(shape, 100 * PS, 5 * PS, "n", "v")
