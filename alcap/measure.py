# ==============================================================================
# measure.py    tone fits, corners, capacitor ratios and sampled noise
# ==============================================================================

import math
import os
import pathlib
import re
import tomllib

import numpy as np


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

GRID_PER_PERIOD = 20            # fit grid points per period of the highest tone
GRID_LIMIT      = 200_000       # cap on a grid sized by the raw samples
STEP_PER_PERIOD = 10            # raw samples per period of the highest tone, at least
MIN_PERIODS     = 2             # periods of the lowest tone in a window, at least
RESOLUTION      = 1e-8          # smallest tone counted, relative to the peak sample

# the channel's corners, typical first, as the locked limits give them
LIMITS          = pathlib.Path(__file__).resolve().parents[1] / "signoff/alcap.limits.toml"

CMIM_AREA       = 1.5e-15       # F/um^2
CMIM_PERIMETER  = 40e-18        # F/um

SCALE_FACTORS = (
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t",   1e12),
    ("g",   1e9),
    ("k",   1e3),
    ("m",   1e-3),
    ("u",   1e-6),
    ("n",   1e-9),
    ("p",   1e-12),
    ("f",   1e-15),
    ("a",   1e-18),
)


# ------------------------------------------------------------------------------
# Run folder and figures
# ------------------------------------------------------------------------------

