# ==============================================================================
# model.py    channel model from its block parameters
# ==============================================================================

import math
import pathlib
import re

import numpy as np
from scipy import interpolate, optimize

from alcap import measure
from alcap.measure import CMIM_AREA, CMIM_PERIMETER, MeasureError, logical_lines, read_netlist, spice_number

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
BAND_HZ   = (10.0, 10e3)
REFERENCE_HZ = 1e3

ELECTRODE_SERIES   = 64e3
ELECTRODE_PARALLEL = 1.65e6
ELECTRODE_CAP      = 1.4e-9

# the kit scales the MIM area term, and cparasitic, at its capacitor corners
CAP_CORNER_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# OUT's density that the sampler folds into the band
ALIAS_SWEEP_HZ = (10.0, 10e6)

FAST_TIME_CONSTANTS = 10
TAIL_STEP_V         = 50e-3
TAIL_LIMIT_V        = 0.1e-3
RST_LIMIT_V         = 1e-3


ELECTRON_CHARGE = 1.602176634e-19

# the review's bound on each device's DC current into X or T, as a fraction of UT/R
LEAKAGE_FRACTION = 0.2


def four_kt(temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON_CHARGE


def leakage_limit(temp_c, conductance):
    """UT/(5R): the most DC current that one device may pass into X or T."""
    return LEAKAGE_FRACTION * thermal_voltage(temp_c) * conductance


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

EXPAND_DEPTH = 10


def _parameters(tokens, where):
    values = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise MeasureError(f"{where}: cannot read '{token}'")
        try:
            values[name] = spice_number(value)
        except MeasureError as error:
            raise MeasureError(f"{where}: {name}= {error}") from None
    return values


def _definitions(path):
    """Body of every subcircuit of a netlist as numbered token lists, first definition kept."""
    definitions = {}
    current = None
    for number, line in logical_lines(read_netlist(path)):
        tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{path}:{number}: .subckt without a name")
            if current is not None:
                raise MeasureError(f"{path}:{number}: .subckt {tokens[1]} inside {current[0]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{path}:{number}: .ends without .subckt")
            definitions.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append((number, tokens))
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return definitions


def _element_nets(tokens, where):
    """Positions of an element's nets among its tokens."""
    kind = tokens[0][0]
    if kind == "x":
        names = [index for index, token in enumerate(tokens) if index and "=" not in token]
        if len(names) < 2:
            raise MeasureError(f"{where}: {tokens[0]} has no nets and subcircuit")
        return names[:-1]
    if kind in "crl":
        return [1, 2]
    raise MeasureError(f"{where}: cannot expand element {tokens[0]}")


class Subcircuit:
    """Elements of one subcircuit, with the subcircuits of the same netlist
    that it instantiates expanded in place.

    An inner net becomes INSTANCE_NET and an inner element INSTANCE.NAME,
    so a schematic reads as the extraction names its nets (xota_tail) and a
    device keeps its path for a probe (xpr.xr).
    """

    def __init__(self, path, name):
        self.path = pathlib.Path(path)
        self.name = name.lower()
        definitions = _definitions(self.path)
        if self.name not in definitions:
            raise MeasureError(f"{self.path}: no subcircuit {name}")
        self.lines = []
        self.expanded = []
        self._expand(definitions, self.name, "", {}, 0)

    def _expand(self, definitions, name, path, bound, depth):
        if depth > EXPAND_DEPTH:
            raise MeasureError(f"{self.path}: subcircuits nest deeper than {EXPAND_DEPTH} "
                               f"under {self.name}")
        prefix = path.replace(".", "_")
        _ports, body = definitions[name]
        for number, tokens in body:
            where = f"{self.path}:{number}"
            kind = tokens[0][0]
            if not path and kind != "x":
                self.lines.append((where, tokens))
                continue

            # nets and name in the parent's terms
            positions = _element_nets(tokens, where)
            renamed = list(tokens)
            if path:
                for position in positions:
                    net = tokens[position]
                    renamed[position] = bound.get(net, net if net == "0" else f"{prefix}_{net}")
                renamed[0] = f"{path}.{tokens[0]}"

            # instance of a subcircuit of this netlist
            child = tokens[positions[-1] + 1] if kind == "x" else None
            if child not in definitions:
                self.lines.append((where, renamed))
                continue
            if any("=" in token for token in tokens):
                raise MeasureError(f"{where}: {tokens[0]} passes parameters to {child}, "
                                   f"which cannot be expanded")
            child_ports = definitions[child][0]
            nets = [renamed[position] for position in positions]
            if len(nets) != len(child_ports):
                raise MeasureError(f"{where}: {tokens[0]} connects {len(nets)} nets to the "
                                   f"{len(child_ports)} ports of {child}")
            self.expanded.append(renamed[0])
            self._expand(definitions, child, renamed[0], dict(zip(child_ports, nets)), depth + 1)


CAPACITOR_KINDS = ("wire", "cap_cmim", "cparasitic")


def read_capacitances(path, subckt, cap_corner="typ", kinds=CAPACITOR_KINDS):
    """Capacitance between every pair of nets of one subcircuit, in farads.

    Counts plain C elements (extracted wires), cap_cmim and cparasitic
    instances, or those of the kinds given. Keys are sorted pairs of
    lower-case net names. A subcircuit with no capacitor at all is an error,
    and one with none of the kinds given returns no pairs.
    """
    if cap_corner not in CAP_CORNER_SCALE:
        raise MeasureError(f"unknown capacitor corner '{cap_corner}'")
    unknown = [kind for kind in kinds if kind not in CAPACITOR_KINDS]
    if unknown:
        raise MeasureError(f"unknown capacitor kind {', '.join(unknown)}")
    scale = CAP_CORNER_SCALE[cap_corner]
    body = Subcircuit(path, subckt)

    pairs = {}
    found = False
    for where, tokens in body.lines:
        keyword = tokens[0]

        # extracted wire
        if keyword.startswith("c"):
            if len(tokens) < 4:
                raise MeasureError(f"{where}: capacitor {tokens[0]} needs two nets and a value")
            try:
                value = spice_number(tokens[3].removeprefix("c="))
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
            nets = tokens[1:3]
            kind = "wire"

        # kit capacitors
        elif keyword.startswith("x") and len(tokens) >= 4 and tokens[3] in ("cap_cmim",
                                                                            "cparasitic"):
            nets = tokens[1:3]
            kind = tokens[3]
            values = _parameters(tokens[4:], where)
            multiplier = values.get("m", 1.0)
            if kind == "cap_cmim":
                if "w" not in values or "l" not in values:
                    raise MeasureError(f"{where}: cap_cmim {tokens[0]} has no w= or l=")
                width, length = values["w"] * 1e6, values["l"] * 1e6
                value = multiplier * (scale * CMIM_AREA * width * length
                                      + CMIM_PERIMETER * 2 * (width + length))
            else:
                if "c" not in values:
                    raise MeasureError(f"{where}: cparasitic {tokens[0]} has no c=")
                value = multiplier * scale * values["c"]
        else:
            continue

        if not value >= 0 or not math.isfinite(value):
            raise MeasureError(f"{where}: capacitance {value} is not a finite positive value")
        found = True
        if kind not in kinds or nets[0] == nets[1]:
            continue
        key = tuple(sorted(nets))
        pairs[key] = pairs.get(key, 0.0) + value

    if not found:
        raise MeasureError(f"{path}: no capacitor in {subckt}")
    return pairs


def capacitance(pairs, a, b):
    return pairs.get(tuple(sorted((a.lower(), b.lower()))), 0.0)


def eliminate_node(pairs, net):
    """Pairs with a node that only capacitors reach folded into its neighbours.

    Each pair of the node's neighbours gains Ci Cj / sum of the node's
    capacitances (the star-delta transform), which is exact at every
    frequency. Pairs without the node come back unchanged.
    """
    net = net.lower()
    star = {(b if a == net else a): value for (a, b), value in pairs.items() if net in (a, b)}
    if not star:
        return dict(pairs)
    total = sum(star.values())
    if not total > 0:
        raise MeasureError(f"node {net} has no capacitance to fold")
    folded = {key: value for key, value in pairs.items() if net not in key}
    neighbours = sorted(star)
    for index, first in enumerate(neighbours):
        for second in neighbours[index + 1:]:
            key = tuple(sorted((first, second)))
            folded[key] = folded.get(key, 0.0) + star[first] * star[second] / total
    return folded


def capacitance_to_others(pairs, net, exclude=()):
    """Total capacitance from one net to every net not excluded."""
    net = net.lower()
    skip = {name.lower() for name in exclude} | {net}
    return sum(value for (a, b), value in pairs.items()
               if net in (a, b) and (b if a == net else a) not in skip)


def find_device(path, subckt, nets, model, either_way=False):
    """Instance name of the one device of a model on the given nets, in order; None matches any net.

    With either_way, a MOS device also matches with its drain and source
    swapped, as an extraction may list them.
    """
    nets = [None if net is None else net.lower() for net in nets]
    orders = [nets]
    if either_way:
        orders.append([nets[2], nets[1], nets[0]] + nets[3:])

    def fits(order, terminals):
        return len(terminals) == len(order) and all(net in (None, terminal)
                                                    for net, terminal in zip(order, terminals))

    matches = []
    for _where, tokens in Subcircuit(path, subckt).lines:
        if tokens[0].split(".")[-1].startswith("x") and model.lower() in tokens:
            position = tokens.index(model.lower())
            terminals = tokens[1:position]
            if any(fits(order, terminals) for order in orders):
                matches.append(tokens[0])
    if len(matches) != 1:
        wanted = " ".join(net or "*" for net in nets)
        raise MeasureError(f"{path}: {len(matches)} {model} devices on {wanted} "
                           f"in {subckt}, exactly one expected")
    return matches[0]


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_TERMINALS = "dgsb"


def devices_on(path, subckt, net):
    """Every MOS device of subckt with a terminal on net, as (instance, model, terminals).

    terminals holds the letters d, g, s and b of those on net.
    """
    net = net.lower()
    devices = []
    for where, tokens in Subcircuit(path, subckt).lines:
        if not tokens[0].split(".")[-1].startswith("x"):
            continue
        models = [token for token in tokens[1:] if token in MOS_MODELS]
        if not models:
            continue
        position = tokens.index(models[0])
        if position != len(MOS_TERMINALS) + 1:
            raise MeasureError(f"{where}: {tokens[0]} has {position - 1} nets "
                               f"before {models[0]}, four expected")
        letters = "".join(letter for letter, terminal in zip(MOS_TERMINALS, tokens[1:position])
                          if terminal == net)
        if letters:
            devices.append((tokens[0], models[0], letters))
    return devices


def terminal_current(currents, letters):
    """DC current from a net into a MOS device, from its d, g, s and b currents.

    letters names the device's terminals on the net. PSP swaps drain and source
    so that VDS >= 0, so a net on only one of them gets the larger of the two
    currents: a bound that is exact when the net is the one at higher potential.
    """
    total = 0.0
    channel = [currents[letter] for letter in "ds"]
    if "d" in letters and "s" in letters:
        total += sum(channel)
    elif "d" in letters or "s" in letters:
        total += max(channel, key=abs)
    for letter in "gb":
        if letter in letters:
            total += currents[letter]
    return total


# ------------------------------------------------------------------------------
# Capacitor network
# ------------------------------------------------------------------------------

def gain_capacitance(c2, c3, c4):
    """Equivalent feedback capacitance of the T-network."""
    return c2 * c4 / (c2 + c3 + c4)


def ideal_gain(c1, c2, c3, c4):
    return c1 / gain_capacitance(c2, c3, c4)


def noise_gain(c1, c2, c3, c4, c_in):
    """OTA noise to the input: (C1 + C2 (C3 + C4)/(C2 + C3 + C4) + Cin) / C1."""
    return (c1 + c2 * (c3 + c4) / (c2 + c3 + c4) + c_in) / c1


class Core:
    """Capacitances of alcap_core that the channel's equations use."""

    def __init__(self, pairs):
        self.c1 = capacitance(pairs, "elec", "x")
        self.c2 = capacitance(pairs, "x", "t")
        self.c4 = capacitance(pairs, "out", "t")
        self.x_out = capacitance(pairs, "x", "out")
        self.x_y = capacitance(pairs, "x", "y")
        self.t_y = capacitance(pairs, "t", "y")
        self.elec_out = capacitance(pairs, "elec", "out")
        self.elec_t = capacitance(pairs, "elec", "t")
        self.c3 = capacitance_to_others(pairs, "t", exclude=("x", "out", "y", "elec"))
        self.elec_ground = capacitance_to_others(pairs, "elec", exclude=("x", "t", "out"))
        self.out_static = capacitance_to_others(
            pairs, "out", exclude=("x", "t", "y", "elec"))
        missing = [name for name in ("c1", "c2", "c3", "c4") if not getattr(self, name) > 0]
        if missing:
            raise MeasureError(f"alcap_core has no {', '.join(missing)} "
                               f"(nets elec, x, t, out, vss)")

    @property
    def t_total(self):
        return self.c2 + self.c3 + self.c4

    @property
    def gain_c(self):
        return gain_capacitance(self.c2, self.c3, self.c4)

    def source_c(self):
        """Capacitance from X to AC ground outside the OTA, OUT held."""
        return self.c1 + self.c2 * (self.c3 + self.c4) / self.t_total + self.x_out + self.x_y

    def load_c(self):
        """Load of the T-network, C5 and the wires at OUT, X held."""
        return self.c4 * (self.c2 + self.c3) / self.t_total + self.out_static


def ota_wiring(pairs):
    """Extracted wires at X and inside the OTA, in the OTA testbench's nets.

    Each entry is (net, net, farads). X becomes INN, xota_NAME the testbench's
    xota.NAME, the bias lines keep their names and every other net is ground.
    """
    ports = {"x": "inn", "ref": "ref", "out": "out", "vdd": "vdd", "vss": "0",
             "vbp": "vbp", "vbpc": "vbpc", "vbn": "ibias", "vbnc": "vbnc"}
    wires = []
    for (a, b), value in sorted(pairs.items()):
        if {a, b} & {"elec", "t", "y"} and "x" in (a, b):
            continue
        if {a, b} in ({"x", "out"},):
            continue
        inner = [net for net in (a, b) if net == "x" or net.startswith("xota_")]
        if not inner:
            continue
        nets = [ports.get(net, "xota." + net[5:] if net.startswith("xota_") else "0")
                for net in (a, b)]
        if nets[0] == nets[1]:
            continue
        wires.append((nets[0], nets[1], value))
    return wires


# ------------------------------------------------------------------------------
# Electrode
# ------------------------------------------------------------------------------

def electrode_impedance(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return ELECTRODE_SERIES + ELECTRODE_PARALLEL / (1 + s * ELECTRODE_PARALLEL * ELECTRODE_CAP)


def electrode_density(frequency, temp_c):
    """Thermal noise of the electrode model, V^2/Hz."""
    return four_kt(temp_c) * np.real(electrode_impedance(frequency))


# ------------------------------------------------------------------------------
# Noise density fit
# ------------------------------------------------------------------------------

class NoiseFit:
    """Density white + flicker / f^slope, V^2/Hz."""

    def __init__(self, white, flicker, slope):
        self.white = white
        self.flicker = flicker
        self.slope = slope

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker / frequency ** self.slope

    def corner_hz(self):
        return (self.flicker / self.white) ** (1 / self.slope)


def fit_density(frequency, density):
    """Fit white and flicker terms to a noise density in V^2/Hz, in log terms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 5:
        raise MeasureError("a noise fit needs at least 5 points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise MeasureError("a noise density must be finite and positive")

    def residual(parameters):
        white, flicker, slope = np.exp(parameters[0]), np.exp(parameters[1]), parameters[2]
        return np.log(white + flicker / frequency ** slope) - np.log(density)

    white0 = float(np.min(density))
    flicker0 = float(density[0] * frequency[0])
    result = optimize.least_squares(residual, [math.log(white0), math.log(flicker0), 1.0],
                                    bounds=([-200, -200, 0.3], [0, 0, 2.5]))
    if not result.success:
        raise MeasureError(f"noise fit failed: {result.message}")
    fit = NoiseFit(math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2]))
    worst = float(np.max(np.abs(result.fun)))
    if worst > math.log(1.5):
        raise MeasureError(f"noise fit misses the density by a factor of {math.exp(worst):.2f}")
    return fit


def integrate(frequency, density, low, high):
    """Integral of a density over low..high, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density must be finite and not negative")
    grid = np.geomspace(low, high, 2000)
    floor = np.log(np.maximum(density, 1e-300))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), floor))
    return float(np.trapezoid(values * grid, np.log(grid)))


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

