#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import bias, trim  # noqa: E402
from osalna.bench import emit, main  # noqa: E402


def bench_core(run):
    """The drawn core alone: its reference at code 16 against I0 x T/300.15 K."""
    figures = run.deck("core")
    reading = figures["itest_code16"]
    emit("itest_code16_ua", reading * 1e6)
    emit("iref_ratio", trim.TEST_RATIO * reading / float(bias.ptat_target(run.temp)))


if __name__ == "__main__":
    sys.exit(main(bench_core))
