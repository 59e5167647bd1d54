import pytest

from benches import detector as bench
from moisa import spice

FIGURES = {"detector_trip_after_up_ps": 1.6185, "detector_trip_after_dn_ps": 2.0897, "detector_offset_ps": 1.8541,
           "detector_hysteresis_ps": 0.4712, "detector_resolution_ps": 0.0031, "detector_window_step_ps": 0.4855,
           "detector_runs_cpu_s": 523.4}


def _log(path, changes=None, drop=None):
    values = dict(FIGURES, **(changes or {}))
    lines = ["%s = %.4f" % (name, value) for name, value in values.items() if name != drop]
    path.write_text("\n".join(["Circuit: * moisa detector trip behind the divider"] + lines + ["cpu_s = 525.0"]) + "\n")
    return path


def test_halving_passes_a_move_under_a_tenth_of_the_margin(tmp_path):
    coarse = _log(tmp_path / "coarse.log")
    fine = _log(tmp_path / "fine.log", {"detector_trip_after_dn_ps": 2.0904, "detector_window_step_ps": 0.2451})
    record, passed = bench.halving(coarse, fine)
    assert passed
    assert "| detector_trip_after_dn_ps | 2.0897 | 2.0904 | 0.0007 |" in record
    assert "largest trip move 0.0007 ps, 6% of the 0.011 ps margin" in record


def test_halving_fails_a_move_of_a_tenth_or_more(tmp_path):
    coarse = _log(tmp_path / "coarse.log")
    # a trip moved the other way by 2 fs, twice what the record allows
    fine = _log(tmp_path / "fine.log", {"detector_trip_after_up_ps": 1.6165})
    record, passed = bench.halving(coarse, fine)
    assert not passed and record.endswith("within a tenth of the margin: no")


def test_halving_fails_a_log_that_lacks_a_figure(tmp_path):
    coarse = _log(tmp_path / "coarse.log")
    fine = _log(tmp_path / "fine.log", drop="detector_trip_after_up_ps")
    with pytest.raises(spice.SimulationError, match="lacks detector_trip_after_up_ps"):
        bench.halving(coarse, fine)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(coarse.read_text().replace("detector_hysteresis_ps = 0.4712", "detector_hysteresis_ps = nan"))
    with pytest.raises(spice.SimulationError, match="lacks detector_hysteresis_ps"):
        bench.halving(garbled, fine)
    with pytest.raises(FileNotFoundError):
        bench.halving(tmp_path / "missing.log", fine)


def test_log_cpu_sums_each_run_once(tmp_path):
    (tmp_path / "base.log").write_text("moisa-done\nmoisa-cpu-s = 12.2\n")
    (tmp_path / "probes.log").write_text("moisa-done\nmoisa-cpu-s = 511.2\n")
    assert bench.log_cpu(tmp_path) == (pytest.approx(523.4), 2)
    (tmp_path / "probes.log").write_text("moisa-done\n")
    with pytest.raises(spice.SimulationError):
        bench.log_cpu(tmp_path)
