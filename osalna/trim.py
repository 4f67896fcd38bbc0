import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

I0 = 875e-6  # A, replica current at 300.15 K
CODES = 32
FIXED_UNITS = 48
TEST_RATIO = 8  # itest is iref / 8
TEST_CODE = 16

_ITEST_LINE = re.compile(r"^\s*itest_code16\s*=\s*(\S*)", re.MULTILINE)


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    reject: bool
    raw: float  # unrounded code


def round_half_away(value):
    """Round to the nearest integer, halves away from zero."""
    if value >= 0:
        return int(math.floor(value + 0.5))
    return -int(math.floor(-value + 0.5))


def parse_reading(reading):
    """Return itest in amperes from a float or a string, or raise TrimError."""
    if reading is None:
        raise TrimError("itest reading is missing")
    if isinstance(reading, bool):
        raise TrimError(f"itest reading {reading!r} is not a number")
    if isinstance(reading, str):
        text = reading.strip()
        if not text:
            raise TrimError("itest reading is empty")
        try:
            value = float(text)
        except ValueError:
            raise TrimError(f"itest reading {reading!r} is not a number") from None
    else:
        try:
            value = float(reading)
        except (TypeError, ValueError):
            raise TrimError(f"itest reading {reading!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"itest reading {reading!r} is not finite")
    if value <= 0.0:
        raise TrimError(f"itest reading {reading!r} is not positive")
    return value


def trim_code(reading):
    """Code for an itest reading taken at code 16; a reading out of range is a reject."""
    itest = parse_reading(reading)
    units = FIXED_UNITS + TEST_CODE
    raw = units * I0 / (TEST_RATIO * itest) - FIXED_UNITS
    code = round_half_away(raw)
    if code < 0:
        return TrimResult(code=0, reject=True, raw=raw)
    if code > CODES - 1:
        return TrimResult(code=CODES - 1, reject=True, raw=raw)
    return TrimResult(code=code, reject=False, raw=raw)


def read_itest(path_or_text):
    """itest_code16 from an ngspice log file or its text; the last such line counts."""
    if isinstance(path_or_text, Path):
        text = _read_log(path_or_text)
    elif isinstance(path_or_text, str):
        looks_like_path = "\n" not in path_or_text and "=" not in path_or_text
        text = _read_log(Path(path_or_text)) if looks_like_path else path_or_text
    else:
        raise TrimError(f"cannot read itest from {type(path_or_text).__name__}")

    matches = _ITEST_LINE.findall(text)
    if not matches:
        raise TrimError("no itest_code16 line in the log")
    return parse_reading(matches[-1])


def _read_log(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise TrimError(f"cannot read log {path}: {error.strerror}") from None


USAGE = """usage: python3 -m osalna.trim READING|LOGFILE

READING is itest at code 16 in amperes (114e-6 for 114 uA), read at 27 C and 1.5 V
with the pin held at 0.4 V. LOGFILE is an ngspice log with an itest_code16 line.
Prints the code and trim_reject. Exit status: 0 trimmed, 1 rejected (the reading
lies outside the trim range and the nearest end code is printed), 2 reading refused."""

EXIT_TRIMMED = 0
EXIT_REJECTED = 1
EXIT_REFUSED = 2


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) == 1 and args[0] in ("-h", "--help"):
        print(USAGE)
        return EXIT_TRIMMED
    if len(args) != 1:
        print(USAGE, file=sys.stderr)
        return EXIT_REFUSED

    argument = args[0]
    try:
        if Path(argument).is_file():
            result = trim_code(read_itest(Path(argument)))
        else:
            result = trim_code(argument)
    except TrimError as error:
        print(f"trim error: {error}", file=sys.stderr)
        return EXIT_REFUSED

    print(f"code = {result.code}")
    print(f"trim_reject = {int(result.reject)}")
    return EXIT_REJECTED if result.reject else EXIT_TRIMMED

if __name__ == "__main__":
    sys.exit(main())
