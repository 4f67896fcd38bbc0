import math
import numbers
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
import skrf

from osalna.checks import finite as _finite

RECORD_VALUES = 9  # frequency and S11, S21, S12, S22 as pairs
FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
PARAMETER_TYPES = ("s", "y", "z")
DATA_FORMATS = ("ri", "ma", "db")

_POINTS_COMMENT = re.compile(r"!\s*points\s+(\S+)", re.IGNORECASE)


class TouchstoneError(ValueError):
    pass


class ExtractionError(ValueError):
    pass


# SMALL-SIGNAL PARAMETERS

@dataclass(frozen=True)
class HbtParameters:
    """Hybrid-pi of one HBT: gm in S, rpi, rb and ro in ohm, cpi and cmu in F."""

    gm: float
    rpi: float
    rb: float
    cpi: float
    cmu: float
    ro: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"{field.name} must be a real number, not {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{field.name} must be positive and finite, not {value!r}")
            object.__setattr__(self, field.name, float(value))

    def scaled(self, count):
        """The same parameters for count identical devices in parallel."""
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise ValueError(f"count must be a whole number of devices, not {count!r}")
        return HbtParameters(
            gm=self.gm * count,
            rpi=self.rpi / count,
            rb=self.rb / count,
            cpi=self.cpi * count,
            cmu=self.cmu * count,
            ro=self.ro / count,
        )

    def as_dict(self):
        return asdict(self)


def _frequency_grid(freq_hz, name):
    freq = _finite(freq_hz, name)
    if np.iscomplexobj(freq):
        raise ValueError(f"{name} must be real")
    freq = freq.astype(float)
    if freq.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if (freq < 0).any() or not (np.diff(freq) > 0).all():
        raise ValueError(f"{name} must be non-negative and strictly increasing")
    return freq


def _reference_impedance(z0):
    value = _finite(z0, "z0")
    if value.size != 1 or np.iscomplexobj(value) or float(value.reshape(())) <= 0:
        raise ValueError("z0 must be a single positive resistance")
    return float(value.reshape(()))


