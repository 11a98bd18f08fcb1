# =============================================================================
# test_rtl.py          Smoke tests of the conversion logic
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run(command, timeout=120):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


@pytest.fixture(scope="module")
def built():
    result = run(["make", "-f", "rtl/rtl.mk", "rtl",
                  "build/rtl/riotherm_logic_smoke.vvp"])
    assert result.returncode == 0, result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Icarus bench
# -----------------------------------------------------------------------------

def test_logic_smoke(built):
    result = run(["vvp", "-n", str(BUILD / "riotherm_logic_smoke.vvp")])
    output = result.stdout + result.stderr
    values = figures(output)
    assert "FAIL" not in output, output
    assert result.returncode == 0, output
    assert int(values["failures"]) == 0
    assert int(values["unknown_outputs"]) == 0
    assert int(values["checks"]) >= 70


# -----------------------------------------------------------------------------
# ngspice d_cosim deck
# -----------------------------------------------------------------------------

def test_cosim_smoke(built):
    result = run(["ngspice", "-b", "tests/rtl/cosim_smoke.sp"])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    values = figures(output)

    # 4 MHz ring, 32-cycle window: raw 128, one count of phase either way
    count = float(values["count"])
    assert count in (1016.0, 1024.0, 1032.0), output
    slope, offset = 14895, -6583
    reading = offset / 32 + slope * count / 65536
    assert float(values["temp_code"]) == pytest.approx(
        int((reading * 8 + 0.5) // 1))
    assert float(values["shdn"]) == 0.0
    assert float(values["fault"]) == 0.0
    assert float(values["unknown_outputs"]) == 0.0

    # remote_on tied low: the local ring runs throughout
    assert float(values["run_local_low"]) == 1.0
    assert float(values["run_remote_high"]) == 0.0
    assert float(values["channel_high"]) == 0.0

    # Reset at 2.2 us, then 40 + 1 + 32 cycles and STOP, COMPUTE
    first = float(values["first_eoc"])
    second = float(values["second_eoc"])
    assert 70e-6 < first < 100e-6
    assert 35e-6 < second - first < 45e-6


# -----------------------------------------------------------------------------
# Arithmetic harness
# -----------------------------------------------------------------------------

def test_arithmetic_harness(built, tmp_path):
    readings = tmp_path / "readings.txt"
    results = tmp_path / "results.txt"
    readings.write_text("# count slope offset trip release\n"
                        "70 -15906 8768 125 100\n"
                        "100 -15906 8768 125 100\n"
                        "1024 14895 -6583 125 100\n"
                        "600 16384 -1280 125 100\n"
                        "56 16384 -1280 125 100\n")
    result = run(["vvp", "-n", str(BUILD / "arithmetic_harness.vvp"),
                  f"+input={readings}", f"+output={results}"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert results.read_text().split("\n")[:5] == [
        "70 2047 1 1",
        "100 1998 1 1",
        "1024 216 0 0",
        "600 880 0 0",
        "56 -208 1 1",
    ]


@pytest.mark.parametrize("text", ["70 -15906 8768 125\n",
                                  "70 -15906 8768 125 1x\n",
                                  "9000 0 0 0 0\n",
                                  ""])
def test_arithmetic_harness_rejects(built, tmp_path, text):
    readings = tmp_path / "readings.txt"
    readings.write_text(text)
    result = run(["vvp", "-n", str(BUILD / "arithmetic_harness.vvp"),
                  f"+input={readings}", f"+output={tmp_path / 'out.txt'}"])
    assert result.returncode != 0
