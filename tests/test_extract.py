import numpy as np
import pytest
import skrf

from osalna.extract import (
    ExtractionError,
    HbtParameters,
    TouchstoneError,
    extract,
    hybrid_pi_network,
    read_two_port,
    write_two_port,
)

TOLERANCE = 0.02
LARGE = HbtParameters(gm=0.135, rpi=2e3, rb=8.0, cpi=250e-15, cmu=60e-15, ro=10e3)
SMALL = HbtParameters(gm=45e-3, rpi=6e3, rb=97.0, cpi=250e-15, cmu=35e-15, ro=25e3)  # gm, RB and C_pi of the reference device
LINEAR_GRID = np.linspace(0.1e9, 20e9, 200)
LOG_GRID = np.geomspace(0.1e9, 20e9, 201)  # neither 0.5 nor 5.8 GHz on the grid
COARSE_GRID = np.arange(0.3e9, 20.1e9, 1e9)


def intrinsic_y(params, freq, feedback=0.0):
    jw = 2j * np.pi * freq
    y = np.empty((freq.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / params.rpi + feedback + jw * (params.cpi + params.cmu)
    y[:, 0, 1] = -feedback - jw * params.cmu
    y[:, 1, 0] = params.gm - feedback - jw * params.cmu
    y[:, 1, 1] = 1 / params.ro + feedback + jw * params.cmu
    return y


def assert_recovered(found, expected, names=None):
    for name, value in expected.as_dict().items():
        if names is not None and name not in names:
            continue
        assert getattr(found, name) == pytest.approx(value, rel=TOLERANCE, abs=0), name


def write(path, params, grid=LINEAR_GRID):
    network = hybrid_pi_network(params, grid)
    write_two_port(path, network.f, network.s)
    return path.read_text().splitlines()


# EXTRACTION

@pytest.mark.parametrize("params", [LARGE, SMALL], ids=["large", "small"])
@pytest.mark.parametrize("grid", [LINEAR_GRID, LOG_GRID, COARSE_GRID], ids=["linear", "log", "coarse"])
def test_synthetic_two_port(params, grid):
    assert_recovered(extract(hybrid_pi_network(params, grid)), params)


def test_feedback_conductance_keeps_gm():
    z = np.linalg.inv(intrinsic_y(SMALL, LINEAR_GRID, feedback=1e-3))
    z[:, 0, 0] += SMALL.rb
    network = skrf.Network(frequency=skrf.Frequency.from_f(LINEAR_GRID, unit="Hz"), s=skrf.network.z2s(z, 50.0), z0=50.0)
    found = extract(network)
    assert_recovered(found, SMALL, names=("gm", "rpi", "rb", "cpi", "cmu"))

    # 1/ro is a small difference that the RB error shifts, so ro is held to a factor of 2 only
    assert 0.5 < found.ro / SMALL.ro < 2


@pytest.mark.parametrize("params", [LARGE, SMALL], ids=["large", "small"])
def test_file_round_trip(tmp_path, params):
    path = tmp_path / "npn.s2p"
    network = hybrid_pi_network(params, LOG_GRID)
    write_two_port(path, network.f, network.s)
    read = read_two_port(path)
    np.testing.assert_allclose(read.f, network.f, rtol=1e-12)
    np.testing.assert_allclose(read.s, network.s, rtol=1e-9, atol=1e-12)
    assert_recovered(extract(read), params)


def test_swapped_ports_fail():
    network = hybrid_pi_network(LARGE, LINEAR_GRID)
    swapped = skrf.Network(frequency=network.frequency, s=network.s[:, ::-1, ::-1], z0=50.0)
    with pytest.raises(ExtractionError, match="swapped"):
        extract(swapped)


def test_conjugated_data_fails():
    network = hybrid_pi_network(LARGE, LINEAR_GRID)
    conjugated = skrf.Network(frequency=network.frequency, s=network.s.conj(), z0=50.0)
    with pytest.raises(ExtractionError, match="C_mu"):
        extract(conjugated)


@pytest.mark.parametrize("low, high", [(2e9, 20e9), (0.1e9, 5e9)])
def test_frequency_outside_range_fails(low, high):
    network = hybrid_pi_network(LARGE, np.linspace(low, high, 100))
    with pytest.raises(ExtractionError, match="outside"):
        extract(network)


# MODEL TWO-PORT

def test_hybrid_pi_network():
    network = hybrid_pi_network(LARGE, LINEAR_GRID)
    np.testing.assert_allclose(network.z0, 50.0)
    z = network.z.copy()
    z[:, 0, 0] -= LARGE.rb
    np.testing.assert_allclose(np.linalg.inv(z), intrinsic_y(LARGE, LINEAR_GRID), rtol=1e-9, atol=1e-12)

    # short-circuit current gain does not see RB
    y = intrinsic_y(LARGE, LINEAR_GRID)
    np.testing.assert_allclose(network.y[:, 1, 0] / network.y[:, 0, 0], y[:, 1, 0] / y[:, 0, 0], rtol=1e-9)


# SCALING

def test_scaled():
    sixteen = LARGE.scaled(16)
    assert sixteen.as_dict() == pytest.approx(
        {"gm": 2.16, "rpi": 125.0, "rb": 0.5, "cpi": 4e-12, "cmu": 0.96e-12, "ro": 625.0}, rel=1e-12, abs=0
    )
    single = hybrid_pi_network(LARGE, LINEAR_GRID).y
    np.testing.assert_allclose(hybrid_pi_network(sixteen, LINEAR_GRID).y, 16 * single, rtol=1e-9)


@pytest.mark.parametrize("count", [0, -2, 1.5, True])
def test_scaled_rejects_bad_count(count):
    with pytest.raises(ValueError):
        LARGE.scaled(count)


# TOUCHSTONE FILES

def test_written_file_layout(tmp_path):
    lines = write(tmp_path / "npn.s2p", LARGE)
    assert lines[0] == f"! points {LINEAR_GRID.size}"
    assert lines[1] == "# Hz S RI R 50"
    assert len(lines) == 2 + LINEAR_GRID.size
    assert all(len(line.split()) == 9 for line in lines[2:])


def test_cut_mid_record_fails(tmp_path):
    path = tmp_path / "npn.s2p"
    lines = write(path, LARGE)
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines))
    with pytest.raises(TouchstoneError, match="middle of a record"):
        read_two_port(path)


