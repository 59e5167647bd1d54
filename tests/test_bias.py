import numpy as np
import pytest

from moisa import bias, spice

NS = 1e-9


def exponential(start, tau, initial, final, stop=3000 * NS, step=1 * NS):
    time = np.arange(0, stop, step)
    voltage = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, voltage


def test_settle_time_of_an_exponential():
    # 2 mV step, 250 ns, 0.5 mV window: ln(4) time constants after the step
    time, voltage = exponential(400 * NS, 250 * NS, 0.252, 0.250)
    settle, final = bias.settle_time(time, voltage, 100 * NS, 0.5e-3)
    assert final == pytest.approx(0.250, abs=1e-6)
    assert settle == pytest.approx(300 * NS + 250 * NS * np.log(4), abs=1 * NS)


def test_settle_time_follows_the_sign_of_the_step():
    rising = bias.settle_time(*exponential(400 * NS, 250 * NS, 0.248, 0.250), 100 * NS, 0.5e-3)[0]
    falling = bias.settle_time(*exponential(400 * NS, 250 * NS, 0.252, 0.250), 100 * NS, 0.5e-3)[0]
    assert rising == pytest.approx(falling, abs=1 * NS)
    wide = bias.settle_time(*exponential(400 * NS, 250 * NS, 0.252, 0.250), 100 * NS, 1e-3)[0]
    assert wide == pytest.approx(300 * NS + 250 * NS * np.log(2), abs=1 * NS)


def test_settle_time_within_the_window_from_the_start():
    time, voltage = exponential(400 * NS, 250 * NS, 0.2501, 0.250)
    assert bias.settle_time(time, voltage, 100 * NS, 0.5e-3)[0] == 0.0


def test_settle_time_fails_on_a_record_still_moving():
    time, voltage = exponential(400 * NS, 2000 * NS, 0.26, 0.250)
    with pytest.raises(ValueError, match="still moves"):
        bias.settle_time(time, voltage, 100 * NS, 0.5e-3)


@pytest.mark.parametrize("garble", ["nan", "reversed", "short", "window"])
def test_settle_time_fails_on_a_garbled_record(garble):
    time, voltage = exponential(400 * NS, 250 * NS, 0.252, 0.250)
    window = 0.5e-3
    if garble == "nan":
        voltage[100] = np.nan
    elif garble == "reversed":
        time = time[::-1]
    elif garble == "short":
        time, voltage = time[:2], voltage[:2]
    else:
        window = 0.0
    with pytest.raises(ValueError):
        bias.settle_time(time, voltage, 100 * NS, window)


def test_sensitivity_and_window():
    levels = [0.245, 0.250, 0.255]
    periods = [166.0e-12 * (1 + 0.3 * (level - 0.250)) for level in levels]
    per_volt = bias.sensitivity(levels, periods)
    assert per_volt == pytest.approx(0.3, rel=1e-9)
    assert bias.window_v(per_volt) == pytest.approx(2e-4 / 0.3)
    # a period that falls as vstarve rises has the same window
    assert bias.window_v(bias.sensitivity(levels, periods[::-1])) == pytest.approx(2e-4 / 0.3)


@pytest.mark.parametrize("levels, periods", [
    ([0.245, 0.250], [1e-10, 1e-10]),
    ([0.255, 0.250, 0.245], [1e-10, 1.1e-10, 1.2e-10]),
    ([0.245, 0.250, 0.255], [1e-10, np.nan, 1.2e-10]),
    ([0.245, 0.250, 0.255], [1e-10, 0.0, 1.2e-10]),
])
def test_sensitivity_fails_on_garbled_runs(levels, periods):
    with pytest.raises(ValueError):
        bias.sensitivity(levels, periods)


def test_window_fails_without_sensitivity():
    with pytest.raises(ValueError):
        bias.window_v(0.0)


def test_ring_period_of_a_clock():
    period = 166e-12
    time = np.arange(0, 2.5e-9, 0.5e-12)
    ring0 = 0.35 + 0.3 * np.sin(2 * np.pi * time / period)
    assert bias.ring_period(time, ring0, 0.7) == pytest.approx(period, rel=1e-4)
    with pytest.raises(ValueError):
        bias.ring_period(time, np.full(time.size, 0.1), 0.7)


def test_bypass_release_counts_reference_edges():
    early, late = bias.bypass_release_s(19)
    assert (early, late) == (pytest.approx(72e-9), pytest.approx(76e-9))


NETLIST = """* cells
.subckt bias vdd vss enable bypass vstarve
Ncap vdd vstarve vdd vdd pmos_rvt l=20n nfin=4 m=1000 $ filter
Rf dio vstarve {6k*rfac}
.ends bias
.subckt dco vdd vss enable vstarve
Nhead vring vstarve vdd vdd pmos_rvt l=40n nfin=4 m=42
.ends dco
"""


