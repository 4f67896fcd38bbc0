#!/usr/bin/env python3
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from osalna import bias, extract, loop, model, package, rf, spice, trim  # noqa: E402

BENCHES = ROOT / "benches"
LEVELS = ["cells/coils.spice", "cells/osalna_core.spice", "cells/osalna.spice"]
CORE = "osalna_core"
HELPER_FINGERS = 16
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
RAMPS_US = (1.0, 100.0)
SETTLE_WINDOW_US = 40.0
BAND_HZ = (5.725e9, 5.875e9)
IREF_PINS_V = (0.3, 0.4, 0.5, 0.6)
IREF_SUPPLIES_V = (1.35, 1.5, 1.65)
IREF_TEMPS_C = (-40.0, 27.0, 85.0)
F0_HZ = 5.8e9
MODEL_OSDI = ROOT / "build/model/hbt_ss.osdi"
MODEL_GROUPS = {"q1": 16, "q2": 8, "q4": 8, "q5": 16}
MODEL_BLOCKS = ("osalna", "osalna_core", "lna_stage", "bias_dist", "ef_buffer")
PORT_NETS = ("rfin", "rfout", "trim0", "trim1", "trim2", "trim3", "trim4", "en", "itest", "vdd", "vss", "vsse", "vsso")


# A failed ngspice run and a bench's own failed check are reported alike.
SimulationError = spice.NgspiceError


# RUN CONTEXT

class Run:
    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"run.py: {missing} is not set; run the bench through signoff")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = self.netlist.read_text()
        self.code = 16
        self._write_spiceinit()
        self._write_probes()

    def _write_spiceinit(self, extra=()):
        osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        spice.write_spiceinit(self.folder, [osdi / name for name in KIT_OSDI] + list(extra))

    @property
    def extracted(self):
        """True where the netlist holds the core as one flat, extracted subcircuit."""
        return has_subckt(self.netlist_text, CORE) and not has_subckt(self.netlist_text, "lna_stage")

    @property
    def macro_text(self):
        """The netlist and the level files that it does not define, as one text."""
        return "\n".join([self.netlist_text] + [(ROOT / level).read_text() for level in self.levels])

    @property
    def levels(self):
        """The level files that the netlist does not define already."""
        return [level for level in LEVELS if not has_subckt(self.netlist_text, pathlib.Path(level).stem)]

    def _write_probes(self):
        """Sum the collector currents of Q1 and of the replica from the kit's device vectors."""
        if not (has_subckt(self.netlist_text, CORE) or has_subckt(self.netlist_text, "lna_stage")):
            return
        q1, replica = core_transistors(self.netlist_text, self.extracted)
        q1_vectors = [f"@q.xdut.xcore.{path}.qnpn13g2[ic]" for path in q1]
        replica_vectors = [f"@q.xdut.xcore.{path}.qnpn13g2[ic]" for path in replica]
        probes = [f"let iq1 = {' + '.join(q1_vectors)}", f"let iref = {' + '.join(replica_vectors)}"]
        (self.folder / "probes.inc").write_text("\n".join(probes) + "\n")
        saves = ["save " + " ".join(q1_vectors + replica_vectors) + " i(vsupply)"]
        (self.folder / "saves.inc").write_text("\n".join(saves) + "\n")

    def bits(self, code):
        return {f"b{bit}": (code >> bit) & 1 for bit in range(5)}

    def deck(self, name, tag=None, netlist=None, replace=None, levels=None, pauses=0, **params):
        """Write one deck with the run's header, cells and parameters, run it, return its figures.

        replace maps tokens of the deck's body to the text that stands for them in this run,
        and levels, where given, replaces the level files. pauses counts the stops that the
        deck sets on purpose.
        """
        values = dict(vsup=self.vdd, tcorner=self.temp, vtest=0.4, rtest=1e9, **self.bits(self.code))
        values.update(params)
        body = (BENCHES / f"{name}.sp").read_text().splitlines()
        title, body = body[0], body[1:]
        lines = [title, f".include {self.header}", f".include {netlist or self.netlist}"]
        lines += [f".include {ROOT / level}" for level in (self.levels if levels is None else levels)]
        lines.append(f".include {kit_models() / 'sg13g2_esd.lib'}")
        lines += [f".param {key}={value}" for key, value in values.items()]
        lines += [f".csparam {key}={{{key}}}" for key in values]
        for line in body:
            for token, text in (replace or {}).items():
                line = line.replace(token, text)
            match = re.match(r"\s*\.include\s+(\S+)\s*$", line)
            if match and not match.group(1).startswith("/"):
                local = BENCHES / match.group(1)
                line = f".include {local if local.exists() else self.folder / match.group(1)}"
            lines.append(line)
        stem = tag or name
        deck = self.folder / f"{stem}.cir"
        deck.write_text("\n".join(lines) + "\n")
        text = spice.run_deck(deck, self.folder, pauses)
        return spice.read_figures(text)

    def data(self, name, columns, complex_values=False):
        return spice.load_wrdata(self.folder / name, columns, complex_values)