def signoff_dir():
    """Return the run folder named by SIGNOFF_DIR."""
    value = os.environ.get("SIGNOFF_DIR", "").strip()
    if not value:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(value)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def positive_number(text, what):
    """Parse a finite positive number given as text, for example a supply."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} '{text}' is not a finite positive number")
    return value


def print_figure(name, value):
    """Print one figure as 'name = value', refusing a value that is not finite."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_text(path):
    """Text of a file that must exist and be readable."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def numeric_rows(path, lines, width, expected, min_rows):
    """Array of the numbered, split lines of a table, each of width finite numbers."""
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {expected}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    return np.array(rows)


def read_table(path, columns=(), scale=None, min_rows=2):
    """Read an ngspice wrdata table into a dict of arrays keyed by lower-case vector name."""
    path = pathlib.Path(path)
    text = read_text(path)

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = [name.lower() for name in lines[0][1]]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name is repeated in the header")
    if scale is not None and names[0] != scale.lower():
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} "
                           f"(header has {' '.join(names)})")

    data = numeric_rows(path, lines[1:], len(names), f"the header names {len(names)}", min_rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} is not increasing "
                           f"(more than one analysis in the file?)")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be 1-D arrays of the same length")
    if time.size < 2:
        raise MeasureError(f"record has {time.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return time, signal


def check_window(time, start, stop, lowest_frequency=None):
    """Check that start..stop lies within the record and holds enough periods."""
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise MeasureError(f"window {start:g}..{stop:g} s is empty")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g}..{stop:g} s does not lie within "
                           f"the record {time[0]:g}..{time[-1]:g} s")
    if lowest_frequency is not None:
        periods = (stop - start) * lowest_frequency
        if periods < MIN_PERIODS * (1 - 1e-9):
            raise MeasureError(f"window of {stop - start:g} s holds {periods:.3g} periods "
                               f"of {lowest_frequency:g} Hz, at least {MIN_PERIODS} needed")


def _integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def periodic_mean(time, signal, period, start, stop):
    """Mean of a sampled signal over the whole periods that fit in start..stop."""
    time, signal = _trace(time, signal)
    if not period > 0:
        raise MeasureError(f"period {period:g} s is not positive")
    check_window(time, start, stop)
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"window of {stop - start:g} s holds no whole period "
                           f"of {period:g} s")
    end = start + count * period
    return _integral(time, signal, start, end) / (end - start)


# ------------------------------------------------------------------------------
# Tone fits
# ------------------------------------------------------------------------------

class ToneFit:
    """Polynomial trend and sines fitted over one window."""

    def __init__(self, frequencies, amplitudes, phases, trend, start, stop, residual, floor):
        self.frequencies = frequencies
        self.amplitudes = amplitudes
        self.phases = phases
        self.trend = trend
        self.start = start
        self.stop = stop
        self.residual = residual
        self.floor = floor

    def amplitude(self, frequency):
        index = np.flatnonzero(np.isclose(self.frequencies, frequency, rtol=1e-9, atol=0))
        if index.size == 0:
            raise MeasureError(f"no tone at {frequency:g} Hz in the fit")
        return float(self.amplitudes[index[0]])

    @property
    def trend_change(self):
        """Trend at the end of the window less the trend at its start."""
        polyval = np.polynomial.polynomial.polyval
        return float(polyval(1.0, self.trend) - polyval(-1.0, self.trend))


def fit_tones(time, signal, frequencies, start, stop, order=2):
    """Fit a polynomial trend of the given order and sines at the given frequencies
    jointly by least squares over start..stop."""
    time, signal = _trace(time, signal)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be finite and positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("tone frequencies are repeated")
    if order < 0:
        raise MeasureError(f"trend order {order} is negative")
    highest = float(frequencies.max())
    check_window(time, start, stop, float(frequencies.min()))

    # raw resolution
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    step = float(np.max(np.diff(time[first:last + 1]))) if last > first else math.inf
    if step > 1 / (STEP_PER_PERIOD * highest):
        raise MeasureError(f"record too coarse: a step of {step:g} s in the window, "
                           f"at most {1 / (STEP_PER_PERIOD * highest):g} s allowed "
                           f"for {highest:g} Hz")

    # Resample onto a uniform midpoint grid, then fit with equal weights.
    count = max(math.ceil(GRID_PER_PERIOD * highest * (stop - start)),
                min(last - first + 1, GRID_LIMIT))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, signal)

    # design matrix
    unit = (2 * grid - (start + stop)) / (stop - start)
    columns = [unit ** power for power in range(order + 1)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)

    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("tone fit is singular (tones too close for the window?)")
    cosine = solution[order + 1::2]
    sine = solution[order + 2::2]
    residual = float(np.sqrt(np.mean((samples - matrix @ solution) ** 2)))

    # Tables carry about ten digits, so a tone under 1e-8 of the peak sample is rounding.
    floor = RESOLUTION * float(np.max(np.abs(samples)))
    return ToneFit(frequencies, np.hypot(cosine, sine), np.arctan2(-sine, cosine),
                   solution[:order + 1], start, stop, residual, floor)


def harmonic_fit(time, signal, fundamental, start, stop, highest=9, order=2):
    """Fit the fundamental and its harmonics 2..highest with a polynomial trend."""
    if highest < 1:
        raise MeasureError(f"highest harmonic {highest} is below 1")
    frequencies = fundamental * np.arange(1, highest + 1)
    return fit_tones(time, signal, frequencies, start, stop, order)


def thd_percent(amplitudes, floor=0.0):
    """Total harmonic distortion in percent, fundamental first, harmonics after.
    A fundamental at or below floor (for example a fit's floor) counts as absent."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2:
        raise MeasureError("THD needs a fundamental and at least one harmonic")
    if not np.all(np.isfinite(amplitudes)):
        raise MeasureError("harmonic amplitudes are not finite")
    if not amplitudes[0] > floor:
        raise MeasureError(f"no fundamental in the signal ({amplitudes[0]:.3g} V)")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# ------------------------------------------------------------------------------
# Output stage headroom
# ------------------------------------------------------------------------------

BOLTZMANN_PER_CHARGE = 8.617333262e-5   # V/K
ZERO_CELSIUS         = 273.15           # K

# VDS,sat of a weak-inversion device is taken as 4.4 UT at the run's
# temperature, where its channel carries 1 - exp(-4.4), or 98.8%, of the
# saturated current (0.130 V at 70 C, 0.104 V at 0 C).
SATURATION_UT        = 4.4


def celsius(text, what):
    """Parse a finite temperature in degrees Celsius given as text."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= -ZERO_CELSIUS:
        raise MeasureError(f"{what} '{text}' is not a temperature in C")
    return value


def saturation_voltage(temp_c):
    """VDS,sat in V of a weak-inversion device at temp_c degrees Celsius."""
    return SATURATION_UT * BOLTZMANN_PER_CHARGE * (temp_c + ZERO_CELSIUS)


class Headroom:
    """Least margins of a node above a floor and below a ceiling, with where they fell."""

    def __init__(self, low_margin, low_index, high_margin, high_index):
        self.low_margin = low_margin
        self.low_index = low_index
        self.high_margin = high_margin
        self.high_index = high_index


def headroom(signal, floor, ceiling):
    """Least margin of signal above floor and below ceiling, sample by sample."""
    arrays = [np.asarray(values, dtype=float) for values in (signal, floor, ceiling)]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise MeasureError("signal, floor and ceiling must be 1-D arrays of the same length")
    if arrays[0].size == 0:
        raise MeasureError("headroom of an empty record")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("signal, floor or ceiling holds NaN or infinite values")
    signal, floor, ceiling = arrays
    below = signal - floor
    above = ceiling - signal
    low, high = int(np.argmin(below)), int(np.argmin(above))
    return Headroom(float(below[low]), low, float(above[high]), high)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def _curve(frequency, values, quantity, name):
    """Checked arrays of a positive quantity over increasing positive frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError(f"frequency and {quantity} must be 1-D arrays of the same length")
    if frequency.size < 2:
        raise MeasureError(f"{name} has {frequency.size} points, at least 2 needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    if np.any(values <= 0):
        raise MeasureError(f"{name} holds a {quantity} of zero or below")
    return frequency, values


def _response(frequency, gain):
    frequency, gain = _curve(frequency, gain, "gain", "response")
    return np.log10(frequency), 20 * np.log10(gain)


def gain_db_at(frequency, gain, target):
    """Gain in dB at a frequency inside the sweep, interpolated against log frequency."""
    logs, level = _response(frequency, gain)
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep "
                           f"{frequency[0]:g}..{frequency[-1]:g} Hz")
    return float(np.interp(math.log10(target), logs, level))


def corner(frequency, gain, reference, side, drop_db=3.0):
    """Frequency nearest the reference, on the low or high side, where the gain first
    falls drop_db under its value at the reference, interpolated in dB against log f."""
    if side not in ("low", "high"):
        raise MeasureError(f"corner side '{side}' is neither low nor high")
    if not drop_db > 0:
        raise MeasureError(f"drop of {drop_db:g} dB is not positive")
    logs, level = _response(frequency, gain)
    frequency = np.asarray(frequency, dtype=float)
    target = gain_db_at(frequency, gain, reference) - drop_db

    if side == "high":
        indices = np.flatnonzero(frequency > reference)
    else:
        indices = np.flatnonzero(frequency < reference)[::-1]

    previous = (math.log10(reference), target + drop_db)
    for index in indices:
        if level[index] <= target:
            x0, y0 = previous
            x1, y1 = logs[index], level[index]
            return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))
        previous = (logs[index], level[index])

    edge = frequency[-1] if side == "high" else frequency[0]
    word = "above" if side == "high" else "below"
    raise MeasureError(f"gain never falls {drop_db:g} dB under its {reference:g} Hz value "
                       f"{word} it (searched to {edge:g} Hz)")


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

