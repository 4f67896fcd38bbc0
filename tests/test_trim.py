import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from osalna.trim import I0, TEST_RATIO, TrimError, read_itest, round_half_away, trim_code

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def itest_for(ratio):
    """itest at which the replica reads ratio times I0."""
    return ratio * I0 / TEST_RATIO


def load_readings():
    with open(CASES / "trim_readings.csv", newline="") as handle:
        return [
            (float(row["reading_over_i0"]), int(row["code"]), bool(int(row["reject"])))
            for row in csv.DictReader(handle)
        ]


# CODE TABLE

@pytest.mark.parametrize("ratio, code, reject", load_readings())
def test_code_table(ratio, code, reject):
    result = trim_code(itest_for(ratio))
    assert (result.code, result.reject) == (code, reject)


def test_target_reading_gives_mid_code():
    result = trim_code(itest_for(1.0))
    assert result == trim_code(str(itest_for(1.0)))
    assert result.code == 16 and not result.reject
    assert result.raw == pytest.approx(16.0, abs=1e-12)


def test_low_reading_raises_code_and_high_lowers_it():
    assert trim_code(itest_for(0.95)).code > 16 > trim_code(itest_for(1.05)).code


def test_string_reading():
    result = trim_code("1.09e-4")
    assert result.code == 16
    assert result.raw == pytest.approx(64 * I0 / (8 * 1.09e-4) - 48)


# ROUNDING

def test_round_half_away_from_zero():
    assert [round_half_away(x) for x in (16.5, 2.5, 16.49, -0.5, -0.49, 31.5)] == [17, 3, 16, -1, 0, 32]


def test_exact_half_rounds_up():
    result = trim_code(64 * I0 / (TEST_RATIO * 64.5))
    assert result.raw == 16.5
    assert result.code == 17


# BAD READINGS

@pytest.mark.parametrize("reading", [None, "", "   ", "nan", math.nan, math.inf, "-inf", -1e-4, 0.0, "0", "1.09e-4A", "abc", True, [1e-4]])
def test_bad_reading_fails(reading):
    with pytest.raises(TrimError):
        trim_code(reading)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# LOG READING

def test_read_itest_from_file_and_text():
    path = CASES / "itest_code16_log.txt"
    assert read_itest(path) == pytest.approx(1.09375e-4)
    assert read_itest(str(path)) == pytest.approx(1.09375e-4)
    assert read_itest(path.read_text()) == pytest.approx(1.09375e-4)
    assert trim_code(read_itest(path)).code == 16


def test_read_itest_last_line_counts():
    assert read_itest("itest_code16 = 1e-4\nitest_code16 = 2e-4\n") == 2e-4


@pytest.mark.parametrize("text", [
    "iref_code16 = 8.75e-4\nNote: no itest here\n",
    "itest_code16 = \n",
    "itest_code16 = 1.0e-4.5\n",
    "itest_code16 = nan\n",
])
def test_read_itest_bad_log_fails(text):
    with pytest.raises(TrimError):
        read_itest(text)


def test_read_itest_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        read_itest(tmp_path / "absent.log")


# COMMAND LINE

def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "osalna.trim", *args],
        capture_output=True, text=True, cwd=ROOT, timeout=60,
    )


def test_cli_prints_code_and_reject():
    done = run_cli(repr(itest_for(0.80)))
    assert done.returncode == 1
    assert done.stdout.split("\n")[:2] == ["code = 31", "trim_reject = 1"]

    done = run_cli(str(CASES / "itest_code16_log.txt"))
    assert done.returncode == 0
    assert "code = 16" in done.stdout and "trim_reject = 0" in done.stdout


@pytest.mark.parametrize("args", [("nan",), ("",), ("-1e-4",), ()])
def test_cli_fails_with_exit_2(args):
    done = run_cli(*args)
    assert done.returncode == 2
    assert "code =" not in done.stdout


def test_cli_trims_a_production_reading():
    done = run_cli("114e-6")
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["code = 13", "trim_reject = 0"]


def test_cli_rejects_microamperes_typed_as_amperes():
    done = run_cli("114")
    assert done.returncode == 1
    assert done.stdout.split("\n")[:2] == ["code = 0", "trim_reject = 1"]


@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_cli_help_gives_the_unit(flag):
    done = run_cli(flag)
    assert done.returncode == 0
    assert done.stdout.startswith("usage: python3 -m osalna.trim")
    assert "amperes" in done.stdout and "Exit status" in done.stdout
    assert "code =" not in done.stdout


def test_cli_exit_statuses_differ():
    statuses = {run_cli(reading).returncode for reading in ("114e-6", "114", "nan")}
    assert statuses == {0, 1, 2}