def kit_models():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"


def has_subckt(netlist, name):
    return re.search(rf"^\.subckt\s+{name}\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


def subckt_body(netlist, subckt):
    try:
        return spice.subckt_body(netlist, subckt)
    except ValueError as missing:
        raise SystemExit(f"run.py: {missing}") from None


def device_paths(netlist, subckt, model, terminal, node):
    """Instance names in one subcircuit whose given terminal sits on the given node."""
    text = re.sub(r"\n\+", " ", subckt_body(netlist, subckt))
    names = []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if nodes and nodes[-1].lower() == model.lower() and nodes[terminal].lower() == node:
            names.append(fields[0].lower())
    return names


def core_transistors(netlist, extracted):
    """Paths below the core of Q1's 16 and the replica's 4 npn13G2 instances.

    In the schematic they sit in lna_stage and bias_dist. The extracted core is one flat
    subcircuit, in which Q1 is every npn13G2 with its base on b1 and the replica every
    npn13G2 with its collector on iref.
    """
    if extracted:
        q1 = device_paths(netlist, CORE, "npn13G2", terminal=1, node="b1")
        replica = device_paths(netlist, CORE, "npn13G2", terminal=0, node="iref")
    else:
        q1 = ["xlna." + name for name in device_paths(netlist, "lna_stage", "npn13G2", terminal=1, node="b1")]
        replica = ["xbias." + name for name in device_paths(netlist, "bias_dist", "npn13G2", terminal=0,
                                                             node="iref")]
    if len(q1) != 16 or len(replica) != 4:
        raise SystemExit(f"run.py: found {len(q1)} Q1 and {len(replica)} replica instances, expected 16 and 4")
    return q1, replica


def emit(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


# TRIM

def trim_sample(run):
    figures = run.deck("trim", vsup=1.5, tcorner=27, vtest=0.4, rtest=1e-3, **run.bits(16))
    reading = figures["itest_code16"]
    result = trim.trim_code(reading)
    run.code = result.code
    run.reading = reading
    emit("itest_code16_ua", reading * 1e6)
    print(f"trim_code = {result.code}")
    print(f"trim_reject = {int(result.reject)}")
    return result


def rising(wave):
    """A transient record without the points that repeat the time before them.

    wrdata prints nine digits, so where the solver takes steps of a few attoseconds
    several points print the same time.
    """
    keep = np.concatenate([[True], np.diff(wave[:, 0]) > 0])
    return wave[keep]


def check_draw(run, figures, name="draw_drift_ppm"):
    """The measurement deck read itest at code 16 again; a different draw gives a different reading.

    Another draw moves itest by several percent (the pair alone has 2.75% sigma), while the
    same draw repeats it to within the solver's tolerance, which was under 10 ppm at the
    default tolerances and under 100 ppm in the power-down decks.
    """
    again = figures["itest_check"]
    drift = abs(again / run.reading - 1)
    emit(name, drift * 1e6)
    if drift > 1e-3:
        raise SimulationError(f"the measurement saw another mismatch draw (itest {run.reading} then {again})")


# BENCHES

REJECTION_BAND_HZ = (0.5e9, 2.5e9)


def bench_rf(run):
    trim_sample(run)
    figures = run.deck("rf")
    check_draw(run, figures)
    iq1 = figures["q1_ma"] * 1e-3
    emit("q1_ma", iq1 * 1e3)
    emit("q1_err_pct", abs(iq1 / (4 * float(bias.ptat_target(run.temp))) - 1) * 100)
    emit("q1_over_replica", figures["q1_over_replica"])
    emit("supply_ma", figures["supply_ma"])

    wide = two_port(run.data("sp_wide.txt", 5, complex_values=True))
    band = two_port(run.data("sp_band.txt", 5, complex_values=True))
    freq, s = wide
    emit("s21_db", float(rf.value_at(freq, rf.db20(s[:, 1, 0]), F0_HZ)))
    emit("rejection_db", rf.rejection_db(freq, rf.db20(s[:, 1, 0]), F0_HZ, *REJECTION_BAND_HZ))
    emit("s11_band_db", float(rf.band_worst_max(band[0], rf.db20(band[1][:, 0, 0]), *BAND_HZ)))
    emit("s22_db", float(rf.value_at(freq, rf.db20(s[:, 1, 1]), F0_HZ)))
    emit("s12_db", float(rf.value_at(freq, rf.db20(s[:, 0, 1]), F0_HZ)))
    emit("k_min", float(np.min(rf.rollett_k(s))))
    emit("mu_min", float(np.min(rf.mu(s))))

    check_draw(run, run.deck("rf_noise"), "noise_draw_drift_ppm")
    gain = run.data("gain.txt", 2)
    noise = run.data("noise.txt", 2)
    nf = rf.noise_figure_db(noise[:, 1] ** 2, gain[:, 1])
    emit("nf_db", float(np.interp(F0_HZ, noise[:, 0], nf)))


def two_port(table):
    """S11, S21, S12, S22 columns as the rf deck writes them, as (freq, s[n, 2, 2])."""
    freq = table[:, 0].real
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = table[:, 1:].T
    return freq, s


# PACKAGE BOX

PACKAGE_SWEEP = ("sp lin 391 0.5g 20g", 391, 0.5e9, 20e9)  # the rf deck's wide grid


def package_runs(run, cases, tag):
    """S-parameters of every package case from one ngspice run, as (freq, [s of each case]).

    The deck alters the package elements between its sp analyses, so the netlist is read
    once and the draw is checked once for every case.
    """
    command, points, start, stop = PACKAGE_SWEEP
    names = [f"{tag}_{index:02d}.txt" for index in range(len(cases))]
    lines = []
    for case, name in zip(cases, names):
        (run.folder / name).unlink(missing_ok=True)
        lines.append(f"* {package.describe(case)}")
        lines += package.alter_lines(case)
        lines += [command, f"wrdata {name} S_1_1 S_2_1 S_1_2 S_2_2", "destroy $curplot"]
    (run.folder / "package_cases.inc").write_text("\n".join(lines) + "\n")
    check_draw(run, run.deck("package", tag=tag))

    spectra = []
    for name in names:
        freq, s = two_port(run.data(name, 5, complex_values=True))
        if freq.size != points or not np.allclose([freq[0], freq[-1]], [start, stop]):
            raise SimulationError(f"{name} holds {freq.size} points from {freq[0]:g} to {freq[-1]:g} Hz, "
                                  f"expected {points} from {start:g} to {stop:g}")
        spectra.append(s)
    return freq, spectra


def write_package_table(run, name, cases, freq, spectra):
    rows = []
    for case, s in zip(cases, spectra):
        k, _, at = package.least_k(freq, [s])
        rows.append([case[path] for path in package.PATHS]
                    + [k, at / 1e9, rf.value_at(freq, rf.db20(s[:, 1, 0]), F0_HZ)])
    header = [f"{path}_factor" for path in package.PATHS] + ["k_least", "k_least_ghz", "s21_db"]
    np.savetxt(run.folder / name, rows, fmt="%.4g", header=" ".join(header))


def bench_package(run):
    trim_sample(run)
    cases = package.box_corners()
    freq, spectra = package_runs(run, cases, "package_box")
    write_package_table(run, "package_box.txt", cases, freq, spectra)
    k, index, at = package.least_k(freq, spectra)
    emit("k_package", k)
    emit("k_package_ghz", at / 1e9)
    for path, factor in cases[index].items():
        print(f"k_package_{path} = {factor:g}")
    print(f"* least K with {package.describe(cases[index])}, at {at / 1e9:.4g} GHz")


def bench_package_sweep(run):
    trim_sample(run)
    cases = package.path_sweep()
    freq, spectra = package_runs(run, cases, "package_sweep")
    write_package_table(run, "package_sweep.txt", cases, freq, spectra)
    for case, s in zip(cases, spectra):
        tag = package.sweep_tag(case)
        emit(f"k_{tag}", package.least_k(freq, [s])[0])
        emit(f"s21_{tag}_db", rf.value_at(freq, rf.db20(s[:, 1, 0]), F0_HZ))


def bench_iref(run):
    trim_sample(run)
    figures = run.deck("iref")
    check_draw(run, figures)

    code16 = run.data("code16.txt", 3).real
    pins = {round(row[0], 2): row for row in code16}
    if set(pins) != set(IREF_PINS_V):
        raise SimulationError(f"the pin sweep gave {sorted(pins)}, expected {IREF_PINS_V}")
    held = pins[0.4]
    emit("itest_over_iref", held[1] / held[2])
    emit("untrimmed_pct", (trim.TEST_RATIO * held[1] / trim.I0 - 1) * 100)
    codes = {trim.trim_code(pins[pin][1]).code for pin in (0.3, 0.4, 0.6)}
    print(f"pin_code_spread = {max(codes) - min(codes)}")

    grid = iref_grid(run.data("grid.txt", 2).real)
    error, index = bias.worst_error(grid[:, 1], grid[:, 2])
    emit("err_pct", error * 100)
    worst = grid[index]
    print(f"err_worst_vdd = {worst[0]:.3g}")
    print(f"err_worst_temp = {worst[1]:.3g}")


def iref_grid(sweep):
    """(supply, temperature, iref) rows from one supply sweep at each temperature in turn."""
    rows = len(IREF_SUPPLIES_V) * len(IREF_TEMPS_C)
    if sweep.shape != (rows, 2):
        raise SimulationError(f"the supply and temperature sweep gave {sweep.shape[0]} points, expected {rows}")
    temps = np.repeat(IREF_TEMPS_C, len(IREF_SUPPLIES_V))
    if not np.allclose(sweep[:, 0], np.tile(IREF_SUPPLIES_V, len(IREF_TEMPS_C))):
        raise SimulationError(f"the supply sweep ran {sweep[:, 0]}, not {IREF_SUPPLIES_V} at each temperature")
    return np.column_stack([sweep[:, 0], temps, sweep[:, 1]])


def bench_startup(run):
    trim_sample(run)
    settle, q1_settle = [], []
    power = None
    for ramp in RAMPS_US:
        stop = ramp + SETTLE_WINDOW_US
        tag = f"startup_{ramp:g}us"
        figures = run.deck("startup", tag=tag, tramp=f"{ramp}u", tstop=f"{stop}u")
        check_draw(run, figures, f"draw_drift_{ramp:g}us_ramp_ppm")
        wave = rising(run.data("startup.txt", 4))
        time, iref, supply, iq1 = wave[:, 0], wave[:, 1], -wave[:, 2], wave[:, 3]
        target = float(bias.ptat_target(run.temp))
        settle.append(bias.settle_time(time, iref, target, ramp * 1e-6) * 1e6)
        emit(f"t_settle_{ramp:g}us_ramp_us", settle[-1])

        # Q1 to 2% of its final current, the wake-up bench's measure
        q1_settle.append(bias.settle_time(time, iq1, float(iq1[-1]), ramp * 1e-6, band=0.02) * 1e6)
        emit(f"q1_settle_{ramp:g}us_ramp_us", q1_settle[-1])
        if ramp == RAMPS_US[0]:
            tail = time > time[-1] - 2e-6
            power = run.vdd * float(np.mean(supply[tail])) * 1e3
    emit("t_settle_us", max(settle))
    emit("q1_settle_us", max(q1_settle))
    emit("p_mw", power)


# POWER-DOWN
# en falls at 2 us and rises after 10 us of power-down; 15 us then covers the wake-up
# budget three times over.
EN_FALL_US = 2.0
EN_LOW_US = 10.0
EN_WAKE_WINDOW_US = 15.0
EN_EDGE_US = 0.01
STRESS_EN_EDGES_US = (8.0, 14.0)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
OFF_WINDOW_US = 1.0


def power_down_op(run, name, **params):
    """Run an operating-point deck with en low; one that fell back to a transient fails."""
    figures = run.deck(name, **params)
    if TRANSIENT_OP.search((run.folder / f"{name}.log").read_text()):
        raise SimulationError(f"{name}: the power-down operating point did not converge and fell back to a transient")
    return figures


def bench_stress(run):
    trim_sample(run)
    devices = spice.flatten_lv_devices(run.macro_text, "osalna", "xdut", port_nets={net: net for net in PORT_NETS})
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"})
    vectors = " ".join(f"v({node})" for node in nodes)
    (run.folder / "stress_saves.inc").write_text(f"save {vectors}\n")
    (run.folder / "stress_write.inc").write_text(f"wrdata stress.txt {vectors}\n")

    def worst_of(tag):
        wave = run.data("stress.txt", len(nodes) + 1)
        found = spice.max_terminal_voltage(devices, {node: wave[:, k + 1] for k, node in enumerate(nodes)})
        print(f"lv_max_{tag}_v = {found[0]:.4g}")
        return found + (tag,)

    # Power-up, then en low from 8 to 14 us
    (run.folder / "en_edges.inc").write_text(en_edges(STRESS_EN_EDGES_US) + "\n")
    found = []
    for code in (0, 16, 31):
        for held in (True, False):
            tag = f"stress_code{code}_{'held' if held else 'open'}"
            (run.folder / "stress.txt").unlink(missing_ok=True)
            run.deck("stress", tag=tag, rtest=1e-3 if held else 1e9, vtest=0.3, **run.bits(code))
            found.append(worst_of(tag))

    # Lasting power-down
    (run.folder / "stress.txt").unlink(missing_ok=True)
    power_down_op(run, "stress_off", rtest=1e9)
    found.append(worst_of("power_down"))

    worst = max(found, key=lambda item: item[0])
    emit("lv_max_v", worst[0])
    print(f"* worst lv device {worst[1]} between {worst[2][0]} and {worst[2][1]} in {worst[4]}")


def en_edges(times_us, start_high=True):
    """An alter line that gives en's control source 10 ns edges at the given times, in us."""
    points, level = [(0.0, start_high)], start_high
    for at in times_us:
        points += [(at * 1e-6, level), ((at + EN_EDGE_US) * 1e-6, not level)]
        level = not level
    pairs = " ".join(f"{time:.9g} {int(high)}" for time, high in points)
    return f"alter @ven_ctl[pwl] = [ {pairs} ]"


def bench_wakeup(run):
    trim_sample(run)
    fall, rise = EN_FALL_US, EN_FALL_US + EN_LOW_US
    stop = rise + EN_WAKE_WINDOW_US
    (run.folder / "en_edges.inc").write_text(en_edges([fall, rise]) + "\n")
    figures = run.deck("wakeup", tstop=f"{stop}u")
    check_draw(run, figures)
    wave = rising(run.data("wakeup.txt", 3))
    time, iq1, supply = wave[:, 0], wave[:, 1], -wave[:, 2]
    before = float(np.interp((fall - 0.1) * 1e-6, time, iq1))
    off = (time > (rise - OFF_WINDOW_US) * 1e-6) & (time < rise * 1e-6)
    emit("q1_before_ma", before * 1e3)
    emit("off_current_ua", float(np.mean(supply[off])) * 1e6)
    emit("off_current_drift_ua", float(supply[off][-1] - supply[off][0]) * 1e6)
    low = time < rise * 1e-6
    emit("turnoff_us", bias.fall_time(time[low], iq1[low], (fall + EN_EDGE_US / 2) * 1e-6, 0.01 * before) * 1e6)
    emit("wakeup_us", bias.settle_time(time, iq1, before, (rise + EN_EDGE_US / 2) * 1e-6, band=0.02) * 1e6)
    emit("q1_after_pct", abs(iq1[-1] / before - 1) * 100)
    emit("off_current_lasting_ua", power_down_op(run, "off_op")["off_op_ua"])


# MODE CHANGES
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


def corner_ibei(run):
    """vbic_ibei of the run's hbt corner, read from the library section that the header calls."""
    call = re.search(r"^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)", run.header.read_text(), re.IGNORECASE | re.MULTILINE)
    if not call:
        raise SimulationError(f"{run.header} calls no cornerHBT.lib section")
    library, section = pathlib.Path(call.group(1)), call.group(2)
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library.read_text(),
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    value = body and re.search(r"^\.param\s+vbic_ibei\s*=\s*(\S+)\s*$", body.group(1), re.IGNORECASE | re.MULTILINE)
    if not value:
        raise SimulationError(f"no vbic_ibei in section {section} of {library}")
    return float(value.group(1))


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


def bench_helper(run):
    trim_sample(run)
    probed = run.folder / "cells_probed.spice"
    text, where = insert_loop_probe(run.netlist_text, run.extracted)
    probed.write_text(text)
    figures = run.deck("helper", netlist=probed, replace={"BREAK.": where})
    check_draw(run, figures)
    voltage = run.data("tian_voltage.txt", 2, complex_values=True)
    current = run.data("tian_current.txt", 2, complex_values=True)
    gain = loop.double_injection(voltage[:, 1], current[:, 1])
    emit("dc_loop_gain_db", float(rf.db20(gain[0])))
    emit("pm_deg", loop.phase_margin_deg(voltage[:, 0].real, gain))


def insert_loop_probe(netlist, extracted):
    """Break the replica loop at the helper's gate with a voltage and a current probe.

    In the schematic the helper is one device in bias_dist. In the extracted core every
    finger is a device of its own, so the probe goes in front of every finger's gate.
    Returns the probed netlist and the path of the subcircuit that holds the probe.
    """
    subckt, where = (CORE, "xdut.xcore.") if extracted else ("bias_dist", "xdut.xcore.xbias.")
    text = subckt_body(netlist, subckt)
    helpers = device_paths(netlist, subckt, "sg13_lv_pmos", terminal=1, node="iref")
    expected = HELPER_FINGERS if extracted else 1
    if len(helpers) != expected:
        raise SimulationError(f"expected {expected} lv PMOS with the gate on iref in {subckt}, found {helpers}")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in helpers:
            fields[2] = "tian_gate"
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            out += ["vtian iref tian_gate dc 0 ac 1", "itian 0 tian_gate dc 0 ac 0"]
        out.append(line)
    return netlist.replace(text, "\n".join(out)), where


def bench_iip3(run):
    trim_sample(run)
    # Tones 100 MHz apart on a 50 MHz grid give a coherent record of 20 ns. IIP3 has
    # settled 2 ns after the operating point, so the record starts there.
    spacing = 100e6
    f1, f2 = F0_HZ - spacing / 2, F0_HZ + spacing / 2
    pin = -30.0
    amp = source_emf(pin)
    resolution = spacing / 2
    figures = run.deck("iip3", tag="two_tone", amp1=amp, amp2=amp, f1=f1, f2=f2,
                       tstop=f"{2 + 1e9 / resolution:g}n")
    check_draw(run, figures)
    wave = run.data("output.txt", 2)
    emit("iip3_dbm", rf.iip3_from_two_tone(wave[:, 0], wave[:, 1], f1, f2, pin, f_res=resolution))

    # P1dB from one run in which the tone steps up 5 dB a level, each level read over its
    # last 6 periods, so the sweep costs one operating point instead of one a level. The
    # three small-signal levels settle within 9 periods. Near compression the drive shifts
    # the bias for far longer than any record, so P1dB depends on how long a level is held.
    # 20 periods reads the P1dB of a 10 ns tone from the operating point. The sweep stops
    # at -10 dBm because the trapezoidal rule stopped at -5 dBm at ss_hot.
    levels = np.arange(-35.0, -5.0, 5.0)
    dwells = np.where(np.arange(levels.size) < 3, 10, 20) / F0_HZ
    write_staircase(run.folder / "staircase.inc", levels, dwells)
    # ngspice rounds $&tstop to six digits, so the run stops on the next 10 ps past the last level.
    figures = run.deck("compression", tstop=f"{math.ceil(dwells.sum() * 1e11) / 100:g}n")
    check_draw(run, figures, "staircase_draw_drift_ppm")
    wave = run.data("staircase.txt", 2)
    amplitude = rf.staircase_tone(wave[:, 0], wave[:, 1], F0_HZ, dwells, record_periods=6)
    emit("p1db_dbm", rf.p1db_dbm(levels, rf.dbm_from_vpeak(amplitude)))


def write_staircase(path, levels_dbm, dwells):
    """One sine source in series for each level, each adding the rise to its level.

    Every dwell is a whole number of periods, so every source starts at a zero crossing
    in phase with the others and the tone steps in amplitude without a jump.
    """
    if len(dwells) != len(levels_dbm):
        raise ValueError(f"{len(levels_dbm)} levels and {len(dwells)} dwells")
    periods = np.asarray(dwells, dtype=float) * F0_HZ
    if (np.abs(periods - np.round(periods)) > 1e-6).any() or (np.round(periods) < 1).any():
        raise ValueError(f"dwells of {periods} periods of {F0_HZ:g} Hz are not all whole")
    starts = np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    emf = [source_emf(level) for level in levels_dbm]
    nodes = ["0"] + [f"stair{index}" for index in range(1, len(emf))] + ["source"]
    lines = ["* STAIRCASE"]
    for index, peak in enumerate(emf):
        rise = peak - (emf[index - 1] if index else 0.0)
        lines.append(f"vstair{index} {nodes[index + 1]} {nodes[index]} dc 0 "
                     f"sin(0 {rise:.9g} {F0_HZ:.9g} {starts[index]:.9g})")
    path.write_text("\n".join(lines) + "\n")


def bench_core(run):
    """The drawn core alone: its reference at code 16 against I0 x T/300.15 K."""
    figures = run.deck("core")
    reading = figures["itest_code16"]
    emit("itest_code16_ua", reading * 1e6)
    emit("iref_ratio", trim.TEST_RATIO * reading / float(bias.ptat_target(run.temp)))


def model_groups(run):
    """Q1, Q2, Q4 and Q5 as (instance paths, terminal nodes of the first) from the macro's netlist.

    Q1 is every npn13G2 in the core with its base on b1, Q2 every one with its emitter
    on Q1's collector, Q4 every one in the buffer with its base on c2, and Q5 (the sink)
    every one there with its base on vbn.
    """
    devices = spice.flatten_devices(run.macro_text, "osalna", "xdut", {net: net for net in PORT_NETS},
                                    model_prefix="npn13g2", terminals=("c", "b", "e", "s"))
    core = [device for device in devices if device[0].startswith("xdut.xcore.")]
    q1 = [device for device in core if device[2]["b"] == "xdut.b1"]
    collectors = {device[2]["c"] for device in q1}
    if len(collectors) != 1:
        raise SimulationError(f"Q1's instances sit on {len(collectors)} collector nets")
    q2 = [device for device in core if device[2]["e"] in collectors]
    q4 = [device for device in devices if device[0].startswith("xdut.xbuf.") and device[2]["b"] == "xdut.c2"]
    q5 = [device for device in devices if device[0].startswith("xdut.xbuf.") and device[2]["b"] == "xdut.vbn"]
    groups = {"q1": q1, "q2": q2, "q4": q4, "q5": q5}
    for name, count in MODEL_GROUPS.items():
        if len(groups[name]) != count:
            raise SimulationError(f"found {len(groups[name])} {name} instances, expected {count}")
        if len({tuple(sorted(device[2].items())) for device in groups[name]}) != 1:
            raise SimulationError(f"the {name} instances do not share their nets")
    return {name: ([device[0] for device in group], group[0][2]) for name, group in groups.items()}


def node_vector(node):
    return "0" if node == "0" else f"v({node})"


def write_model_probes(run, groups):
    lines = []
    for name, (paths, terminals) in groups.items():
        for current in ("ic", "ib"):
            lines.append(f"let {name}_{current} = " + " + ".join(f"@q.{path}.qnpn13g2[{current}]" for path in paths))
        for terminal, node in terminals.items():
            lines.append(f"let {name}_v{terminal} = {node_vector(node)}")
        for key in ("ic", "ib", "vc", "vb", "ve", "vs"):
            lines.append(f'echo "{name}_{key} = $&{name}_{key}"')
    (run.folder / "model_probes.inc").write_text("\n".join(lines) + "\n")


def bench_model(run):
    """hbt_ss from lone-device two-ports at the trimmed bias, in the macro's passive network."""
    trim_sample(run)
    groups = model_groups(run)
    write_model_probes(run, groups)
    figures = run.deck("model_op")
    check_draw(run, figures)
    transistor_s21 = model.s21_db(run.folder, "transistor_sp.txt")
    emit("s21_db", transistor_s21)
    check_draw(run, run.deck("rf_noise"), "noise_draw_drift_ppm")
    transistor_nf = model.nf_db(run.folder)
    emit("nf_db", transistor_nf)

    # LONE DEVICES
    cards = {}
    for name, count in MODEL_GROUPS.items():
        bias = {f"device_v{terminal}": figures[f"{name}_v{terminal}"] for terminal in "cbes"}
        lone = run.deck("device", tag=f"device_{name}", **bias)
        ic, ib = figures[f"{name}_ic"], figures[f"{name}_ib"]
        emit(f"{name}_bias_ratio", count * lone["device_ic"] / ic)
        table = run.data("device_sp.txt", 5, complex_values=True)
        freq, s = two_port(table)
        touchstone = run.folder / f"{name}.s2p"
        extract.write_two_port(touchstone, freq, s)
        parameters = extract.extract(extract.read_two_port(touchstone)).scaled(count)
        for key, value in parameters.as_dict().items():
            print(f"{name}_{key} = {value:.5g}")
        cards[name] = (parameters, ib, ic)

    # MODEL NETWORK
    blocks = {block: (ROOT / "cells" / f"{block}.spice").read_text() for block in MODEL_BLOCKS}
    caps = model.extracted_capacitors(run.netlist_text) if run.extracted else []
    buffer_caps = model.extracted_capacitors(run.netlist_text, "ef_buffer")
    print(f"model_core_caps = {len(caps)}")
    print(f"model_buffer_caps = {len(buffer_caps)}")
    netlist = run.folder / "model_network.spice"
    netlist.write_text(model.network(blocks, caps, buffer_caps))
    run._write_spiceinit([MODEL_OSDI])
    values = model.card_parameters(cards)
    levels = ["cells/coils.spice"]
    run.deck("model_sp", netlist=netlist, levels=levels, **values)
    run.deck("model_noise", netlist=netlist, levels=levels, **values)
    model_s21 = model.s21_db(run.folder)
    model_nf = model.nf_db(run.folder)
    emit("model_s21_db", model_s21)
    emit("model_nf_db", model_nf)
    emit("s21_err_db", abs(model_s21 - transistor_s21))
    emit("nf_err_db", abs(model_nf - transistor_nf))


def source_emf(dbm, resistance=50.0):
    """Peak EMF of a source that delivers dbm into a matched load."""
    return 2 * math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


BENCH = {
    "core": bench_core,
    "helper": bench_helper,
    "iip3": bench_iip3,
    "rf": bench_rf,
    "iref": bench_iref,
    "model": bench_model,
    "modes": bench_modes,
    "package": bench_package,
    "package_sweep": bench_package_sweep,
    "startup": bench_startup,
    "stress": bench_stress,
    "tid": bench_tid,
    "wakeup": bench_wakeup,
}


def dispatch(benches, argv, script, extra=()):
    """Run the bench named by argv[1]; only benches named in extra take further arguments."""
    if len(argv) < 2 or argv[1] not in benches or (len(argv) > 2 and argv[1] not in extra):
        raise SystemExit(f"usage: {script} {{{'|'.join(benches)}}}")
    run = Run()
    try:
        benches[argv[1]](run, *argv[2:])
    except (SimulationError, model.ModelError, ValueError, KeyError, OSError) as failure:
        print(f"{script}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(dispatch(BENCH, sys.argv, "run.py"))
