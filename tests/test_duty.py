import re
from pathlib import Path

import numpy as np
import pytest

from benches import duty
from moisa import dco, fold, mismatch, ring, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias", "dco", "tspc23", "prescaler", "clkmux", "outbuf")


def netlist():
    return "\n".join((ROOT / "spice" / ("%s.sp" % cell)).read_text() for cell in CELLS)


def offsets(text):
    """delvtrand of every device line, keyed by cell and device name."""
    found, _ = mismatch.cells(text)
    values = {}
    for cell, (_, body) in found.items():
        for line in body:
            match = re.search(r"delvtrand=(\S+)", line)
            if match:
                values[(cell, line.split()[0].lower())] = float(match.group(1))
    return values


def test_every_device_of_the_mismatched_cells_gets_its_own_offset():
    text = mismatch.mismatched(netlist(), duty.MISMATCHED, 7)
    found, _ = mismatch.cells(text)
    for cell in ("dco", "clkmux", "outbuf"):
        devices = [line for line in found[cell][1] if line.split()[0][0] in "Nn"]
        assert devices and all("delvtrand=" in line for line in devices)
    taps = [name for name in found if name.startswith("dco_tap_xdco_xtap")]
    assert sorted(taps) == ["dco_tap_xdco_xtap0", "dco_tap_xdco_xtap1", "dco_tap_xdco_xtap2"]
    units = [name for name in found if name.startswith(("dco_coarse_", "dco_fine_"))]
    assert len(units) == dco.COARSE_UNITS + 2 * dco.FINE_UNITS + dco.PROP_UNITS
    first = [offsets(text)[(name, "nn")] for name in sorted(taps)]
    assert len(set(first)) == 3
    # the bias, divider and prescaler stay as drawn
    for cell in ("bias", "tspc23", "prescaler", "dco_tap"):
        assert not any("delvtrand" in line for line in found[cell][1])


def test_offsets_repeat_for_a_seed_and_differ_between_seeds():
    text = netlist()
    first = mismatch.mismatched(text, duty.MISMATCHED, 3)
    assert mismatch.mismatched(text, duty.MISMATCHED, 3) == first
    values = np.array(list(offsets(first).values()))
    other = np.array(list(offsets(mismatch.mismatched(text, duty.MISMATCHED, 4)).values()))
    assert values.size == other.size > 300
    assert not np.allclose(values, other)
    assert np.std(values) == pytest.approx(mismatch.SIGMA_V, rel=0.2)
    assert abs(np.mean(values)) < 0.2 * mismatch.SIGMA_V


def test_a_device_keeps_its_offset_when_the_banks_are_folded():
    text = netlist()
    folded_text = fold.without_subckt(text, "dco") + fold.folded_dco(text, [(12, 100)])[0]
    plain = offsets(mismatch.mismatched(text, duty.MISMATCHED, 5))
    folded = offsets(mismatch.mismatched(folded_text, duty.MISMATCHED, 5))
    for key in [("dco", "nrn0"), ("dco", "nhead"), ("dco_tap_xdco_xtap1", "np"), ("clkmux", "ngn1"),
                ("outbuf", "nmn4")]:
        assert folded[key] == plain[key]


def test_a_folded_instance_draws_the_offset_of_the_mean():
    assert mismatch.offset(1, "xdco.xfold0.ncap", alike=16) == pytest.approx(
        mismatch.offset(1, "xdco.xfold0.ncap") / 4)


def test_mismatch_rejects_a_missing_cell_or_a_second_offset():
    with pytest.raises(ValueError, match="not in the netlist"):
        mismatch.mismatched(netlist(), {"xpfd": "pfd"}, 1)
    marked = mismatch.mismatched(netlist(), {"xbuf": "outbuf"}, 1)
    with pytest.raises(ValueError, match="already has a delvtrand"):
        mismatch.mismatched(marked, {"xbuf": "outbuf"}, 2)


def test_settings_near_the_targets_on_the_fit():
    for ghz in duty.TARGETS_GHZ:
        point = duty.setting_for(ghz)
        assert duty.fitted_ghz(point) == pytest.approx(ghz, rel=0.002)
    assert duty.setting_for(4.0, 0.72)[0] < duty.setting_for(4.0)[0]