class CapacitorInstance:
    """One cap_cmim instance of a netlist."""

    def __init__(self, name, subckt, plus, minus, width_um, length_um, multiplier, line):
        self.name = name
        self.subckt = subckt
        self.plus = plus
        self.minus = minus
        self.width_um = width_um
        self.length_um = length_um
        self.multiplier = multiplier
        self.line = line

    @property
    def capacitance(self):
        return self.multiplier * cmim_capacitance(self.width_um, self.length_um)


class Capacitor:
    """Instances that join the same two nets in the same subcircuit."""

    def __init__(self, subckt, plus, minus):
        self.subckt = subckt
        self.plus = plus
        self.minus = minus
        self.instances = []

    @property
    def capacitance(self):
        return sum(instance.capacitance for instance in self.instances)


def cmim_capacitance(width_um, length_um):
    """MIM capacitance in farads as the kit's cap_cmim model computes it."""
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def spice_number(text):
    """Parse a SPICE number with an optional scale factor (9.13u, 9.13e-6, 2meg)."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read '{text}' as a number")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        for prefix, factor in SCALE_FACTORS:
            if suffix.startswith(prefix):
                return value * factor
        raise MeasureError(f"cannot read '{text}' as a number (unknown scale factor)")
    return value


def read_netlist(path):
    """Text of a netlist file, which must exist and hold more than blanks."""
    text = read_text(path)
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    return text


def logical_lines(text):
    """Numbered netlist lines with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"(;|\s\$).*", "", line).strip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation line with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line:
            lines.append((number, line))
    return lines