def test_devices_read_from_the_netlist():
    words = bias.subckt_device(NETLIST, "bias", "Ncap")
    assert bias.device_fins(words) == 4000
    line = bias.transistor_line(bias.subckt_device(NETLIST, "dco", "Nhead"), "Nhead", ("a", "b", "c", "c"))
    assert line == "Nhead a b c c pmos_rvt l=40n nfin=4 m=42\n"
    with pytest.raises(ValueError):
        bias.subckt_device(NETLIST, "bias", "Nmissing")
    with pytest.raises(ValueError):
        bias.device_fins(bias.subckt_device(NETLIST, "bias", "Rf"))


def test_echoed_value():
    assert bias.echoed("x\nleakage_a = 2.5e-07\n", "leakage_a") == pytest.approx(2.5e-7)
    with pytest.raises(spice.SimulationError):
        bias.echoed("leakage_a = nan\n", "leakage_a")
    with pytest.raises(spice.SimulationError):
        bias.echoed("", "leakage_a")


def test_corrected_point_moves_towards_the_target():
    slow = bias.corrected_point((20, 511), 5.0)
    fast = bias.corrected_point((20, 511), 7.0)
    assert slow[0] < 20 < fast[0]
    assert bias.corrected_point((20, 511), 6.0) == (20, 511)


def test_off_time_known_answer_and_failures():
    time = np.linspace(0, 1e-6, 1001)
    vring = np.where(time < 100e-9, 0.68, 0.68 * np.exp(-(time - 100e-9) / 50e-9))
    expected = 50e-9 * np.log(100)
    assert bias.off_time(time, vring, 100e-9) == pytest.approx(expected, rel=0.01)
    assert bias.off_time(time, vring, 100e-9, share=0.1) == pytest.approx(expected / 2, rel=0.01)
    with pytest.raises(ValueError):
        bias.off_time(time, np.full_like(time, 0.68), 100e-9)
    with pytest.raises(ValueError):
        bias.off_time(time, vring[:-1], 100e-9)
    garbled = vring.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        bias.off_time(time, garbled, 100e-9)
    with pytest.raises(ValueError):
        bias.off_time(time, vring, 2e-6)


def test_ring_run_takes_the_folded_netlist(tmp_path, monkeypatch):
    period = 160e-12
    decks = []

    def run(deck, folder, name, outputs):
        decks.append(deck)
        t = np.arange(0, bias.RING_STOP_S, 0.5e-12)
        ring0 = 0.35 + 0.3 * np.sin(2 * np.pi * t / period)
        columns = [ring0, np.full_like(t, 0.69), np.full_like(t, -5e-3)]
        np.savetxt(tmp_path / "run.txt", np.column_stack([v for c in columns for v in (t, c)]))

    class Folded:
        def run(self, env, folder, name, settings, simulate):
            assert settings == [(14, 511)]
            return simulate(dict(env, netlist="folded.spice"))

    monkeypatch.setattr(bias.spice, "run", run)
    env = {"header": "h.spice", "netlist": "cells.spice", "vdd": 0.7}
    result = bias.ring_run(env, tmp_path, (14, 511), 0.25, Folded())
    assert ".include folded.spice" in decks[0]
    assert result["period_s"] == pytest.approx(period, rel=1e-4)
    assert result["current_a"] == pytest.approx(5e-3)
    bias.ring_run(env, tmp_path, (14, 511), 0.25)
    assert ".include cells.spice" in decks[1]


def test_shutdown_runs_a_stalled_deck_again_on_a_longer_step(tmp_path, monkeypatch):
    steps, runs_from = [], 1e-9

    def run(deck, folder, name, outputs):
        step = float(deck.split(".tran 10p ")[1].split()[2][:-1]) * 1e-9
        steps.append(step)
        if step < runs_from:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small")
        t = np.linspace(0, bias.OFF_STOP_S, 2001)
        vring = np.where(t < bias.ENABLE_S, 0.68, 0.68 * np.exp(-(t - bias.ENABLE_S) / 5e-9))
        np.savetxt(tmp_path / "run.txt", np.column_stack((t, vring)))

    monkeypatch.setattr(bias.spice, "run", run)
    monkeypatch.setattr(bias, "header_line", lambda env: "Nhead vring vstarve vdd vdd pmos_rvt\n")
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 0.7}
    off, step = bias.shutdown(env, tmp_path, 87.0)
    assert step == bias.SHUTDOWN_LAST_STEP_S
    assert steps == [bias.MAX_STEP_S] * len(bias.START_SHUNTS) + [bias.SHUTDOWN_LAST_STEP_S]
    assert off == pytest.approx(5e-9 * np.log(100), rel=0.05)
    monkeypatch.setattr(bias, "SHUTDOWN_LAST_STEP_S", 0.75e-9)
    with pytest.raises(spice.SimulationError):
        bias.shutdown(env, tmp_path, 87.0)