def test_deck_runs_a_plain_step_from_the_tap_starts():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    text = duty.deck(env, (12, 100), 2.5e-9, 1e-12, [0.03, 0.65, 0.031])
    assert ".tran 1p 2.5n 0 1p" in text
    assert "pwl(0 0" not in text and "vduty_window" not in text
    assert "wrdata run.txt v(core_clk)\n" in text and "echo moisa-done" in text
    assert "v(xdco.xtap1.sense)=0.65" in text and "v(xdco.ring1)=0.7" in text
    taps = duty.deck(env, (12, 100), 2.5e-9, 1e-12, duty.first_starts(0.7), taps=True)
    assert "wrdata run.txt v(core_clk) %s\n" % " ".join(duty.TAP_VECTORS) in taps
    assert "v(xdco.xtap0.sense)=0.045" in taps and "v(xdco.xtap1.sense)=0.655" in taps


def _clock(t, period, duty_at, start=0.1e-9):
    """Square wave rising every period after `start`, high for duty_at(rise time) of it."""
    rises = start + period * np.arange(int((t[-1] - start) / period) + 1)
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + duty_at(rise) * period)] = 0.7
    return v


def test_read_duty_of_a_written_clock(tmp_path):
    period = 1 / 7e9
    t = np.arange(0, 3e-9, 0.25e-12)
    np.savetxt(tmp_path / "run.txt", np.column_stack((t, _clock(t, period, lambda rise: 0.46))))
    ghz, value, drift = duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)
    assert ghz == pytest.approx(7.0, rel=1e-3)
    assert value == pytest.approx(46.0, abs=0.02)
    assert drift == pytest.approx(0.0, abs=0.02)
    np.savetxt(tmp_path / "run.txt", np.column_stack((t, np.zeros_like(t))))
    with pytest.raises(spice.SimulationError):
        duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)
    (tmp_path / "run.txt").write_text("0 0.1 0.2\n")
    with pytest.raises(spice.SimulationError):
        duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)


def test_read_duty_gives_the_drift_of_a_rising_duty(tmp_path):
    # duty rises by one point a ns, so the last two of four periods read 2 periods later
    period = 1 / 7e9
    t = np.arange(0, 3e-9, 0.1e-12)
    clock = _clock(t, period, lambda rise: 0.49 + 0.01 * rise / 1e-9)
    np.savetxt(tmp_path / "run.txt", np.column_stack((t, clock)))
    _, value, drift = duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)
    assert drift == pytest.approx(100 * 0.01 * 2 * period / 1e-9, abs=0.04)
    assert 49.0 < value < 52.0
    falling = _clock(t, period, lambda rise: 0.51 - 0.01 * rise / 1e-9)
    np.savetxt(tmp_path / "run.txt", np.column_stack((t, falling)))
    assert duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)[2] == pytest.approx(-drift, abs=0.04)
    with pytest.raises(spice.SimulationError, match="whole periods"):
        duty.read_duty(tmp_path / "run.txt", 0.7, 2.6e-9)


def test_settled_starts_follow_the_coupled_swing(tmp_path):
    period, vdd = 200e-12, 0.7
    t = np.arange(0, 1.2e-9, 0.5e-12)
    columns = [np.zeros_like(t)]
    rings = [0.36 + 0.34 * np.sin(2 * np.pi * (t / period - k / 3)) for k in range(3)]
    senses = [0.33 + 0.9 * (ring - 0.36) for ring in rings]
    columns += rings + senses
    np.savetxt(tmp_path / "run.txt", np.column_stack([v for c in columns for v in (t, c)]))
    starts = duty.settled_starts(tmp_path / "run.txt", vdd)
    assert starts == pytest.approx([0.33 - 0.9 * 0.36, 0.33 + 0.9 * 0.34, 0.33 - 0.9 * 0.36], abs=2e-3)
    flat = [np.zeros_like(t)] + [np.full_like(t, 0.3)] * 6
    np.savetxt(tmp_path / "run.txt", np.column_stack([v for c in flat for v in (t, c)]))
    with pytest.raises(spice.SimulationError):
        duty.settled_starts(tmp_path / "run.txt", vdd)


class _Reads:
    """A fold.Folded stand-in that returns one read a call and records the settle times."""

    def __init__(self, reads):
        self.reads, self.settles, self.retries = list(reads), [], 0

    def run(self, env, folder, name, settings, run):
        self.settles.append(len(self.settles))
        read = self.reads.pop(0)
        if isinstance(read, Exception):
            raise read
        return read