def read_capacitors(path):
    """Return every cap_cmim instance of a netlist, with the subcircuit it sits in."""
    path = pathlib.Path(path)
    text = read_netlist(path)

    instances = []
    stack = []
    control = False
    for number, line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
        keyword = tokens[0]

        # dot cards
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{path}:{number}: .subckt without a name")
            stack.append(tokens[1])
        elif keyword == ".ends":
            if not stack:
                raise MeasureError(f"{path}:{number}: .ends without .subckt")
            stack.pop()
        elif keyword == ".end":
            break
        if not keyword.startswith("x") or "cap_cmim" not in tokens[1:]:
            continue

        # cap_cmim instance
        where = f"{path}:{number}: {tokens[0]}"
        model = tokens.index("cap_cmim", 1)
        nodes = tokens[1:model]
        if len(nodes) != 2 or any("=" in node for node in nodes):
            raise MeasureError(f"{where} needs exactly two nets before cap_cmim")
        parameters = {}
        for token in tokens[model + 1:]:
            name, equals, value = token.partition("=")
            if not equals or not name or not value:
                raise MeasureError(f"{where}: cannot read '{token}'")
            parameters[name] = value
        sizes = {}
        for name in ("w", "l", "m"):
            if name not in parameters:
                if name == "m":
                    sizes[name] = 1.0
                    continue
                raise MeasureError(f"{where} has no {name}=")
            try:
                sizes[name] = spice_number(parameters[name])
            except MeasureError as error:
                raise MeasureError(f"{where}: {name}= {error}") from None
            if not sizes[name] > 0:
                raise MeasureError(f"{where}: {name}={parameters[name]} is not positive")
        instances.append(CapacitorInstance(
            tokens[0], stack[-1] if stack else "(top)", nodes[0], nodes[1],
            sizes["w"] * 1e6, sizes["l"] * 1e6, sizes["m"], number))
    return instances


def group_capacitors(instances):
    """Join instances across the same two nets of the same subcircuit, in either order."""
    groups = {}
    for instance in instances:
        key = (instance.subckt, frozenset((instance.plus, instance.minus)))
        if key not in groups:
            groups[key] = Capacitor(instance.subckt, instance.plus, instance.minus)
        groups[key].instances.append(instance)
    return list(groups.values())


def capacitance_ratio(capacitors):
    """Largest capacitance over smallest."""
    values = [capacitor.capacitance for capacitor in capacitors]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} capacitor(s) found, at least 2 needed for a ratio")
    return max(values) / min(values)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corner_names(path=LIMITS):
    """Names of the corners of the locked limits, in their order (typical first)."""
    try:
        corners = tomllib.loads(pathlib.Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    names = [corner.get("name") for corner in corners]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise MeasureError(f"{path}: no named [[corner]] tables")
    return names


# ------------------------------------------------------------------------------
# Sampled noise
# ------------------------------------------------------------------------------

def _spectrum(frequency, density):
    return _curve(frequency, density, "density", "spectrum")


def filter_transfer(frequency, pole, clock_hz):
    """Transfer of the charge-sharing filter F[k] = pole F[k-1] + (1 - pole) OUT[k]."""
    if not 0 < pole < 1:
        raise MeasureError(f"filter pole {pole} is not between 0 and 1")
    if not clock_hz > 0:
        raise MeasureError(f"clock of {clock_hz:g} Hz is not positive")
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / clock_hz)
    return (1 - pole) / (1 - pole * delay)


