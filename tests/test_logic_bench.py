# =============================================================================
# test_logic_bench.py  Result reading and case helpers of the logic bench
# =============================================================================

import json
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

import directed_cases                                           # noqa: E402
import logic_bench                                              # noqa: E402
import random_cases                                             # noqa: E402
from harness import model                                       # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="thresholds" classname="directed_cases"/>
<testcase name="l1_range_edges" classname="directed_cases"><failure message="x"/></testcase>
</testsuite></testsuites>
"""

RECORD = {"test": "thresholds", "cases": ["a", "b"], "checks": 12,
          "misses": [{"case": "a", "check": "shdn", "detail": ""}],
          "unknown_outputs": 0, "unknown_samples": [], "notes": []}


# -----------------------------------------------------------------------------
# Results file
# -----------------------------------------------------------------------------

def test_results_read(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic_bench.tests_run(path) == {"thresholds": True, "l1_range_edges": False}


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite", "<testsuites/>"])
def test_results_refused(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tests_run(path)


# -----------------------------------------------------------------------------
# Test records
# -----------------------------------------------------------------------------

def test_record_read(tmp_path):
    path = tmp_path / "thresholds.json"
    path.write_text(json.dumps(RECORD))
    record = logic_bench.read_record(path)
    assert record["checks"] == 12 and len(record["misses"]) == 1


@pytest.mark.parametrize("change", ["missing", "garbled", "no_checks", "checks_text"])
def test_record_refused(tmp_path, change):
    path = tmp_path / "thresholds.json"
    record = dict(RECORD)
    if change == "no_checks":
        del record["checks"]
    if change == "checks_text":
        record["checks"] = "12"
    if change == "garbled":
        path.write_text(json.dumps(record)[:-5])
    elif change != "missing":
        path.write_text(json.dumps(record))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_record(path)


# -----------------------------------------------------------------------------
# Case helpers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("wide", [100 * 2 ** 16 + 4096, 100 * 2 ** 16 + 4095,
                                  -10 * 2 ** 16 - 4097, 200 * 2 ** 16 + 1,
                                  round(-64.002 * 2 ** 16)])
def test_line_through(wide):
    trim = directed_cases.line_through(1001, wide, 16384 if wide > 0 else -16384)
    assert model.wide(1001, trim["slope"], trim["offset"]) == wide


def test_line_through_refused():
    with pytest.raises(ValueError):
        directed_cases.line_through(1000, 4095, 16384)


def test_random_draws_fit_the_ports():
    first = [random_cases.draw(random.Random(random_cases.SEED)) for _ in range(2)]
    assert first[0] == first[1]
    rng = random.Random(random_cases.SEED)
    for _ in range(random_cases.CONVERSIONS):
        pins = random_cases.draw(rng)
        model.check_code(pins["slope"], model.SLOPE_BITS)
        model.check_code(pins["offset"], model.OFFSET_BITS)
        model.check_code(pins["trip"], model.THRESHOLD_BITS)
        model.check_code(pins["release"], model.THRESHOLD_BITS)
        assert 0 <= pins["raw"] <= (8191 if pins["window_long"] else 1100)