def test_sample_reruns_a_drifting_read_once_from_its_own_levels(monkeypatch):
    env = {"vdd": 0.7, "params": {"rfac": 1.15, "cfac": 1.15}}
    monkeypatch.setattr(duty, "settled_starts", lambda path, vdd: [0.02, 0.64, 0.02])
    folded = _Reads([(7.0, 50.1, 0.05), (7.0, 50.2, 0.004)])
    result = duty.sample(env, "unused", (12, 100), 7.0, None, folded, 1e-12, [0, 0.7, 0])
    assert result["duty_pct"] == 50.2 and result["reruns"] == 1
    assert result["read_from_s"] == pytest.approx(duty.SETTLE_S * 1.15 ** 2)
    folded = _Reads([(7.0, 50.1, 0.05), (7.0, 50.2, -0.03)])
    with pytest.raises(spice.SimulationError, match="still moves"):
        duty.sample(env, "unused", (12, 100), 7.0, None, folded, 1e-12, [0, 0.7, 0])
    folded = _Reads([spice.SimulationError("run.txt: 2 whole periods after 1e-09 s, 4 needed"),
                     (7.0, 50.3, 0.0)])
    result = duty.sample({"vdd": 0.7}, "unused", (12, 100), 7.0, None, folded, 1e-12, [0, 0.7, 0])
    assert result["duty_pct"] == 50.3 and result["read_from_s"] == pytest.approx(duty.LONGER * duty.SETTLE_S)
    folded = _Reads([spice.SimulationError("run.log failed (exit 1): singular matrix")])
    with pytest.raises(spice.SimulationError, match="singular"):
        duty.sample(env, "unused", (12, 100), 7.0, None, folded, 1e-12, [0, 0.7, 0])


def test_tap_devices_enter_the_noise_sum_as_taps():
    terminals = ring.device_terminals(netlist())
    taps = {name: value for name, value in terminals.items() if ".xtap" in name}
    assert {"r.xdco.xtap0.rf", "n.xdco.xtap2.nn", "n.xdco.xtap1.nne"} <= set(taps)
    assert {ring.device_group(name, terminals) for name in taps} == {"taps"}
    assert taps["r.xdco.xtap0.rf"][:2] == ("osc_div", "xtap0.sense")


def test_start_conditions_hold_each_tap_input_at_its_ring_level():
    text = dco.start_conditions(vdd=0.665)
    for k, level in enumerate((0, 0.665, 0)):
        assert "v(xdco.ring%d)=%g" % (k, level) in text
        assert "v(xdco.xtap%d.sense)=%g" % (k, level) in text


def _samples(path, duties):
    with open(path, "w") as handle:
        handle.write("target_ghz,seed,coarse,fine,f_ghz,duty_pct\n")
        for (ghz, seed), value in duties.items():
            handle.write("%g,%d,1,2,%g,%.4f\n" % (ghz, seed, ghz, value))


def test_halving_compare_gives_the_largest_change_and_the_margin(tmp_path):
    from benches import duty_halving

    step = {(4.0, 1): 50.0, (4.0, 2): 47.0, (7.0, 1): 52.0}
    half = {(4.0, 1): 50.01, (4.0, 2): 46.95, (7.0, 1): 52.02}
    _samples(tmp_path / "step.csv", step)
    _samples(tmp_path / "half.csv", half)
    change, key, tenth = duty_halving.compare(duty_halving.read_samples(tmp_path / "step.csv"),
                                              duty_halving.read_samples(tmp_path / "half.csv"))
    assert change == pytest.approx(-0.05) and key == (4.0, 2)
    assert tenth == pytest.approx(0.095)
    with pytest.raises(ValueError):
        duty_halving.compare(step, {(4.0, 1): 50.0})
    (tmp_path / "bad.csv").write_text("target_ghz,seed,duty_pct\n4,x,50\n")
    with pytest.raises(ValueError):
        duty_halving.read_samples(tmp_path / "bad.csv")
    (tmp_path / "empty.csv").write_text("target_ghz,seed,duty_pct\n")
    with pytest.raises(ValueError):
        duty_halving.read_samples(tmp_path / "empty.csv")
