import pathlib
import re

import numpy as np

from osalna import rf, spice

MODEL = "hbt_ss"
CARD_KEYS = ("gm", "rpi", "rb", "cpi", "cmu", "ro", "ib", "ic")
F0_HZ = 5.8e9


class ModelError(RuntimeError):
    pass


# BLOCK FILES

def _subckt_lines(text, name):
    """Logical lines of one subcircuit's body, comments dropped and continuations joined."""
    try:
        body = spice.subckt_body(text, name)
    except ValueError as missing:
        raise ModelError(str(missing)) from None
    lines = []
    for raw in body.splitlines()[1:-1]:
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def _ports(text, name):
    header = re.search(rf"^\.subckt\s+{name}\b(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not header:
        raise ModelError(f"no subcircuit {name} in the block file")
    return [token for token in header.group(1).split() if "=" not in token]


def _split(line):
    """(name, nodes, model, parameters) of an instance line."""
    tokens = line.split()
    words = [token for token in tokens[1:] if "=" not in token]
    parameters = [token for token in tokens[1:] if "=" in token]
    return tokens[0], words[:-1], words[-1], parameters


def _instance_nodes(text, subckt, instance):
    for line in _subckt_lines(text, subckt):
        name, nodes, _model, _parameters = _split(line)
        if name.lower() == instance.lower():
            return nodes
    raise ModelError(f"no instance {instance} in {subckt}")


def _renamed(line, rename):
    name, nodes, model, parameters = _split(line)
    return " ".join([name] + [rename(node) for node in nodes] + [model] + parameters)


def _block(text, subckt, outer_nodes, prefix, keep, fixed=None):
    """Lines of a block inside its parent, with ports on the parent's nets.

    Internal nets are named prefix_net, as the extraction names them, and fixed maps
    internal nets to a parent net instead.
    """
    ports = _ports(text, subckt)
    if len(ports) != len(outer_nodes):
        raise ModelError(f"{subckt} has {len(ports)} ports, its instance {len(outer_nodes)} nodes")
    mapping = dict(zip((port.lower() for port in ports), outer_nodes))
    mapping.update(fixed or {})

    def rename(node):
        node = node.lower()
        return mapping.get(node, f"{prefix}_{node}" if prefix else node)

    return [_renamed(line, rename) for line in _subckt_lines(text, subckt) if keep(_split(line))]


def _is_npn(parts):
    return parts[2].lower() == "npn13g2"


def _group_nodes(text, subckt, prefix, outer_nodes, instance):
    """Collector, base and emitter of the first instance of an npn group, on the parent's nets."""
    ports = [port.lower() for port in _ports(text, subckt)]
    mapping = dict(zip(ports, outer_nodes))
    for line in _subckt_lines(text, subckt):
        parts = _split(line)
        if _is_npn(parts) and parts[0].lower().startswith(prefix):
            nodes = [node.lower() for node in parts[1][:3]]
            return [mapping.get(node, f"{instance}_{node}" if instance else node) for node in nodes]
    raise ModelError(f"no npn13G2 named {prefix}* in {subckt}")


# NETWORK

def card(name):
    """A .model card whose values are deck parameters name_key, so a deck can swap them."""
    values = " ".join(f"{key}={{{name}_{key}}}" for key in CARD_KEYS)
    return f".model {name} {MODEL} {values}"


def network(blocks, caps=(), buffer_caps=()):
    """The macro with four hbt_ss instances in place of Q1, Q2, Q4 and the sink, as one netlist.

    blocks maps osalna, osalna_core, lna_stage, bias_dist and ef_buffer to the text of
    their block files. Every part of the macro outside the transistors is taken from
    them, except the bias network behind RB. The helper's source follower drives RB's
    far end at a few tens of ohms against 2.5 kohm, so that end is returned to vss.
    caps and buffer_caps hold the extracted capacitors of the core and of the buffer as
    (name, node, node, farad) on each cell's own nets; those that touch a signal net
    are kept, with any net that the network does not hold returned to vss.
    """
    osalna, core = blocks["osalna"], blocks["osalna_core"]
    lna_nodes = _instance_nodes(core, "osalna_core", "xlna")
    bias_nodes = _instance_nodes(core, "osalna_core", "xbias")
    lines = [".subckt osalna_core_model " + " ".join(_ports(core, "osalna_core"))]

    # CASCODE
    q1 = _group_nodes(blocks["lna_stage"], "lna_stage", "xq1_", lna_nodes, "xlna")
    q2 = _group_nodes(blocks["lna_stage"], "lna_stage", "xq2_", lna_nodes, "xlna")
    lines.append(f"nq1 {' '.join(q1)} q1")
    lines.append(f"nq2 {' '.join(q2)} q2")
    lines += _block(blocks["lna_stage"], "lna_stage", lna_nodes, "xlna", lambda parts: not _is_npn(parts))

    # BIAS FEEDS
    bias_ports = [port.lower() for port in _ports(blocks["bias_dist"], "bias_dist")]
    feeds = {"xrb", "xrc", "xrn", "xcn"}
    lines += _block(blocks["bias_dist"], "bias_dist", bias_nodes, "xbias",
                    lambda parts: parts[0].lower() in feeds, fixed={"helper": bias_nodes[bias_ports.index("vss")]})

    # EXTRACTED CAPACITANCE
    nodes = set(q1) | set(q2) | set(lna_nodes) | {"vdd", "vss"}
    lines += _kept_caps(caps, nodes, signal=set(q1) | {q2[0]})
    lines.append(".ends osalna_core_model")

    # BUFFER
    buffer_ports = [port.lower() for port in _ports(blocks["ef_buffer"], "ef_buffer")]
    lines.append(".subckt ef_buffer_model " + " ".join(buffer_ports))
    q4 = _group_nodes(blocks["ef_buffer"], "ef_buffer", "xq4_", buffer_ports, None)
    q5 = _group_nodes(blocks["ef_buffer"], "ef_buffer", "xq5_", buffer_ports, None)
    lines.append(f"nq4 {' '.join(q4)} q4")
    lines.append(f"nq5 {' '.join(q5)} q5")
    lines += _block(blocks["ef_buffer"], "ef_buffer", buffer_ports, None, lambda parts: not _is_npn(parts))
    nodes = set(buffer_ports) | set(q4) | set(q5) | {"output"}
    lines += _kept_caps(buffer_caps, nodes, signal={"c2", q4[2], "output"})
    lines.append(".ends ef_buffer_model")

    # MACRO
    lines.append(".subckt osalna " + " ".join(_ports(osalna, "osalna")))
    swap = {"osalna_core": "osalna_core_model", "ef_buffer": "ef_buffer_model"}
    for line in _subckt_lines(osalna, "osalna"):
        name, line_nodes, model, parameters = _split(line)
        lines.append(" ".join([name] + line_nodes + [swap.get(model.lower(), model)] + parameters))
    lines.append(".ends osalna")

    lines += [card(name) for name in ("q1", "q2", "q4", "q5")]
    return "\n".join(lines) + "\n"


def _kept_caps(caps, nodes, signal):
    """Capacitor lines for those caps that touch a signal net, unknown nets on vss."""
    lines = []
    for name, first, second, value in caps:
        first, second = (node if node in nodes else "vss" for node in (first, second))
        if first != second and (first in signal or second in signal):
            lines.append(f"{name} {first} {second} {value:.6g}")
    return lines


def extracted_capacitors(netlist_text, subckt="osalna_core"):
    """Capacitors (name, node, node, farad) of one subcircuit of an extracted netlist."""
    try:
        lines = _subckt_lines(netlist_text, subckt)
    except ModelError:
        return []
    caps = []
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) != 4:
            raise ModelError(f"capacitor line not understood: {line!r}")
        try:
            value = float(tokens[3])
        except ValueError:
            raise ModelError(f"capacitor value not a number: {line!r}") from None
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"capacitor value out of range: {line!r}")
        caps.append((tokens[0], tokens[1].lower(), tokens[2].lower(), value))
    return caps


