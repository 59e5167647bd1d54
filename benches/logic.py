import ast
import json
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
MISSES = TESTS / "misses.txt"
# cocotb's own message for a case marked expect_fail that passed
PASSED_MARKED = "passed but we expected a failure"
TOP = "moisa_logic"
SIMULATORS = ("icarus", "verilator")
BUILD_JOBS = 2


class ResultsError(RuntimeError):
    pass


def scenario_names(module, marked=False):
    """Names of the cocotb tests in a test module, in file order; with marked, only those
    marked expect_fail."""
    tree = ast.parse(Path(module).read_text())
    found = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if isinstance(target, ast.Attribute) and target.attr == "test":
                expect_fail = isinstance(decorator, ast.Call) and any(
                    keyword.arg == "expect_fail" and isinstance(keyword.value, ast.Constant)
                    and keyword.value.value is True for keyword in decorator.keywords)
                if expect_fail or not marked:
                    found.append(node.name)
    if not found and not marked:
        raise ResultsError("no cocotb tests in %s" % module)
    return found


def read_misses(path, names, marked):
    """Listed misses by name, each with its reason. Every listed case must exist and be marked
    expect_fail, and every marked case must be listed."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError("no list of misses %s" % path)
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, colon, reason = line.partition(":")
        name, reason = name.strip(), reason.strip()
        if not colon or not name or not reason:
            raise ResultsError("%s line %d is not 'case: reason'" % (path, number))
        if name not in names:
            raise ResultsError("%s line %d names no case: %s" % (path, number, name))
        if name in misses:
            raise ResultsError("%s lists %s twice" % (path, name))
        misses[name] = reason
    unlisted = sorted(set(marked) - set(misses))
    unmarked = sorted(set(misses) - set(marked))
    if unlisted or unmarked:
        raise ResultsError("misses and expect_fail marks differ: marked but not listed %s, "
                           "listed but not marked %s" % (unlisted or "none", unmarked or "none"))
    return misses


def outcome(name, results, misses):
    """pass, miss (a listed case that failed as marked), listed_pass (a listed case that
    passed) or fail, with the message."""
    status, message = results.get(name, ("missing", "no result"))
    if name not in misses:
        return ("pass", "") if status == "pass" else (status, message)
    if status == "pass":
        return "miss", misses[name]
    if status == "fail" and message.startswith(PASSED_MARKED):
        return "listed_pass", ""
    return status, message


def read_results(path):
    """Status and message of every test case in a cocotb results file, by test name."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError("no results file %s" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError("unreadable results file %s: %s" % (path, error)) from None
    suites = root.findall("testsuite") if root.tag == "testsuites" else [root]
    if not suites or any(suite.tag != "testsuite" for suite in suites):
        raise ResultsError("no test suite in %s" % path)
    results = {}
    for suite in suites:
        for case in suite.findall("testcase"):
            name = case.get("name")
            if not name:
                raise ResultsError("test case without a name in %s" % path)
            status, message = "pass", ""
            for tag in ("failure", "error", "skipped"):
                element = case.find(tag)
                if element is not None:
                    status = "fail" if tag == "failure" else tag
                    message = element.get("message") or (element.text or "").strip()
                    break
            if name in results:
                raise ResultsError("test case %s appears twice in %s" % (name, path))
            results[name] = (status, message)
    return results


def count_failures(results, expected, misses=None):
    """Expected scenarios that did not pass; a missing or skipped one counts, and a listed miss
    counts only if it crashed or did not run."""
    misses = misses or {}
    return sum(1 for name in expected
               if outcome(name, results, misses)[0] not in ("pass", "miss", "listed_pass"))


def count_outcomes(results, expected, misses, kind):
    return sum(1 for name in expected if outcome(name, results, misses)[0] == kind)


