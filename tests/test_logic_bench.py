import json
import re
import sys
from pathlib import Path

import pytest

from benches import logic
from moisa.logic import step_units

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent / "logic"))

import plant  # noqa: E402
import scenarios  # noqa: E402

EXPECTED = ["cold_start_n16", "calibration_too_fast", "hold_relock", "bypass", "gains"]


def test_scenarios_found_in_file_order():
    names = logic.scenario_names(logic.TESTS / "scenarios.py")
    assert len(names) >= 8
    assert names[:3] == ["cold_start_n16", "cold_start_n24", "cold_start_n28"]
    assert "calibration_too_fast" in names and "reset_values" in names
    assert len(set(names)) == len(names)


def test_module_without_tests_fails(tmp_path):
    module = tmp_path / "empty.py"
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(logic.ResultsError):
        logic.scenario_names(module)


def test_passing_results():
    results = logic.read_results(CASES / "logic_results_pass.xml")
    assert results["cold_start_n16"] == ("pass", "")
    assert logic.count_failures(results, ["cold_start_n16", "calibration_too_fast", "gains"]) == 0


def test_failures_skips_and_missing_cases_count():
    results = logic.read_results(CASES / "logic_results_fail.xml")
    assert results["cold_start_n16"][0] == "pass"
    assert results["calibration_too_fast"][0] == "fail"
    assert results["hold_relock"][0] == "error"
    assert results["bypass"][0] == "skipped"
    # gains never ran
    assert logic.count_failures(results, EXPECTED) == 4
    assert logic.count_failures(results, list(reversed(EXPECTED))) == 4
    assert logic.count_failures(results, EXPECTED[:1]) == 0


def test_scenario_lines_print_no_figure():
    results = logic.read_results(CASES / "logic_results_fail.xml")
    lines = logic.scenario_lines("icarus", results, EXPECTED)
    assert lines[0] == "icarus cold_start_n16: pass"
    assert lines[1].startswith("icarus calibration_too_fast: fail, AssertionError")
    assert lines[-1] == "icarus gains: missing, no result"
    assert not any(re.match(r"^\s*\w+\s*=", line) or "=" in line for line in lines)


def test_listed_misses_match_the_marks():
    names = logic.scenario_names(logic.TESTS / "scenarios.py")
    marked = logic.scenario_names(logic.TESTS / "scenarios.py", marked=True)
    misses = logic.read_misses(logic.MISSES, names, marked)
    assert set(misses) == set(marked) and set(marked) <= set(names)


def test_marked_cases_found(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("import cocotb\n\n\n@cocotb.test()\nasync def a(dut):\n    pass\n\n\n"
                      "@cocotb.test(expect_fail=True)\nasync def b(dut):\n    pass\n")
    assert logic.scenario_names(module) == ["a", "b"]
    assert logic.scenario_names(module, marked=True) == ["b"]


@pytest.mark.parametrize("text,marked", [
    ("a reason without a colon\n", ["a"]),
    ("a:\n", ["a"]),
    ("c: no such case\n", ["a"]),
    ("a: twice\na: twice\n", ["a"]),
    ("a: listed but not marked\n", []),
    ("", ["a"]),
])
def test_bad_list_of_misses_fails(tmp_path, text, marked):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(logic.ResultsError):
        logic.read_misses(path, ["a", "b"], marked)


def test_list_of_misses(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("b: relock 1.2 us at N 16, the budget is 1 us\n\n")
    assert logic.read_misses(path, ["a", "b"], ["b"]) == {"b": "relock 1.2 us at N 16, the budget is 1 us"}
    with pytest.raises(logic.ResultsError):
        logic.read_misses(tmp_path / "absent.txt", ["a"], [])


def test_misses_do_not_count_but_crashes_and_listed_passes_show():
    misses = {"a": "relock 1.2 us", "b": "lock held", "c": "start-up 4.2 us"}
    results = {
        "a": ("pass", ""),
        "b": ("fail", "passed but we expected a failure"),
        "c": ("fail", "errored but we expected a failure"),
        "d": ("fail", "AssertionError: 1 failed checks"),
        "e": ("pass", ""),
    }
    expected = ["a", "b", "c", "d", "e", "f"]
    assert logic.count_failures(results, expected, misses) == 3
    assert logic.count_failures(results, expected) == 4
    assert logic.count_outcomes(results, expected, misses, "miss") == 1
    assert logic.count_outcomes(results, expected, misses, "listed_pass") == 1
    lines = logic.scenario_lines("icarus", results, expected, misses)
    assert lines[0] == "icarus a: miss, relock 1.2 us"
    assert lines[1] == "icarus b: pass, but listed as a miss"
    assert lines[2].startswith("icarus c: fail, errored")
    assert lines[5] == "icarus f: missing, no result"


@pytest.mark.parametrize("text", [
    None,
    "",
    "<testsuites><testsuite name='scenarios'><testcase name='a'>",
    "<testsuites></testsuites>",
    "<testsuites><testsuite><testcase/></testsuite></testsuites>",
    "<testsuites><testsuite><testcase name='a'/><testcase name='a'/></testsuite></testsuites>",
])
def test_missing_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic.ResultsError):
        logic.read_results(path)


def test_truncated_results_fail():
    with pytest.raises(logic.ResultsError):
        logic.read_results(CASES / "logic_results_truncated.xml")


def test_reset_report(tmp_path):
    path = tmp_path / "reset.json"
    path.write_text(json.dumps({"reset_unknowns": 3, "in_reset": ["lock[0]"]}))
    assert logic.read_reset_report(path) == 3
    for text in ("", "{", '{"in_reset": []}', '{"reset_unknowns": -1}', '{"reset_unknowns": "0"}'):
        path.write_text(text)
        with pytest.raises(logic.ResultsError):
            logic.read_reset_report(path)
    with pytest.raises(logic.ResultsError):
        logic.read_reset_report(tmp_path / "absent.json")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.ResultsError):
        logic.run("icarus", tmp_path, ["scenarios"], {})


