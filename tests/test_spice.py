import os
from pathlib import Path

import numpy as np
import pytest

from moisa import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_measures_reads_values_and_leaves_out_failed():
    values = spice.measures((CASES / "spice_measures.log").read_text())
    assert values == {"tper": pytest.approx(1.666667e-10), "vmid": pytest.approx(0.35)}
    assert "tlock" not in values


def test_measures_lowers_names():
    assert spice.measures("  TPER =  -2.5e-3  \n") == {"tper": -2.5e-3}


def test_read_wrdata_two_vectors():
    time, (voltage, current) = spice.read_wrdata(CASES / "wrdata_good.txt", 2)
    assert time == pytest.approx([0.0, 1e-12, 2e-12])
    assert voltage == pytest.approx([0.0, 0.35, 0.7])
    assert current == pytest.approx([-1e-6, -2e-6, -3e-6])


@pytest.mark.parametrize("name, columns", [
    ("wrdata_columns.txt", 2),
    ("wrdata_good.txt", 1),
    ("wrdata_good.txt", 3),
])
def test_read_wrdata_rejects_column_count(name, columns):
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_wrdata(CASES / name, columns)


def test_read_wrdata_rejects_truncated_row():
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / "wrdata_truncated.txt", 2)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_rejects_empty_file():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "wrdata_empty.txt", 1)


def test_read_wrdata_missing_file():
    with pytest.raises(OSError):
        spice.read_wrdata(CASES / "no_such_file.txt", 1)


def test_measures_reads_values_with_trailing_fields():
    log = "tdiff               =  5.000000e-09 targ=  7.0e-09 trig=  2.0e-09\nperiod = failed\n"
    values = spice.measures(log)
    assert values == {"tdiff": pytest.approx(5e-9)}


def test_run_ignores_its_own_title(tmp_path):
    deck = ("* divider error budget\nr1 a 0 1k\nv1 a 0 1\n.op\n.control\nrun\n"
            "print v(a)\necho moisa-done\n.endc\n.end\n")
    log = spice.run(deck, tmp_path, "title")
    assert "moisa-done" in log


def test_run_fails_without_end_marker(tmp_path):
    deck = "* no marker\nr1 a 0 1k\nv1 a 0 1\n.op\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "nomarker")