def test_cut_mid_number_fails(tmp_path):
    path = tmp_path / "npn.s2p"
    write(path, LARGE)
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(TouchstoneError, match="truncated"):
        read_two_port(path)


def test_cut_at_record_boundary_fails(tmp_path):
    path = tmp_path / "npn.s2p"
    lines = write(path, LARGE)
    path.write_text("\n".join(lines[:57]) + "\n")  # ends at 5.5 GHz
    with pytest.raises(TouchstoneError, match="55 of the 200 points"):
        read_two_port(path)


@pytest.mark.parametrize("content, problem", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("! points 1\n# Hz S RI R 50\n1e9 0.5 0 2 0 0.1 0 0.5 zero\n", "not numeric"),
    ("! points 1\n1e9 0.5 0 2 0 0.1 0 0.5 0\n", "no option line"),
    ("! points 1\n# Hz S RI R 50\n", "no data"),
    ("! points 2\n# Hz S RI R 50\n1e9 0.5 0\n2e9 0.5 0\n", "not a two-port"),
    ("! points 2\n# Hz S RI R 50\n2e9 0.5 0 2 0 0.1 0 0.5 0\n1e9 0.5 0 2 0 0.1 0 0.5 0\n", "does not rise"),
    ("# Hz S RI R 50\n1e9 0.5 0 2 0 0.1 0 0.5 0\n", "points N"),
    ("! points 1\n# Hz S RI R 50 furlongs\n1e9 0.5 0 2 0 0.1 0 0.5 0\n", "not a Touchstone v1 option"),
])
def test_bad_file_fails(tmp_path, content, problem):
    path = tmp_path / "bad.s2p"
    path.write_text(content)
    with pytest.raises(TouchstoneError, match=problem) as error:
        read_two_port(path)
    assert str(path) in str(error.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.s2p"
    with pytest.raises(TouchstoneError, match="does not exist") as error:
        read_two_port(path)
    assert str(path) in str(error.value)


def test_one_port_extension_fails(tmp_path):
    path = tmp_path / "npn.s1p"
    path.write_text("! points 1\n# Hz S RI R 50\n1e9 0.5 0\n")
    with pytest.raises(TouchstoneError, match="s2p"):
        read_two_port(path)
