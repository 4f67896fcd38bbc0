#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna.bench import check_draw, corner_ibei, emit, main, trim_sample  # noqa: E402


def bench_tid(run):
    trim_sample(run)
    # The kit's corners set vbic_ibei themselves (1.33 slow, 0.67 fast), so five times
    # the base current is five times the corner's own value.
    ibei = corner_ibei(run)
    print(f"ibei_corner = {ibei:g}")
    figures = run.deck("tid", ibei_after=5 * ibei)
    check_draw(run, figures)
    before, after = figures["iq1_before"], figures["iq1_after"]
    emit("current_shift_pct", abs(after / before - 1) * 100)
    emit("s21_shift_db", abs(figures["s21_after_db"] - figures["s21_before_db"]))
    emit("s21_after_db", figures["s21_after_db"])


if __name__ == "__main__":
    sys.exit(main(bench_tid))
