#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import bias  # noqa: E402
from osalna.bench import (EN_EDGE_US, EN_FALL_US, EN_WAKE_WINDOW_US, SimulationError, check_draw,  # noqa: E402
                          emit, en_edges, main, rising, trim_sample)

# Outside CI, for the crossings runs: en toggled with 1 us pulses, en rising halfway
# up a 1 us supply ramp, and a code 8 steps away applied while powered down.
MODE_PULSE_US = 1.0
MODE_PULSES = 4
MODE_RAMP_US = 1.0
MODE_EN_RISE_US = 0.5
MODE_RETRIM_STEP = 8
MODE_RETRIM_EDGES_US = (2.0, 8.0)
MODE_RETRIM_AT_US = 5.0


def bench_modes(run):
    trim_sample(run)
    reference = run.deck("q1_op")["q1_ma"] * 1e-3
    emit("q1_op_ma", reference * 1e3)

    def judge(case, start_us, stop_us, target, record="modes.txt"):
        wave = rising(run.data(record, 3))
        time, iq1 = wave[:, 0], wave[:, 1]
        if time[-1] < stop_us * 1e-6 * (1 - 1e-6):
            raise SimulationError(f"{case}: the record ends at {time[-1]:g} s, before {stop_us} us")
        emit(f"{case}_settle_us", bias.settle_time(time, iq1, target, start_us * 1e-6, band=0.02) * 1e6)
        emit(f"{case}_q1_pct", abs(iq1[-1] / target - 1) * 100)

    # Pulses
    edges = [EN_FALL_US + k * MODE_PULSE_US for k in range(2 * MODE_PULSES)]
    (run.folder / "en_edges.inc").write_text(en_edges(edges) + "\n")
    stop = edges[-1] + EN_WAKE_WINDOW_US
    figures = run.deck("wakeup", tag="modes_pulses", tstop=f"{stop}u")
    check_draw(run, figures)
    judge("pulses", edges[-1] + EN_EDGE_US / 2, stop, reference, record="wakeup.txt")

    # Ramp
    (run.folder / "en_edges.inc").write_text(en_edges([MODE_EN_RISE_US], start_high=False) + "\n")
    stop = MODE_RAMP_US + EN_WAKE_WINDOW_US
    figures = run.deck("modes_ramp", tramp=f"{MODE_RAMP_US}u", tstop=f"{stop}u")
    check_draw(run, figures)
    judge("ramp", MODE_RAMP_US, stop, reference)

    # Code changed in power-down
    code = run.code + MODE_RETRIM_STEP if run.code < 16 else run.code - MODE_RETRIM_STEP
    emit("retrim_code", code)
    target = run.deck("q1_op", tag="q1_op_retrim", **run.bits(code))["q1_ma"] * 1e-3
    emit("q1_op_retrim_ma", target * 1e3)
    (run.folder / "en_edges.inc").write_text(en_edges(MODE_RETRIM_EDGES_US) + "\n")
    (run.folder / "retrim_stop.inc").write_text(f"stop when time > {MODE_RETRIM_AT_US * 1e-6:g}\n")
    (run.folder / "retrim.inc").write_text("".join(f"alter et{bit} gain={value}\n"
                                                   for bit, value in enumerate(run.bits(code).values())))
    stop = MODE_RETRIM_EDGES_US[1] + EN_WAKE_WINDOW_US
    figures = run.deck("modes_retrim", pauses=1, tstop=f"{stop}u")
    check_draw(run, figures)
    judge("retrim", MODE_RETRIM_EDGES_US[1] + EN_EDGE_US / 2, stop, target)


if __name__ == "__main__":
    sys.exit(main(bench_modes))