def test_run_fails_on_unknown_model(tmp_path):
    deck = ("* bad model\nm1 a a 0 0 nosuchmodel\nv1 a 0 1\n.op\n.control\nrun\n"
            "echo moisa-done\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "badmodel")


STOP_DECK = ("* stop test\nv1 a 0 pwl(0 0 10n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n\n"
             ".control\n%s\nrun\nwrdata out.txt v(b)\necho moisa-done\n.endc\n.end\n")


def test_run_ended_by_its_stop_condition(tmp_path):
    log = spice.run(STOP_DECK % "stop when v(b) > 0.5", tmp_path, "stop", ["out.txt"])
    assert "condition met" in log
    time, (level,) = spice.read_wrdata(tmp_path / "out.txt", 1)
    assert 5.9e-9 < time[-1] < 6.1e-9 and abs(level[-1] - 0.5) < 0.01
    assert "moisa-cpu-s" in (tmp_path / "stop.log").read_text()


def test_interruption_without_a_stop_condition_fails():
    log = (CASES / "spice_stop_condition.log").read_text()
    spice.check_log(log, 0, "stop.sp")
    unexplained = log.replace("condition met: stop", "condition met")
    with pytest.raises(spice.SimulationError, match="interrupted"):
        spice.check_log(unexplained, 0, "stop.sp")


def test_run_at_a_lower_priority(tmp_path):
    deck = ("* nice run\nr1 a 0 1k\nv1 a 0 1\n.op\n.control\nrun\nprint v(a)\n"
            "shell nice | tee niceness.txt\necho moisa-done\n.endc\n.end\n")
    base = int(os.popen("nice").read())
    spice.run(deck, tmp_path, "nice", nice=5)
    assert int((tmp_path / "niceness.txt").read_text()) == min(base + 5, 19)
    assert "moisa-cpu-s" in (tmp_path / "nice.log").read_text()


def test_forced_points_merge_windows_and_keep_the_step():
    source, load = spice.forced_points([(100e-12, 110e-12), (105e-12, 120e-12), (300e-12, 301e-12)])
    times = [float(word.rstrip("p")) for word in source.split("pwl(")[1].rstrip(")").split()[::2]]
    assert times[0] == 0.0
    inside = [t for t in times if 100 <= t <= 120]
    assert inside[0] == 100.0 and inside[-1] == 120.0
    assert max(b - a for a, b in zip(inside, inside[1:])) <= 0.5 + 1e-9
    assert 300.0 in times and 301.0 in times
    assert load.startswith("rwindow vwindow_node 0")


def test_forced_points_refuse_an_empty_window():
    with pytest.raises(ValueError):
        spice.forced_points([(2e-12, 1e-12)])
    with pytest.raises(ValueError):
        spice.forced_points([])


def test_window_step_only_gets_finer(monkeypatch):
    monkeypatch.delenv("MOISA_WINDOW_STEP_PS", raising=False)
    assert spice.window_step() == 0.5e-12
    monkeypatch.setenv("MOISA_WINDOW_STEP_PS", "0.25")
    assert spice.window_step() == pytest.approx(0.25e-12)
    for value in ("1", "0", "-0.25", "fine"):
        monkeypatch.setenv("MOISA_WINDOW_STEP_PS", value)
        with pytest.raises(spice.SimulationError):
            spice.window_step()


def _timed_deck(marks):
    return ("* slot test\nr1 a 0 1k\nv1 a 0 1\n.op\n.control\nrun\n"
            "shell cat /proc/uptime | tee -a %s\nshell sleep 0.3\n"
            "shell cat /proc/uptime | tee -a %s\necho moisa-done\n.endc\n.end\n" % (marks, marks))


@pytest.mark.parametrize("limit, overlap", [(1, False), (None, True)])
def test_limit_processes_keeps_runs_apart(tmp_path, limit, overlap):
    from concurrent.futures import ThreadPoolExecutor
    spice.limit_processes(limit)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(spice.run, _timed_deck((tmp_path / ("marks%d" % k)).resolve()),
                                tmp_path / ("run%d" % k), "slot") for k in range(2)]
            [job.result() for job in jobs]
    finally:
        spice.limit_processes(None)
    spans = sorted(tuple(float(line.split()[0]) for line in (tmp_path / ("marks%d" % k)).read_text().splitlines())
                   for k in range(2))
    assert (spans[1][0] < spans[0][1]) == overlap


def test_a_resumed_run_may_pause_on_its_own_stops():
    log = ("1 : condition met: stop  when time > 2e-09\ndoAnalyses: pause requested\n\n"
           "run simulation interrupted\n2 : condition met: stop  when time > 4e-09\n"
           "doAnalyses: pause requested\n\nsimulation interrupted\nmoisa-done\n")
    spice.check_log(log, 0, "probes.sp", resumed=True)
    with pytest.raises(spice.SimulationError, match="interrupted"):
        spice.check_log(log, 0, "probes.sp")
    with pytest.raises(spice.SimulationError, match="interrupted"):
        spice.check_log(log.replace("2 : condition met: stop", "2 : condition met"), 0, "probes.sp", resumed=True)


MOVE_DECK = """* moved corner
vref a 0 pwl(0 0 2800p 0 2990p 0 3010p 0.7 4000p 0.7)
r1 a b 1k
c1 b 0 1f
.tran 2p 5n 0 2p
.options method=trap minbreak=1e-14
.control
save v(a)
let corners = vector(10)
%s
stop when time > 2n
run
delete all
let corners[4] = 2.9001234e-9
let corners[6] = 2.9201234e-9
alter @vref[pwl] = corners
stop when time > 4.5n
resume
wrdata moved.txt v(a)
echo moisa-done
.endc
.end
"""


def test_a_corner_moved_while_paused_is_a_time_point(tmp_path):
    # the fixed corner at 2.8 ns lies ahead of the moved ones, so ngspice lands on them
    initial = "\n".join("let corners[%d] = %s" % item for item in
                        enumerate(["0", "0", "2800p", "0", "2990p", "0", "3010p", "0.7", "4000p", "0.7"]))
    spice.run(MOVE_DECK % initial, tmp_path, "moved", ["moved.txt"], resumed=True)
    time, (level,) = spice.read_wrdata(tmp_path / "moved.txt", 1)
    assert np.min(np.abs(time - 2.9001234e-9)) < 1e-17 and np.min(np.abs(time - 2.9201234e-9)) < 1e-17
    assert np.interp(2.9101234e-9, time, level) == pytest.approx(0.35, abs=1e-6)