def hybrid_pi_network(params, freq_hz, z0=50.0):
    """Common-emitter two-port of the hybrid-pi with rb in series with the base."""
    freq = _frequency_grid(freq_hz, "freq_hz")
    resistance = _reference_impedance(z0)
    jw = 2j * np.pi * freq

    y = np.empty((freq.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / params.rpi + jw * (params.cpi + params.cmu)
    y[:, 0, 1] = -jw * params.cmu
    y[:, 1, 0] = params.gm - jw * params.cmu
    y[:, 1, 1] = 1 / params.ro + jw * params.cmu

    z = np.linalg.inv(y)
    z[:, 0, 0] += params.rb
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.z2s(z, resistance), z0=resistance)


# TOUCHSTONE FILES

def write_two_port(path, freq_hz, s, z0=50.0):
    """Touchstone v1 file in Hz and RI, with the point count in a comment so the reader can detect truncation."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file must end in .s2p")
    freq = _frequency_grid(freq_hz, "freq_hz")
    s = _finite(s, "s").astype(complex)
    if s.shape != (freq.size, 2, 2):
        raise ValueError(f"s must have shape ({freq.size}, 2, 2), not {s.shape}")
    resistance = _reference_impedance(z0)

    lines = [f"! points {freq.size}", f"# Hz S RI R {resistance:.12g}"]
    for frequency, matrix in zip(freq, s):
        # v1 two-port records are ordered S11 S21 S12 S22
        values = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        pairs = " ".join(f"{value.real:.12g} {value.imag:.12g}" for value in values)
        lines.append(f"{frequency:.15g} {pairs}")
    path.write_text("\n".join(lines) + "\n")


def _frequency_multiplier(path, number, line):
    unit = "ghz"
    tokens = line[1:].partition("!")[0].lower().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in FREQUENCY_UNITS:
            unit = token
        elif token in PARAMETER_TYPES or token in DATA_FORMATS:
            pass
        elif token == "r" and index + 1 < len(tokens):
            index += 1
            try:
                resistance = float(tokens[index])
            except ValueError:
                resistance = math.nan
            if not resistance > 0 or not math.isfinite(resistance):
                raise TouchstoneError(f"{path}: line {number}: reference resistance {tokens[index]!r} is not a positive number")
        else:
            raise TouchstoneError(f"{path}: line {number}: {token!r} is not a Touchstone v1 option")
        index += 1
    return FREQUENCY_UNITS[unit]


def _records(path, text):
    declared = None
    multiplier = None
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue

        if stripped.startswith("!"):
            match = _POINTS_COMMENT.fullmatch(stripped)
            if match:
                if declared is not None:
                    raise TouchstoneError(f"{path}: line {number}: a second point count")
                try:
                    declared = int(match.group(1))
                except ValueError:
                    raise TouchstoneError(f"{path}: line {number}: point count {match.group(1)!r} is not a whole number") from None
            continue

        if stripped.startswith("#"):
            if multiplier is not None:
                raise TouchstoneError(f"{path}: line {number}: a second option line")
            multiplier = _frequency_multiplier(path, number, stripped)
            continue

        if stripped.startswith("["):
            raise TouchstoneError(f"{path}: line {number}: keyword {stripped.split()[0]!r} belongs to Touchstone v2, not v1")
        if multiplier is None:
            raise TouchstoneError(f"{path}: the file has no option line before its data (line {number})")

        tokens = stripped.partition("!")[0].split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise TouchstoneError(f"{path}: line {number}: {stripped!r} is not numeric data") from None
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{path}: line {number}: a value is not finite")
        if values:
            records.append((number, values))
    return declared, multiplier, records


def read_two_port(path):
    """Touchstone v1 two-port written by write_two_port, checked for truncation before scikit-rf reads it."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port Touchstone file must end in .s2p")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: the file does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: the file cannot be read ({error})") from None
    if not text.strip():
        raise TouchstoneError(f"{path}: the file is empty")

    declared, multiplier, records = _records(path, text)

    # RECORD LAYOUT
    if multiplier is None:
        raise TouchstoneError(f"{path}: the file has no option line")
    if not records:
        raise TouchstoneError(f"{path}: the file holds no data")
    for position, (number, values) in enumerate(records):
        if len(values) == RECORD_VALUES:
            continue
        if position == len(records) - 1 and len(values) < RECORD_VALUES:
            raise TouchstoneError(f"{path}: line {number} ends in the middle of a record, so the file is truncated")
        raise TouchstoneError(
            f"{path}: line {number} holds {len(values)} values where a two-port record holds {RECORD_VALUES}, "
            "so this is not a two-port file"
        )

    # FREQUENCIES AND POINT COUNT
    freq = np.array([values[0] for _, values in records]) * multiplier
    for (number, _), previous, current in zip(records[1:], freq[:-1], freq[1:]):
        if current <= previous:
            raise TouchstoneError(f"{path}: line {number}: frequency {current:g} Hz does not rise above {previous:g} Hz")
    if freq[0] < 0:
        raise TouchstoneError(f"{path}: frequency {freq[0]:g} Hz is negative")
    if declared is None:
        raise TouchstoneError(f"{path}: the file has no '! points N' comment, so a truncated file cannot be told from a whole one")
    if len(records) < declared:
        raise TouchstoneError(f"{path}: the file holds {len(records)} of the {declared} points its comment declares, so it is truncated")
    if len(records) > declared:
        raise TouchstoneError(f"{path}: the file holds {len(records)} points where its comment declares {declared}")

    try:
        network = skrf.Network(str(path))
    except (ValueError, IndexError, KeyError, TypeError) as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read the file ({error})") from None
    if network.nports != 2 or network.f.size != freq.size or not np.allclose(network.f, freq, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: scikit-rf read {network.nports} ports at {network.f.size} points, not 2 ports at {freq.size}")
    return network


# EXTRACTION

def _interpolated(network, values, frequency, label):
    """values (n, 2, 2) at frequency, linear between the neighbouring grid points."""
    freq = network.f
    if frequency < freq[0] or frequency > freq[-1]:
        raise ExtractionError(
            f"{label}: {frequency / 1e9:g} GHz lies outside its range of {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz"
        )
    upper = int(np.searchsorted(freq, frequency))
    if freq[upper] == frequency:
        result = values[upper]
    else:
        lower = upper - 1
        weight = (frequency - freq[lower]) / (freq[upper] - freq[lower])
        result = (1 - weight) * values[lower] + weight * values[upper]
    if not np.isfinite(result).all():
        raise ExtractionError(f"{label}: the two-port at {frequency / 1e9:g} GHz is not finite")
    return result


def _inverse(matrix, label, what):
    try:
        inverse = np.linalg.inv(matrix)
    except np.linalg.LinAlgError:
        raise ExtractionError(f"{label}: {what} is singular") from None
    if not np.isfinite(inverse).all():
        raise ExtractionError(f"{label}: {what} has no finite inverse")
    return inverse


def _without_base_resistance(z, rb, label, frequency):
    intrinsic = z.copy()
    intrinsic[0, 0] -= rb
    return _inverse(intrinsic, label, f"Z with RB removed at {frequency / 1e9:g} GHz")


def _positive(label, name, value, unit):
    if not math.isfinite(value) or value <= 0:
        raise ExtractionError(f"{label}: extracted {name} of {value:.4g} {unit} is not positive and finite")
    return value


# The kit's npn13G2 has a self-heating pole near 35 MHz, so the low-frequency values are read above it.
def extract(network, f_low=0.5e9, f_rf=5.8e9):
    """Hybrid-pi of a common-emitter two-port (port 1 base, port 2 collector)."""
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise ExtractionError("extraction needs a two-port skrf.Network")
    label = network.name or "two-port"
    low, high = float(f_low), float(f_rf)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ExtractionError(f"f_low ({low:g} Hz) and f_rf ({high:g} Hz) must be positive with f_low below f_rf")
    if network.f.size < 1 or not (np.diff(network.f) > 0).all():
        raise ExtractionError(f"{label}: frequencies must be strictly increasing")

    # Z is interpolated at f_low and Y at f_rf, where each is close to linear in frequency. On a
    # coarse grid the real part of Y11 bends with RB enough to swamp 1/r_pi.
    z_low = _interpolated(network, network.z, low, label)
    y_low = _inverse(z_low, label, f"Z at {low / 1e9:g} GHz")
    y_rf = _interpolated(network, network.y, high, label)
    z_rf = _inverse(y_rf, label, f"Y at {high / 1e9:g} GHz")

    # PORT ORDER
    forward, reverse = abs(y_low[1, 0]), abs(y_low[0, 1])
    if reverse >= forward:
        raise ExtractionError(
            f"{label}: |Y12| of {reverse:.3g} S is not below |Y21| of {forward:.3g} S at {low / 1e9:g} GHz, "
            "so the ports look swapped (port 1 must be the base)"
        )

    # BASE RESISTANCE
    rb = _positive(label, "RB", float(np.real(z_rf[0, 0] - z_rf[0, 1])), "ohm")

    # CAPACITANCES
    omega = 2 * np.pi * high
    y_intrinsic = _without_base_resistance(z_rf, rb, label, high)
    cmu = _positive(label, "C_mu", float(-np.imag(y_intrinsic[0, 1]) / omega), "F")
    cpi = _positive(label, "C_pi", float(np.imag(y_intrinsic[0, 0] + y_intrinsic[0, 1]) / omega), "F")

    # LOW-FREQUENCY CONDUCTANCES
    y_intrinsic = _without_base_resistance(z_low, rb, label, low)
    gm = float(np.real(y_intrinsic[1, 0] - y_intrinsic[0, 1]))
    if not math.isfinite(gm) or gm <= 0:
        raise ExtractionError(f"{label}: gm of {gm:.4g} S is not positive, so the ports look swapped (port 1 must be the base)")
    input_conductance = _positive(label, "1/r_pi", float(np.real(y_intrinsic[0, 0] + y_intrinsic[0, 1])), "S")
    output_conductance = _positive(label, "1/ro", float(np.real(y_intrinsic[1, 1] + y_intrinsic[0, 1])), "S")

    return HbtParameters(
        gm=gm,
        rpi=_positive(label, "r_pi", 1 / input_conductance, "ohm"),
        rb=rb,
        cpi=cpi,
        cmu=cmu,
        ro=_positive(label, "ro", 1 / output_conductance, "ohm"),
    )