def hold_gain(frequency, clock_hz):
    """Magnitude of a zero-order hold of one clock period."""
    return np.abs(np.sinc(np.asarray(frequency, dtype=float) / clock_hz))


def sampled_gain(frequency, pole, clock_hz):
    """Gain of the sampler, filter and hold for a tone in the band."""
    return float(np.abs(filter_transfer(frequency, pole, clock_hz)) * hold_gain(frequency, clock_hz))


def alias_density(frequency, density, band_frequency, clock_hz):
    """One-sided density that sampling at clock_hz folds onto each band frequency.

    Sums the density at |f + m fclk| over every integer m whose alias lies
    within the sweep, interpolated in log terms. Aliases past the sweep's ends
    are not counted.
    """
    frequency, density = _spectrum(frequency, density)
    band_frequency = np.atleast_1d(np.asarray(band_frequency, dtype=float))
    if np.any(band_frequency <= 0) or np.any(band_frequency > clock_hz / 2):
        raise MeasureError(f"band frequencies must lie above 0 and at most {clock_hz / 2:g} Hz")
    logs = np.log(frequency)
    levels = np.log(density)
    low, high = frequency[0] * (1 - 1e-12), frequency[-1] * (1 + 1e-12)
    reach = math.ceil(frequency[-1] / clock_hz) + 1

    total = np.zeros(band_frequency.size)
    for order in range(-reach, reach + 1):
        alias = np.abs(band_frequency + order * clock_hz)
        inside = (alias >= low) & (alias <= high)
        total[inside] += np.exp(np.interp(np.log(alias[inside]), logs, levels))
    return total


def sampled_noise(frequency, density, pole, clock_hz, band, points=4000):
    """Power in the band at the held output of the sampled filter, from a
    one-sided density ahead of the sampler, in the density's unit times Hz."""
    frequency, density = _spectrum(frequency, density)
    low, high = band
    if not 0 < low < high <= clock_hz / 2:
        raise MeasureError(f"band {low:g} to {high:g} Hz does not lie under half the clock")
    if frequency[0] > low * (1 + 1e-9):
        raise MeasureError(f"density starts at {frequency[0]:g} Hz, above the band's {low:g} Hz")
    if frequency[-1] < clock_hz + high:
        raise MeasureError(f"density stops at {frequency[-1]:g} Hz, short of the first alias "
                           f"of the band at {clock_hz + high:g} Hz")
    grid = np.geomspace(low, high, points)
    shaped = (alias_density(frequency, density, grid, clock_hz)
              * np.abs(filter_transfer(grid, pole, clock_hz)) ** 2
              * hold_gain(grid, clock_hz) ** 2)
    return float(np.trapezoid(shaped * grid, np.log(grid)))


def column_estimate(frequency, output_density, input_density, pole, clock_hz, band,
                    reference_hz):
    """Input-referred noise at COL from the output and input spectra of .noise (V/rtHz).

    OUT's power is summed through the sampler's aliases into the band, and
    referred to the input by the gain to COL at the reference frequency, which
    is OUT's gain there (output over input density) times the sampler's.
    """
    frequency, output = _spectrum(frequency, output_density)
    _, source = _spectrum(frequency, input_density)
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError(f"{reference_hz:g} Hz lies outside the sweep "
                           f"{frequency[0]:g}..{frequency[-1]:g} Hz")
    gain = 10 ** np.interp(math.log10(reference_hz), np.log10(frequency),
                           np.log10(output / source))
    power = sampled_noise(frequency, output ** 2, pole, clock_hz, band)
    return math.sqrt(power) / (gain * sampled_gain(reference_hz, pole, clock_hz))