def scenario_lines(simulator, results, expected, misses=None):
    misses = misses or {}
    lines = []
    for name in expected:
        status, message = outcome(name, results, misses)
        if status == "pass":
            lines.append("%s %s: pass" % (simulator, name))
        elif status == "listed_pass":
            lines.append("%s %s: pass, but listed as a miss" % (simulator, name))
        else:
            text = " ".join(message.replace("=", " is ").split())
            lines.append("%s %s: %s, %s" % (simulator, name, status, text[:300]))
    return lines


def read_reset_report(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError("no reset report %s" % path)
    try:
        report = json.loads(path.read_text())
        count = report["reset_unknowns"]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError("unreadable reset report %s: %s" % (path, error)) from None
    if not isinstance(count, int) or count < 0:
        raise ResultsError("reset report %s holds no count" % path)
    return count


def run(simulator, folder, modules, extra_env):
    """Builds the RTL and runs each test module; returns the results file of each."""
    import cocotb_tools.runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResultsError("no RTL in %s" % (ROOT / "rtl"))
    build = folder / simulator
    build.mkdir(parents=True, exist_ok=True)
    try:
        runner = cocotb_runner.get_runner(simulator)
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), log_file=build / "build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise ResultsError("%s build failed (%s), see %s" % (simulator, error,
                                                             build / "build.log")) from None
    files = {}
    for module in modules:
        results = build / ("%s.results.xml" % module)
        log = build / ("%s.log" % module)
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=build,
                        results_xml=str(results), seed=1, extra_env=extra_env,
                        timescale=("1ps", "1ps"), log_file=log)
        except (RuntimeError, SystemExit, OSError) as error:
            raise ResultsError("%s run of %s failed (%s), see %s"
                               % (simulator, module, error, log)) from None
        files[module] = results
    return files


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    expected = scenario_names(TESTS / "scenarios.py")
    try:
        misses = read_misses(MISSES, expected, scenario_names(TESTS / "scenarios.py", marked=True))
    except ResultsError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    reset_report = folder / "reset_unknowns.json"
    reset_report.unlink(missing_ok=True)
    env = {"MOISA_RESET_REPORT": str(reset_report), "PYTHONDONTWRITEBYTECODE": "1"}

    errors = []
    figures = {}
    run_counts = []
    for simulator in SIMULATORS:
        modules = ["scenarios"] + (["reset_check"] if simulator == "icarus" else [])
        try:
            files = run(simulator, folder, modules, env)
            results = read_results(files["scenarios"])
        except ResultsError as error:
            errors.append(str(error))
            continue
        for line in scenario_lines(simulator, results, expected, misses):
            print(line)
        figures[simulator + "_failures"] = count_failures(results, expected, misses)
        figures[simulator + "_misses"] = count_outcomes(results, expected, misses, "miss")
        figures[simulator + "_listed_passes"] = count_outcomes(results, expected, misses,
                                                               "listed_pass")
        run_counts.append(sum(1 for name in expected if name in results))
        if simulator == "icarus":
            try:
                count = read_reset_report(reset_report)
                reset_results = read_results(files["reset_check"])
            except ResultsError as error:
                errors.append(str(error))
                continue
            print(scenario_lines("icarus", reset_results, ["reset_unknowns"])[0])
            if reset_results.get("reset_unknowns", ("missing", ""))[0] != "pass" and count == 0:
                errors.append("the reset test did not pass but counted no unknown output")
            else:
                figures["reset_unknowns"] = count

    for name, reason in misses.items():
        print("listed miss %s: %s" % (name, reason.replace("=", " is ")))
    if len(run_counts) == len(SIMULATORS):
        print("cases = %d" % min(run_counts))
    for name in ("icarus_failures", "verilator_failures", "icarus_misses", "verilator_misses",
                 "icarus_listed_passes", "verilator_listed_passes", "reset_unknowns"):
        if name in figures:
            print("%s = %d" % (name, figures[name]))
    print("cpu_s = %.1f" % cpu_seconds())
    print("wall_min = %.2f" % ((time.monotonic() - start) / 60))
    for error in errors:
        print("error: %s" % error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
