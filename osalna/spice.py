import os
import re
import subprocess
from itertools import combinations
from pathlib import Path

import numpy as np

KIT_PREFIXES = (
    "sg13_", "npn13g2", "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim",
    "cparasitic", "rparasitic", "diodevdd_", "diodevss_", "ptap1", "ntap1",
)
LV_PREFIX = "sg13_lv_"
TERMINALS = ("d", "g", "s", "b")
GROUND_NAMES = ("0", "gnd")

_FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Simulation interrupted", re.IGNORECASE | re.MULTILINE)
_PAUSE = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b", re.MULTILINE)
_PAUSE_NOTICE = re.compile(r"^tran simulation interrupted\s*$", re.MULTILINE)
_FALLBACK = re.compile(r"transient op", re.IGNORECASE)
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*)$")


class NgspiceError(RuntimeError):
    pass


# RUNS

def write_spiceinit(folder, osdi):
    """A .spiceinit that loads the given compiled models and runs one ngspice thread."""
    missing = [str(path) for path in osdi if not os.path.isfile(path)]
    if missing:
        raise NgspiceError(f"compiled model missing: {', '.join(missing)} (make all builds the project's own)")
    lines = [f"osdi '{path}'" for path in osdi] + ["set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck, folder, pauses=0):
    """Run one deck in batch mode in folder, with stdout and stderr in files of their own.

    ngspice's notes on stderr can land inside a line of stdout, so the two are kept apart.
    Returns the log text; an error in either, a non-zero exit or an operating point that fell
    back to a transient raises NgspiceError.
    A deck that stops its transient on purpose to alter a source and resume gives pauses,
    the number of stops it sets; exactly that many stop conditions must be met, each with
    its one interruption notice, and any other interruption still fails.
    """
    deck, folder = Path(deck), Path(folder)
    log, errors = folder / f"{deck.stem}.log", folder / f"{deck.stem}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text()
    notes = errors.read_text()
    met = len(_PAUSE.findall(text + notes))
    interrupted = len(_PAUSE_NOTICE.findall(notes))
    if met != pauses or interrupted != pauses:
        raise NgspiceError(f"{deck.stem}: {met} stop conditions met and {interrupted} transients "
                           f"interrupted, {pauses} expected; see {log} and {errors}")
    notes = _PAUSE_NOTICE.sub("", notes)
    if done.returncode != 0 or _FAILURE.search(text + notes):
        raise NgspiceError(f"{deck.stem}: ngspice failed, see {log} and {errors}")

    # A transient's end is no operating point, so figures after a fallback are undecided
    if fell_back(text + notes):
        raise NgspiceError(f"{deck.stem}: an operating point did not converge and fell back to a transient, "
                           f"see {errors}")
    return text


def fell_back(output):
    """True where ngspice's output notes an operating point reached by a transient."""
    return _FALLBACK.search(output) is not None


def subckt_body(netlist, name):
    """The text of one subcircuit from its .subckt line to its .ends line."""
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return body.group(0)


# LOG FIGURES

def read_figures(text):
    """Figures printed as `name = number` in an ngspice log; the last print of a name counts.

    Trailing text after the number (meas prints targ= and trig=) is ignored.
    """
    figures = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        token = rest.split()[0] if rest.split() else ""
        try:
            figures[name] = float(token)
        except ValueError:
            raise ValueError(f"line {line_number}: figure {name} has no number: {line.strip()!r}") from None
    return figures


# WRDATA FILES

def load_wrdata(path, columns, complex_values=False):
    """Read an ngspice wrdata file into an array of shape (n, columns).

    Column 0 is the scale (time or frequency) and the others are the vectors in the order
    they were written, so a file of k vectors has columns = k + 1. ngspice repeats the scale
    before every vector (and writes real and imaginary parts for AC data), and the copies
    are checked against the first.
    """
    if columns < 2:
        raise ValueError("columns counts the scale and at least one vector")
    vectors = columns - 1
    group = 3 if complex_values else 2
    fields = vectors * group

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read wrdata file {path}: {error.strerror}") from None

    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != fields:
            raise ValueError(f"{path} line {line_number}: {len(tokens)} fields, expected {fields}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path} line {line_number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data rows")

    raw = np.array(rows).reshape(len(rows), vectors, group)
    if not np.isfinite(raw).all():
        raise ValueError(f"{path} holds a non-finite value")
    scale = raw[:, 0, 0]
    if not np.array_equal(raw[:, :, 0], np.repeat(scale[:, None], vectors, axis=1)):
        raise ValueError(f"{path}: repeated scale columns disagree, so the column count is wrong")

    data = raw[:, :, 1] + 1j * raw[:, :, 2] if complex_values else raw[:, :, 1]
    return np.column_stack([scale.astype(data.dtype), data])


# NETLIST WALK

def _logical_lines(netlist_text):
    lines = []
    for raw_line in netlist_text.splitlines():
        line = raw_line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw_line!r}")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def _parse_subcircuits(netlist_text):
    subcircuits = {}
    global_nets = set(GROUND_NAMES)
    current = None
    for line in _logical_lines(netlist_text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {tokens[1:2]} inside {current}")
            if len(tokens) < 2:
                raise ValueError(".subckt without a name")
            current = tokens[1]
            if current in subcircuits:
                raise ValueError(f"subcircuit {current} defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            subcircuits[current] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            global_nets.update(tokens[1:])
        elif keyword.startswith("x") and current is not None:
            words = [token for token in tokens[1:] if "=" not in token and token != "params:"]
            if not words:
                raise ValueError(f"instance {keyword} in {current} has no subcircuit name")
            subcircuits[current]["instances"].append((keyword, words[:-1], words[-1]))
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return subcircuits, global_nets


def _is_kit_device(model):
    return model.startswith(KIT_PREFIXES)


def flatten_lv_devices(netlist_text, top_subckt, prefix, port_nets=None):
    """Every sg13_lv instance below top_subckt, instantiated as prefix.

    Returns (instance_path, model, {terminal: node}) with node names as ngspice prints them
    from the top level. port_nets maps each port of top_subckt to its net in the caller and
    defaults to the port names themselves. gnd and 0 are the global ground "0".
    """
    return flatten_devices(netlist_text, top_subckt, prefix, port_nets, LV_PREFIX, TERMINALS)


def flatten_devices(netlist_text, top_subckt, prefix, port_nets=None, model_prefix=LV_PREFIX,
                    terminals=TERMINALS):
    """Every kit device whose model starts with model_prefix, as flatten_lv_devices returns them."""
    subcircuits, global_nets = _parse_subcircuits(netlist_text)
    top = top_subckt.lower()
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top_subckt}")

    ports = subcircuits[top]["ports"]
    if port_nets is None:
        outer = {port: port for port in ports}
    else:
        outer = {str(port).lower(): str(net).lower() for port, net in port_nets.items()}
        if set(outer) != set(ports):
            raise ValueError(f"port_nets names {sorted(outer)}, {top} has ports {ports}")
    outer = {port: "0" if net in GROUND_NAMES else net for port, net in outer.items()}

    devices = []
    select = (model_prefix.lower(), tuple(terminals))
    _walk(subcircuits, global_nets, top, prefix.lower(), outer, devices, (top,), select)
    return devices


def _walk(subcircuits, global_nets, name, path, port_map, devices, stack, select):
    model_prefix, terminals = select
    for instance, nodes, model in subcircuits[name]["instances"]:
        instance_path = f"{path}.{instance}"
        nets = [_node_name(node, path, port_map, global_nets) for node in nodes]

        if model.startswith(model_prefix):
            if len(nets) != len(terminals):
                raise ValueError(f"{instance_path}: {model} takes {len(terminals)} nodes, got {len(nets)}")
            devices.append((instance_path, model, dict(zip(terminals, nets))))
        elif model in subcircuits:
            child_ports = subcircuits[model]["ports"]
            if len(nets) != len(child_ports):
                raise ValueError(f"{instance_path}: {model} has {len(child_ports)} ports, got {len(nets)} nodes")
            if model in stack:
                raise ValueError(f"{instance_path}: {model} instantiates itself")
            _walk(subcircuits, global_nets, model, instance_path,
                  dict(zip(child_ports, nets)), devices, stack + (model,), select)
        elif not _is_kit_device(model):
            raise ValueError(f"{instance_path}: unknown subcircuit {model}")


def _node_name(node, path, port_map, global_nets):
    if node in GROUND_NAMES:
        return "0"
    if node in port_map:
        return port_map[node]
    if node in global_nets:
        return node
    return f"{path}.{node}"


# TERMINAL VOLTAGES

def max_terminal_voltage(devices, waveforms):
    """Largest |V(a) - V(b)| over every terminal pair of every device at every time point.

    Returns (volts, instance_path, (a, b), index); the first occurrence wins a tie.
    """
    if not devices:
        raise ValueError("no devices")

    length = None
    arrays = {}
    for node, values in waveforms.items():
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size == 0:
            raise ValueError(f"waveform {node} must be a non-empty vector")
        if not np.isfinite(array).all():
            raise ValueError(f"waveform {node} is not finite")
        if length is not None and array.size != length:
            raise ValueError(f"waveform {node} has {array.size} points, others {length}")
        length = array.size
        arrays[str(node).lower()] = array
    if length is None:
        raise ValueError("no waveforms")

    worst = (-1.0, None, None, None)
    for instance_path, _model, terminals in devices:
        voltages = {}
        for terminal in TERMINALS:
            node = terminals[terminal]
            if node in arrays:
                voltages[terminal] = arrays[node]
            elif node == "0":
                voltages[terminal] = np.zeros(length)
            else:
                raise ValueError(f"{instance_path}: no waveform for node {node}")
        for first, second in combinations(TERMINALS, 2):
            difference = np.abs(voltages[first] - voltages[second])
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), instance_path, (first, second), index)
    return worst
