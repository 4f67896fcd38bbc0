import math
import os
import pathlib
import re
import sys

import numpy as np

from osalna import model, package, rf, spice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEVELS = ["cells/coils.spice", "cells/osalna_core.spice", "cells/osalna.spice"]
CORE = "osalna_core"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BAND_HZ = (5.725e9, 5.875e9)
F0_HZ = 5.8e9
PORT_NETS = ("rfin", "rfout", "trim0", "trim1", "trim2", "trim3", "trim4", "en", "itest", "vdd", "vss", "vsse", "vsso")


# A failed ngspice run and a bench's own failed check are reported alike.
SimulationError = spice.NgspiceError


def refusal(message):
    return SystemExit(f"{pathlib.Path(sys.argv[0]).name}: {message}")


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
            raise refusal(f"{missing} is not set; run the bench through signoff")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = self.netlist.read_text()
        self.code = 16
        self.write_spiceinit()
        self._write_probes()

    def write_spiceinit(self, extra=()):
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


def main(bench, argv=None):
    """Run one bench, which takes no arguments."""
    argv = sys.argv if argv is None else argv
    script = pathlib.Path(argv[0]).name
    if len(argv) > 1:
        raise SystemExit(f"usage: {script}")
    return execute(bench, (), script)


def dispatch(benches, argv, script, extra=()):
    """Run the bench named by argv[1]; only benches named in extra take further arguments."""
    if len(argv) < 2 or argv[1] not in benches or (len(argv) > 2 and argv[1] not in extra):
        raise SystemExit(f"usage: {script} {{{'|'.join(benches)}}}")
    return execute(benches[argv[1]], argv[2:], script)


def execute(bench, arguments, script):
    run = Run()
    try:
        bench(run, *arguments)
    except (SimulationError, model.ModelError, ValueError, KeyError, OSError) as failure:
        print(f"{script}: {failure}", file=sys.stderr)
        return 1
    return 0


# NETLIST

def kit_models():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"


def has_subckt(netlist, name):
    return re.search(rf"^\.subckt\s+{name}\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


def subckt_body(netlist, subckt):
    try:
        return spice.subckt_body(netlist, subckt)
    except ValueError as missing:
        raise refusal(missing) from None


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
        raise refusal(f"found {len(q1)} Q1 and {len(replica)} replica instances, expected 16 and 4")
    return q1, replica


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


# FIGURES

def emit(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def rising(wave):
    """A transient record without the points that repeat the time before them.

    wrdata prints nine digits, so where the solver takes steps of a few attoseconds
    several points print the same time.
    """
    keep = np.concatenate([[True], np.diff(wave[:, 0]) > 0])
    return wave[keep]


def two_port(table):
    """S11, S21, S12, S22 columns as the rf deck writes them, as (freq, s[n, 2, 2])."""
    freq = table[:, 0].real
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = table[:, 1:].T
    return freq, s


def source_emf(dbm, resistance=50.0):
    """Peak EMF of a source that delivers dbm into a matched load."""
    return 2 * math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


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


# POWER-DOWN
# en falls at 2 us and rises after 10 us of power-down; 15 us then covers the wake-up
# budget three times over.
EN_FALL_US = 2.0
EN_LOW_US = 10.0
EN_WAKE_WINDOW_US = 15.0
EN_EDGE_US = 0.01


def en_edges(times_us, start_high=True):
    """An alter line that gives en's control source 10 ns edges at the given times, in us."""
    points, level = [(0.0, start_high)], start_high
    for at in times_us:
        points += [(at * 1e-6, level), ((at + EN_EDGE_US) * 1e-6, not level)]
        level = not level
    pairs = " ".join(f"{time:.9g} {int(high)}" for time, high in points)
    return f"alter @ven_ctl[pwl] = [ {pairs} ]"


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