def card_parameters(groups):
    """Deck parameters name_key for each group's (HbtParameters, ib, ic)."""
    values = {}
    for name, (parameters, ib, ic) in groups.items():
        fields = dict(gm=parameters.gm, rpi=parameters.rpi, rb=parameters.rb, cpi=parameters.cpi,
                      cmu=parameters.cmu, ro=parameters.ro, ib=ib, ic=ic)
        values.update({f"{name}_{key}": f"{value:.8g}" for key, value in fields.items()})
    return values


# EVALUATION

def with_parameters(deck_text, values):
    """The deck with the named .param lines set to new values; every name must be there."""
    lines = deck_text.splitlines()
    for key, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(key)}\s*=", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise ModelError(f"the deck sets {key} {len(hits)} times, expected once")
        lines[hits[0]] = f".param {key}={value}"
    return "\n".join(lines) + "\n"


def s21_db(folder, name="model_sp.txt"):
    """S21 at 5.8 GHz from an sp run that wrote S_1_1 S_2_1 S_1_2 S_2_2."""
    table = spice.load_wrdata(pathlib.Path(folder) / name, 5, complex_values=True)
    return float(rf.value_at(table[:, 0].real, rf.db20(table[:, 2]), F0_HZ))


def nf_db(folder, gain="gain.txt", noise="noise.txt"):
    """NF at 5.8 GHz from a noise run with a noiseless 50 ohm source and load."""
    gain = spice.load_wrdata(pathlib.Path(folder) / gain, 2)
    noise = spice.load_wrdata(pathlib.Path(folder) / noise, 2)
    if not np.allclose(gain[:, 0], noise[:, 0]):
        raise ModelError("the gain and noise runs used different frequencies")
    return float(np.interp(F0_HZ, noise[:, 0], rf.noise_figure_db(noise[:, 1] ** 2, gain[:, 1])))


def evaluate(sp_deck, noise_deck, values, folder):
    """S21 and NF at 5.8 GHz of a pair of model decks with some .param values replaced."""
    folder = pathlib.Path(folder)
    for source, stem in ((sp_deck, "sp"), (noise_deck, "noise")):
        deck = folder / f"evaluate_{stem}.cir"
        deck.write_text(with_parameters(pathlib.Path(source).read_text(), values))
        spice.run_deck(deck, folder)
    return {"s21_db": s21_db(folder), "nf_db": nf_db(folder)}
