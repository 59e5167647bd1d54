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


def test_deck_forces_a_fine_window_and_saves_the_core_clock():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    text = duty.deck(env, (12, 100), 7.0, 2.5e-9, 0.5e-12)
    assert ".tran 2p 2.5n 0 2p" in text
    window = re.search(r"vduty_window vduty_window_node 0 pwl\(0 0 (.*)\)", text).group(1).split()
    times = np.array([float(word[:-1]) for word in window[::2]]) * 1e-12
    assert times[0] == pytest.approx(duty.SETTLE_S) and times[-1] == pytest.approx(2.5e-9)
    assert np.max(np.diff(times)) <= 0.5e-12 * 1.001
    assert "wrdata run.txt v(core_clk)" in text and "echo moisa-done" in text
    assert "v(xdco.xtap1.sense)=0.7" in text


def test_read_duty_of_a_written_clock(tmp_path):
    period, high = 1 / 7e9, 0.46 / 7e9
    t = np.arange(0, 3e-9, 0.5e-12)
    phase = (t - 0.1e-9) % period
    v = np.where(phase < high, 0.7, 0.0)
    np.savetxt(tmp_path / "run.txt", np.column_stack((t, v)))
    ghz, value = duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)
    assert ghz == pytest.approx(7.0, rel=1e-3)
    assert value == pytest.approx(46.0, abs=0.05)
    np.savetxt(tmp_path / "run.txt", np.column_stack((t, np.zeros_like(t))))
    with pytest.raises(spice.SimulationError):
        duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)
    (tmp_path / "run.txt").write_text("0 0.1 0.2\n")
    with pytest.raises(spice.SimulationError):
        duty.read_duty(tmp_path / "run.txt", 0.7, 1e-9)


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