def test_bench_exits_nonzero_when_a_run_fails(tmp_path, monkeypatch, capsys):
    def broken(simulator, folder, modules, env):
        raise logic.ResultsError("%s crashed" % simulator)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", broken)
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert "failures =" not in printed.out and "cases =" not in printed.out
    assert "icarus crashed" in printed.err


def test_plant_target_band():
    model = plant.Plant(plant.nominal_parameters(), noise=False)
    for n in (16, 24, 28):
        band = model.target_band(n)
        target = plant.REF_PERIOD / n
        assert model.period(band, plant.FINE_MAX) >= target > model.period(band - 1, plant.FINE_MAX)
        assert model.in_band(band, n)
    # the fastest band covers about 10.6 GHz down to 10.3 GHz
    assert model.period(0, 0) == pytest.approx(1 / 10.6e9, rel=1e-9)
    assert model.period(63, plant.FINE_MAX) == pytest.approx(1 / 2.7e9, rel=1e-9)
    assert model.target_band(16) > model.target_band(28)


def test_centred_parameters_place_the_target():
    for fraction in (1.1, -0.1, 0.5):
        params = plant.centred_parameters(24, 30, fraction)
        t0, t1 = params["band_period_s"][30]
        assert (plant.REF_PERIOD / 24 - t0) / (t1 - t0) == pytest.approx(fraction, abs=1e-9)
    slow = plant.Plant(plant.centred_parameters(24, 30, 1.1), noise=False)
    assert not slow.in_band(30, 24) and slow.in_band(31, 24)
    fast = plant.Plant(plant.centred_parameters(24, 30, -0.1), noise=False)
    assert not fast.in_band(30, 24) and fast.in_band(29, 24)


def test_plant_sign_and_skip():
    model = plant.Plant(plant.nominal_parameters(), noise=False)
    band = model.target_band(24)
    # held divider: no compare
    assert model.step(band, 0, 3, 8, 0) == (0, 0)
    model.step(band, 0, 3, 8, 1)

    # fine 0 is faster than the target, so the divided clock comes early: dn
    fast = model.period(band, 0, 3)
    model.step(band, 0, 3, 8, 1)
    first = model.error
    assert model.step(band, 0, 3, 8, 1) == (0, 1)
    assert model.error - first == pytest.approx(24 * fast - plant.REF_PERIOD, rel=1e-6)

    # a slower band makes it late: up
    slow = model.period(band + 1, plant.FINE_MAX, 3)
    signs = [model.step(band + 1, plant.FINE_MAX, 3, 8, 1) for _ in range(200)]
    assert signs[-1] == (1, 0)

    # N follows p
    before = model.error
    model.step(band + 1, plant.FINE_MAX, 3, 12, 1)
    model.step(band + 1, plant.FINE_MAX, 3, 12, 1)
    assert model.n == 28
    assert model.error - before == pytest.approx(24 * slow + 28 * slow - 2 * plant.REF_PERIOD,
                                                 rel=1e-6)

    # missed edges: the divider runs on and the phase wraps into one period
    x = model.model.x
    model.skip(3)
    expected = x + 3 * (28 * slow - plant.REF_PERIOD)
    half = plant.REF_PERIOD / 2
    assert model.model.x == pytest.approx((expected + half) % plant.REF_PERIOD - half, abs=1e-18)
    assert model.mon_period() == pytest.approx(32 * slow)


def test_warming_moves_the_ring_by_the_stated_lsb():
    model = plant.Plant(plant.nominal_parameters(), noise=False)
    lsb = model.model.slope[30]
    before = model.period(30, 511)
    per_lsb = model.lsb_in_c(30)
    assert 0.01 < per_lsb < 1.0
    model.warm(per_lsb)
    assert model.period(30, 511) - before == pytest.approx(lsb, rel=0.01)
    model.warm(-per_lsb)
    assert model.period(30, 511) - before == pytest.approx(-lsb, rel=0.01)
    model.warm(0.0)
    assert model.period(30, 511) == pytest.approx(before, rel=1e-12)


@pytest.mark.parametrize("span", [2.0, 1.43])
@pytest.mark.parametrize("cooling", [True, False])
def test_band_step_start_keeps_band_30_near_its_rail(span, cooling):
    fine = scenarios.start_fine(span, cooling)
    model = plant.Plant(plant.centred_parameters(24, 30, fine / 1023, span), noise=False)
    target = plant.REF_PERIOD / 24
    # BAND tries fine 768, where band 30 must be slow and band 29 fast
    assert model.period(30, 768) >= target > model.period(29, 768)
    # the drift must bring the accumulator to the rail well inside the scenario's limit
    rail = 1007 - fine if cooling else fine - 16
    per_cycle = scenarios.DRIFT_SHARE * step_units(scenarios.DRIFT_KI, 24) / 1024
    assert 16 <= rail <= 0.8 * scenarios.DRIFT_LIMIT * per_cycle
