from pathlib import Path

import numpy as np
import pytest

from osalna import spice
from osalna.spice import flatten_lv_devices, load_wrdata, max_terminal_voltage, read_figures

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "two_level.spice").read_text()
PORT_NETS = {"vdd": "vdd", "bias": "nbias", "out": "rfout", "gnd": "gnd"}


# LOG FIGURES

def test_read_figures():
    log = "\n".join([
        "Circuit: osalna rf",
        "Note: Starting dynamic gmin stepping",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "v1#branch = -5.00000e-04",
        "s21_db              =  1.553000e+01",
        "tdelay              =  1.000000e-06 targ=  2.000000e-06 trig=  1.000000e-06",
        "x = 1.2e-3",
        "nf_db = 2.1",
        "nf_db = 2.3",
    ])
    assert read_figures(log) == {"s21_db": 15.53, "tdelay": 1e-6, "x": 1.2e-3, "nf_db": 2.3}


@pytest.mark.parametrize("line", ["s21_db = 15.5.3", "s21_db = ", "s21_db = nominal", "k_min = 1.2e-3V"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        read_figures(f"Note: fine\nnf_db = 2.1\n{line}\n")


# WRDATA FILES

def test_load_wrdata():
    data = load_wrdata(CASES / "ramp_wrdata.txt", 6)
    assert data.shape == (11, 6)
    assert data[-1] == pytest.approx([1e-6, 1.65, 1.0, 0.9, 0.3, 0.5])
    assert data[5, 5] == pytest.approx(1.4)


def test_load_wrdata_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 1.0 0.0 1e3 0.5 -0.5\n 1e4 1.0 0.0 1e4 0.1 -0.2\n")
    data = load_wrdata(path, 3, complex_values=True)
    assert data.shape == (2, 3)
    assert data[1, 2] == pytest.approx(0.1 - 0.2j)
    assert data[1, 0] == pytest.approx(1e4)


def test_truncated_wrdata_fails(tmp_path):
    text = (CASES / "ramp_wrdata.txt").read_text()
    path = tmp_path / "truncated.txt"
    path.write_text(text[: len(text) - 40])
    with pytest.raises(ValueError):
        load_wrdata(path, 6)


@pytest.mark.parametrize("content", [
    "",
    "\n\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 abc\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 nan\n",
])
def test_bad_wrdata_fails(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        load_wrdata(path, 3)


def test_wrong_column_count_fails():
    with pytest.raises(ValueError):
        load_wrdata(CASES / "ramp_wrdata.txt", 5)
    with pytest.raises(ValueError):
        load_wrdata(CASES / "ramp_wrdata.txt", 3)  # 10 fields read as 5 pairs, not 2


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ValueError):
        load_wrdata(tmp_path / "absent.txt", 2)


# NETLIST WALK

def test_flatten_two_levels():
    devices = flatten_lv_devices(NETLIST, "core", "xdut", PORT_NETS)
    assert devices == [
        ("xdut.xbias.xm1", "sg13_lv_pmos", {"d": "nbias", "g": "nbias", "s": "vdd", "b": "vdd"}),
        ("xdut.xbias.xm2", "sg13_lv_pmos", {"d": "xdut.xbias.mid", "g": "nbias", "s": "vdd", "b": "vdd"}),
        ("xdut.xbias.xm3", "sg13_lv_nmos", {"d": "xdut.tap", "g": "xdut.xbias.mid", "s": "0", "b": "0"}),
        ("xdut.xm4", "sg13_lv_pmos", {"d": "rfout", "g": "xdut.tap", "s": "vdd", "b": "vdd"}),
    ]


def test_flatten_default_port_names():
    devices = flatten_lv_devices(NETLIST, "CORE", "XDUT")
    assert devices[0][2]["d"] == "bias"
    assert devices[3][2]["d"] == "out"


@pytest.mark.parametrize("change", [
    ("xc1 out gnd cap_cmim", "xc1 out gnd my_cap"),                      # unknown subcircuit
    ("XBIAS vdd bias tap gnd leaf_bias", "XBIAS vdd bias tap leaf_bias"),  # port count
    ("xm3 vout mid gnd gnd sg13_lv_nmos", "xm3 vout mid gnd sg13_lv_nmos"),  # lv terminal count
    (".ends leaf_bias", ""),                                             # missing .ends
])
def test_bad_netlist_fails(change):
    old, new = change
    assert old in NETLIST
    with pytest.raises(ValueError):
        flatten_lv_devices(NETLIST.replace(old, new), "core", "xdut", PORT_NETS)


def test_missing_ends_at_file_end_fails():
    text = NETLIST.rstrip()
    assert text.endswith(".ends")
    with pytest.raises(ValueError):
        flatten_lv_devices(text[: -len(".ends")], "core", "xdut", PORT_NETS)


def test_bad_top_fails():
    with pytest.raises(ValueError):
        flatten_lv_devices(NETLIST, "osalna", "xdut")
    with pytest.raises(ValueError):
        flatten_lv_devices(NETLIST, "core", "xdut", {"vdd": "vdd"})


# TERMINAL VOLTAGES

def device(name, d, g, s, b):
    return (name, "sg13_lv_nmos", {"d": d, "g": g, "s": s, "b": b})


def test_worst_from_wrdata():
    data = load_wrdata(CASES / "ramp_wrdata.txt", 6)
    names = ["vdd", "nbias", "rfout", "xdut.tap", "xdut.xbias.mid"]
    waveforms = {name: data[:, column + 1] for column, name in enumerate(names)}
    devices = flatten_lv_devices(NETLIST, "core", "xdut", PORT_NETS)
    volts, path, pair, index = max_terminal_voltage(devices, waveforms)
    assert volts == pytest.approx(1.4)
    assert (path, pair, index) == ("xdut.xbias.xm3", ("g", "s"), 5)


@pytest.mark.parametrize("first_is_worse", [True, False])
def test_worst_in_first_or_last_device(first_is_worse):
    waveforms = {"a": np.array([0.0, 1.2, 0.3]), "b": np.array([0.0, 0.2, 1.1]), "c": np.array([0.5, 0.5, 0.5])}
    if not first_is_worse:
        waveforms["a"], waveforms["b"] = waveforms["b"].copy(), waveforms["a"].copy()
    devices = [device("x1", "a", "c", "0", "0"), device("x2", "c", "b", "0", "0")]
    volts, path, pair, index = max_terminal_voltage(devices, waveforms)
    assert volts == pytest.approx(1.2)
    if first_is_worse:
        assert (path, pair, index) == ("x1", ("d", "s"), 1)
    else:
        assert (path, pair, index) == ("x2", ("g", "s"), 1)


def test_worst_pair_either_terminal_higher():
    waveforms = {"a": np.array([0.1, 0.2]), "b": np.array([1.0, 0.1]), "c": np.array([0.0, 1.3])}
    for source, bulk in (("c", "0"), ("0", "c")):
        volts, path, pair, index = max_terminal_voltage([device("x1", "a", "b", source, bulk)], waveforms)
        assert (volts, pair, index) == (pytest.approx(1.3), ("s", "b"), 1)


def test_worst_two_unequal_values_both_orders():
    devices = [device("x1", "a", "0", "0", "0"), device("x2", "b", "0", "0", "0")]
    for va, vb, expected in ((0.9, 1.1, "x2"), (1.1, 0.9, "x1")):
        waveforms = {"a": np.array([va]), "b": np.array([vb])}
        assert max_terminal_voltage(devices, waveforms)[1] == expected


def test_missing_node_fails():
    waveforms = {"a": np.zeros(3)}
    with pytest.raises(ValueError):
        max_terminal_voltage([device("x1", "a", "missing", "0", "0")], waveforms)
    with pytest.raises(ValueError):
        max_terminal_voltage([], waveforms)
    with pytest.raises(ValueError):
        max_terminal_voltage([device("x1", "a", "b", "0", "0")], {"a": np.zeros(3), "b": np.zeros(2)})


PAUSED_DECK = """paused transient
v1 a 0 dc 1
e1 b 0 a 0 1
r1 b c 1k
c1 c 0 1n
.control
{stops}
tran 10n 20u
alter e1 gain=2
{delete}
resume
wrdata out.txt v(c)
.endc
.end
"""


def paused(tmp_path, stops, delete="delete all"):
    deck = tmp_path / "paused.cir"
    deck.write_text(PAUSED_DECK.format(stops=stops, delete=delete))
    return deck


def test_a_counted_pause_runs_to_the_end(tmp_path):
    spice.run_deck(paused(tmp_path, "stop when time > 5u"), tmp_path, pauses=1)
    wave = spice.load_wrdata(tmp_path / "out.txt", 2)
    assert wave[-1, 0] == pytest.approx(20e-6)
    assert wave[-1, 1] == pytest.approx(2.0, rel=1e-3)


def test_an_uncounted_pause_fails(tmp_path):
    with pytest.raises(spice.NgspiceError):
        spice.run_deck(paused(tmp_path, "stop when time > 5u"), tmp_path)


def test_a_pause_that_never_comes_fails(tmp_path):
    with pytest.raises(spice.NgspiceError):
        spice.run_deck(paused(tmp_path, "stop when time > 50u"), tmp_path, pauses=1)


def test_a_second_stop_fails(tmp_path):
    # The stop is left standing, so the resumed run stops again at once.
    with pytest.raises(spice.NgspiceError):
        spice.run_deck(paused(tmp_path, "stop when time > 5u", delete=""), tmp_path, pauses=1)


def test_fallback_noted_on_stderr_is_found():
    assert spice.fell_back("iref = 6.87e-04\nNote: Transient op started\nNote: Transient op finished successfully\n")


def test_gmin_stepping_alone_is_no_fallback():
    assert not spice.fell_back("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