class Channel:
    """The amplifier's small-signal equations at X, T, OUT and ELEC.

    ota_gain(f) returns OUT/INN of the OTA, complex. r_conductance is R's
    conductance from Y to X, rt_conductance RT's from T to VT.
    """

    def __init__(self, core, ota_gain, ota_cin, ota_creverse, ls_gain,
                 r_conductance, rt_conductance=0.0):
        self.core = core
        self.ota_gain = ota_gain
        self.ota_cin = ota_cin
        self.ota_creverse = ota_creverse
        self.ls_gain = ls_gain
        self.r_conductance = r_conductance
        self.rt_conductance = rt_conductance

    def with_conductance(self, r_conductance):
        return Channel(self.core, self.ota_gain, self.ota_cin, self.ota_creverse,
                       self.ls_gain, r_conductance, self.rt_conductance)

    def solve(self, frequency):
        """Transfer of each source to OUT and to T.

        Sources are VSRC (also the electrode's noise), the OTA's input noise
        in series with INN, a current into X and a current into T.
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        core = self.core
        a = self.ls_gain
        s = 2j * np.pi * frequency
        g = self.r_conductance
        gt = self.rt_conductance
        y_el = 1 / electrode_impedance(frequency)
        gain = self.ota_gain(frequency)
        one = np.ones_like(s)
        zero = np.zeros_like(s)

        # unknowns ELEC, X, T, OUT
        matrix = np.zeros((frequency.size, 4, 4), dtype=complex)
        sources = np.zeros((frequency.size, 4, 4), dtype=complex)

        # ELEC: electrode, C1, wires to OUT and T and ground
        matrix[:, 0] = np.stack([y_el + s * (core.c1 + core.elec_out + core.elec_t
                                             + core.elec_ground),
                                 -s * core.c1, -s * core.elec_t, -s * core.elec_out], -1)
        sources[:, 0, 0] = y_el

        # X: C1, C2, wires to OUT and Y, OTA input, R from Y
        x_self = (s * (core.c1 + core.c2 + core.x_out + core.x_y + self.ota_cin) + g)
        matrix[:, 1] = np.stack([-s * core.c1, x_self, -s * core.c2,
                                 -(s * (core.x_out + a * core.x_y + self.ota_creverse)
                                   + g * a)], -1)
        sources[:, 1, 2] = one

        # T: C2, C3, C4, wire to Y, RT
        matrix[:, 2] = np.stack([-s * core.elec_t, -s * core.c2,
                                 s * (core.t_total + core.t_y + core.elec_t) + gt,
                                 -s * (core.c4 + a * core.t_y)], -1)
        sources[:, 2, 3] = one

        # OUT = A (X - vn)
        matrix[:, 3] = np.stack([zero, -gain, zero, one], -1)
        sources[:, 3, 1] = -gain

        solution = np.linalg.solve(matrix, sources)
        return {"out": solution[:, 3, :], "t": solution[:, 2, :]}

    def gain(self, frequency):
        return self.solve(frequency)["out"][:, 0]

    def midband_gain(self):
        return float(abs(self.gain(REFERENCE_HZ)[0]))

    def high_pass_hz(self, drop_db=3.0):
        """Frequency below 1 kHz where the gain has fallen by drop_db."""
        target = self.midband_gain() * 10 ** (-drop_db / 20)

        def excess(log_frequency):
            return abs(self.gain(math.exp(log_frequency))[0]) - target

        low, high = math.log(1e-4), math.log(REFERENCE_HZ)
        if excess(low) > 0:
            raise MeasureError("gain has not fallen by 3 dB at 0.1 mHz")
        return math.exp(optimize.brentq(excess, low, high, xtol=1e-6))

    def output_density(self, frequency, ota_density, temp_c):
        """Noise density at OUT of each source, V^2/Hz."""
        transfer = np.abs(self.solve(frequency)["out"]) ** 2
        return {
            "electrode": electrode_density(frequency, temp_c) * transfer[:, 0],
            "ota": ota_density(frequency) * transfer[:, 1],
            "r": four_kt(temp_c) * self.r_conductance * transfer[:, 2],
            "rt": four_kt(temp_c) * self.rt_conductance * transfer[:, 3],
        }

    def input_noise(self, ota_density, temp_c, band=BAND_HZ):
        """Noise at OUT over the band, referred to the input by the 1 kHz gain, Vrms."""
        frequency = np.geomspace(band[0], band[1], 1500)
        shares = self.output_density(frequency, ota_density, temp_c)
        gain = self.midband_gain()
        return {name: math.sqrt(integrate(frequency, density, *band)) / gain
                for name, density in shares.items()}

    def column_noise(self, ota_density, temp_c, sampler, band=BAND_HZ):
        """Noise at COL over the band, from OUT's density summed through the sampler's
        aliases, referred to the input by the 1 kHz gain to COL, Vrms."""
        frequency = np.geomspace(*ALIAS_SWEEP_HZ, 3000)
        density = sum(self.output_density(frequency, ota_density, temp_c).values())
        power = sampler.column_power(frequency, density, band)
        return math.sqrt(power) / (self.midband_gain() * sampler.gain(REFERENCE_HZ))

    def t_ratio(self, frequency):
        """T against OUT for a tone from the source."""
        result = self.solve(frequency)
        return complex(result["t"][0, 0] / result["out"][0, 0])


def noise_error_pct(model, transistor):
    return 100 * (model - transistor) / transistor


# ------------------------------------------------------------------------------
# Switched-capacitor low-pass
# ------------------------------------------------------------------------------

def sampled_corner_hz(pole, clock_hz):
    """-3 dB frequency of (1 - z)/(1 - z e^-sT) for a pole z per clock."""
    if not 0 < pole < 1:
        raise MeasureError(f"filter pole {pole} is not between 0 and 1")
    cosine = 1 - (1 - pole) ** 2 / (2 * pole)
    return clock_hz * math.acos(cosine) / (2 * math.pi)


def filter_pole(c6, c7):
    """Charge sharing of C6 onto C7 every clock."""
    return c7 / (c6 + c7)


def low_pass_hz(c6, c7, clock_hz):
    return sampled_corner_hz(filter_pole(c6, c7), clock_hz)


def filter_capacitances(path, cap_corner="typ"):
    """C6 (A to B), the wires on A and C7 (F to every net but A) of alcap_lpf, farads."""
    pairs = read_capacitances(path, "alcap_lpf", cap_corner)
    c6 = capacitance(pairs, "a", "b")
    c6_wire = capacitance_to_others(pairs, "a", exclude=("b", "out"))
    c7 = capacitance_to_others(pairs, "f", exclude=("a",))
    if not (c6 > 0 and c7 > 0):
        raise MeasureError(f"{path}: alcap_lpf has no C6 (a to b) or C7 (f to vss)")
    return c6, c6_wire, c7


class Sampler:
    """S1 and S3 track OUT onto C6 through a pole, C6 shares its charge with
    C7 once a clock, and F holds until the next share.

    c6 is the capacitance that phase 1 charges to OUT (C6 and A's wires).
    """

    def __init__(self, c6, c7, clock_hz, track_hz=math.inf):
        if not (c6 > 0 and c7 > 0 and clock_hz > 0 and track_hz > 0):
            raise MeasureError("the sampler needs positive C6, C7, clock and tracking pole")
        self.c6 = c6
        self.c7 = c7
        self.clock_hz = clock_hz
        self.track_hz = track_hz

    @property
    def pole(self):
        return filter_pole(self.c6, self.c7)

    def tracking(self, frequency):
        """Power transfer of the tracking pole."""
        return 1 / (1 + (np.asarray(frequency, dtype=float) / self.track_hz) ** 2)

    def gain(self, frequency):
        """Gain from OUT to COL's held level for a tone in the band."""
        return float(np.sqrt(self.tracking(frequency))
                     * measure.sampled_gain(frequency, self.pole, self.clock_hz))

    def column_power(self, frequency, density, band=BAND_HZ):
        """Power in the band at F from a one-sided density at OUT, V^2."""
        shaped = np.asarray(density, dtype=float) * self.tracking(frequency)
        return measure.sampled_noise(frequency, shaped, self.pole, self.clock_hz, band)

    def ktc_density(self, frequency, temp_c):
        """One-sided density at F of the switches' own noise, V^2/Hz.

        Phase 1 leaves kT/C6 on C6 and phase 2 leaves kT C6/(C7 (C6 + C7)) on F,
        each a white sequence: the first takes the filter's path, the second
        the recursion alone.
        """
        kt = BOLTZMANN * (temp_c + 273.15)
        track = kt / self.c6
        share = kt * self.c6 / (self.c7 * (self.c6 + self.c7))
        transfer = np.abs(measure.filter_transfer(frequency, self.pole, self.clock_hz)) ** 2
        hold = measure.hold_gain(frequency, self.clock_hz) ** 2
        return 2 / self.clock_hz * hold * transfer * (track + share / (1 - self.pole) ** 2)

    def ktc_power(self, temp_c, band=BAND_HZ, points=4000):
        """Power of the switches' own noise in the band at F, V^2."""
        grid = np.geomspace(band[0], band[1], points)
        return float(np.trapezoid(self.ktc_density(grid, temp_c) * grid, np.log(grid)))


def fit_filter_pole(samples, inputs):
    """Fit F[k+1] = z F[k] + b u[k] + d to F sampled once per clock."""
    samples = np.asarray(samples, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if samples.size < 6 or inputs.size != samples.size:
        raise MeasureError("a filter fit needs at least 6 samples and an input for each")
    design = np.column_stack([samples[:-1], inputs[:-1], np.ones(samples.size - 1)])
    (pole, weight, offset), *_ = np.linalg.lstsq(design, samples[1:], rcond=None)
    if not 0 < pole < 1:
        raise MeasureError(f"filter pole {pole:.4f} from the step is not between 0 and 1")
    return float(pole), float(weight / (1 - pole))


# ------------------------------------------------------------------------------
# Pseudo-resistor
# ------------------------------------------------------------------------------

def conductance(voltage, current):
    """Slope of a current through zero voltage, from a straight-line fit near zero."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    near = np.abs(voltage) <= 5e-3 + 1e-12
    if np.count_nonzero(near) < 3:
        raise MeasureError("conductance needs at least 3 points within 5 mV of zero")
    slope, _offset = np.polyfit(voltage[near], current[near], 1)
    if not slope > 0:
        raise MeasureError(f"conductance {slope:.3e} S is not positive")
    return float(slope)


def t_pole_hz(t_conductance, t_capacitance):
    """Pole of T: its DC conductance to VT over its capacitance, OUT and X held."""
    return t_conductance / (2 * math.pi * t_capacitance)


def high_pass_hz(r_conductance, ls_gain, gain_c):
    """First-order corner of the DC loop: R's current through Cgain."""
    return r_conductance * ls_gain / (2 * math.pi * gain_c)


class Surface:
    """R's current into X against Y - X and T - VT, from a grid."""

    def __init__(self, y_offset, t_offset, current):
        y_values = np.unique(np.round(np.asarray(y_offset, dtype=float), 9))
        t_values = np.unique(np.round(np.asarray(t_offset, dtype=float), 9))
        if y_values.size < 4 or t_values.size < 4:
            raise MeasureError("the R surface needs at least 4 values of Y and of T")
        if y_values.size * t_values.size != np.size(current):
            raise MeasureError(f"the R surface has {np.size(current)} points, not "
                               f"{y_values.size} by {t_values.size}")
        grid = np.full((y_values.size, t_values.size), np.nan)
        rows = np.searchsorted(y_values, np.round(y_offset, 9))
        columns = np.searchsorted(t_values, np.round(t_offset, 9))
        grid[rows, columns] = current
        if np.isnan(grid).any():
            raise MeasureError("the R surface is not a full grid")
        self.y = y_values
        self.t = t_values
        self.spline = interpolate.RectBivariateSpline(y_values, t_values, grid, kx=3, ky=3)

    def current(self, y_offset, t_offset):
        y_offset = np.asarray(y_offset, dtype=float)
        t_offset = np.asarray(t_offset, dtype=float)
        if (y_offset.min() < self.y[0] - 1e-9 or y_offset.max() > self.y[-1] + 1e-9
                or t_offset.min() < self.t[0] - 1e-9 or t_offset.max() > self.t[-1] + 1e-9):
            raise MeasureError("a swing leaves the simulated R surface")
        return self.spline.ev(y_offset, t_offset)

    def resting_y(self):
        """Y - X where R carries no net current into X."""
        def net(y_offset):
            return float(self.current(y_offset, 0.0))
        return optimize.brentq(net, self.y[0] / 2, self.y[-1] / 2, xtol=1e-7)


def settled_shift(surface, amplitude, ls_gain, t_ratio, points=256):
    """DC shift of OUT at which R's current averages to zero over a tone.

    amplitude is the tone's peak at OUT. Y swings by ls_gain times OUT and T
    by t_ratio times OUT around VT, which RT holds at DC.
    """
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    swing = amplitude * np.sin(phase)
    resting = surface.resting_y()
    leak = float(surface.current(resting, 0.0))

    def mean_current(shift):
        return float(np.mean(surface.current(resting + ls_gain * (shift + swing),
                                             t_ratio * swing))) - leak

    reach = min(surface.y[-1] - resting, resting - surface.y[0]) / ls_gain - amplitude
    if reach <= 0:
        raise MeasureError(f"a {amplitude * 1e3:.0f} mV swing leaves the simulated R surface")
    low, high = -0.999 * reach, 0.999 * reach
    if mean_current(low) * mean_current(high) > 0:
        raise MeasureError(f"no settled level within {reach * 1e3:.0f} mV for a "
                           f"{amplitude * 1e3:.0f} mV swing")
    return optimize.brentq(mean_current, low, high, xtol=1e-7)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def time_constant(corner_hz):
    return 1 / (2 * math.pi * corner_hz)


def tail_settle_s(gain, c1):
    """Time for the electrode's own tail after a 50 mV step to fall under 0.1 mV at OUT."""
    tail = gain * TAIL_STEP_V * c1 / (ELECTRODE_CAP + c1)
    tau = ELECTRODE_PARALLEL * (ELECTRODE_CAP + c1)
    return tau * math.log(max(tail / TAIL_LIMIT_V, 1.0))


def settle_time(time, signal, final, limit):
    """Time after which a signal stays within limit of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    outside = np.nonzero(np.abs(signal - final) > limit)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise MeasureError(f"not within {limit * 1e3:g} mV of {final:.4f} V "
                           f"by the end ({time[-1] * 1e3:g} ms)")
    return float(time[outside[-1] + 1])
