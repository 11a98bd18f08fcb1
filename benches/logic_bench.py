# =============================================================================
# logic_bench.py      cocotb bench of the conversion logic on Icarus
# =============================================================================

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
SOURCES = ["rtl/synchroniser.sv",
           "rtl/ring_counter.sv",
           "rtl/clock_watchdog.sv",
           "rtl/ring_channel.sv",
           "rtl/temperature_arithmetic.sv",
           "rtl/conversion_sequencer.sv",
           "rtl/riotherm_logic.sv"]
TOP = "riotherm_logic"
SEED = 1
UNKNOWN_PRINTED = 3

# Each reset case needs a simulation of its own, started at time zero
RUNS = [("reset_ring_running", "reset_cases", "reset_ring_running"),
        ("reset_ring_silent", "reset_cases", "reset_ring_silent"),
        ("reset_both_running", "remote_reset_cases", "reset_both_running"),
        ("reset_both_silent", "remote_reset_cases", "reset_both_silent"),
        ("directed", "directed_cases", None),
        ("random", "random_cases", None),
        ("remote", "remote_cases", None)]


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def tests_run(results):
    """Names and pass flags of the tests in a cocotb results file."""
    if not results.exists():
        raise BenchError("no results file %s" % results)
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise BenchError("unreadable results file %s: %s" % (results, error))
    tests = {}
    for testcase in tree.iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in testcase)
        tests[testcase.get("name")] = not failed
    if not tests:
        raise BenchError("%s lists no test" % results)
    return tests


def read_record(path):
    try:
        record = json.loads(path.read_text())
        for key, kind in (("checks", int), ("misses", list), ("cases", list),
                          ("unknown_outputs", int), ("notes", list)):
            if not isinstance(record[key], kind):
                raise BenchError("%s: %s is not a %s" % (path, key, kind.__name__))
    except (OSError, ValueError, KeyError) as error:
        raise BenchError("unreadable record %s: %s" % (path, error))
    return record


def simulate(runner, build, folder, name, module, testcase):
    """One simulation; its records, one per test."""
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    for stale in run_folder.glob("*.json"):
        stale.unlink()
    os.environ["LOGIC_RECORDS"] = str(run_folder)
    try:
        results = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build,
                              test_dir=run_folder, testcase=testcase, seed=SEED,
                              log_file=run_folder / "sim.log")
    except SystemExit as stop:
        raise BenchError("simulation %s exited with %s (see %s)"
                         % (name, stop.code, run_folder / "sim.log"))
    records = []
    for test, passed in tests_run(Path(results)).items():
        record = read_record(run_folder / ("%s.json" % test))
        if not passed and not record["misses"]:
            raise BenchError("test %s failed without a recorded miss" % test)
        records.append(record)
    return records


def main():
    folder = work_folder()
    build = folder / "sim_build"
    sys.path[:0] = [str(CASES)]
    try:
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOP,
                     build_dir=build, build_args=["-Wall"], timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (ImportError, RuntimeError, SystemExit) as error:
        print("logic_bench: Icarus build failed: %s (see %s)" % (error, folder / "build.log"),
              file=sys.stderr)
        return 1

    checks = cases = failures = unknown = 0
    misses = []
    try:
        for name, module, testcase in RUNS:
            for record in simulate(runner, build, folder, name, module, testcase):
                checks += record["checks"]
                cases += len(record["cases"])
                failures += len(record["misses"])
                unknown += record["unknown_outputs"]
                misses += [(name, miss) for miss in record["misses"]]
                for sample in record["unknown_samples"][:UNKNOWN_PRINTED]:
                    print("unknown output in %s at %s ns: %s" % (name, sample["time_ns"],
                                                                 sample["outputs"]))
                for note in record["notes"]:
                    print(note)
                print("%-20s %-26s %4d cases %5d checks %3d misses %3d unknown" % (
                    name, record["test"], len(record["cases"]), record["checks"],
                    len(record["misses"]), record["unknown_outputs"]))
    except BenchError as error:
        print("logic_bench: %s" % error, file=sys.stderr)
        return 1

    for name, miss in misses:
        print("miss %s: %s: %s %s" % (name, miss["case"], miss["check"], miss["detail"]))
    print("cases = %d" % cases)
    print("checks = %d" % checks)
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
