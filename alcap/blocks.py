# ==============================================================================
# blocks.py    block testbenches of the channel model
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from alcap.measure import MeasureError
from alcap.model import ALIAS_SWEEP_HZ

ROOT = pathlib.Path(__file__).resolve().parents[1]

REF_V      = 0.25
IBIAS_A    = 1e-6
MID_CODE   = 4
CODES      = range(8)
TIMEOUT_S  = 300

# a figure line of ngspice's print or meas output
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()\[\].,]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.I)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

class Corner:
    """Files and figures of the run's corner, from the sign-off environment."""

    def __init__(self, header, netlist, folder, name, vdd, temp, cap):
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.cap = cap

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        values = {}
        for key in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP"):
            value = environment.get(f"SIGNOFF_{key}", "").strip()
            if not value:
                raise MeasureError(f"SIGNOFF_{key} is not set")
            values[key] = value
        for key in ("HEADER", "NETLIST"):
            if not pathlib.Path(values[key]).is_file():
                raise MeasureError(f"SIGNOFF_{key} {values[key]}: no such file")
        if not pathlib.Path(values["DIR"]).is_dir():
            raise MeasureError(f"SIGNOFF_DIR {values['DIR']} is not a folder")
        try:
            vdd = float(values["VDD"])
            temp = float(values["TEMP"])
        except ValueError:
            raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        cap = environment.get("SIGNOFF_CAP", "").strip() or "typ"
        return cls(values["HEADER"], values["NETLIST"], values["DIR"], values["CORNER"],
                   vdd, temp, cap)


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run_deck(corner, name, text):
    """Write NAME.sp into the run folder, run ngspice on it and return its log."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran longer than {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice stopped with exit {result.returncode} "
                           f"(see {log})")
    problem = log_error(output)
    if problem:
        raise MeasureError(f"{name}: {problem} (see {log})")
    return output


FATAL     = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|doAnalyses|"
                       r"no simulations run", re.I)
SINGULAR  = re.compile(r"singular matrix", re.I)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def log_error(output):
    """First line of an ngspice log that voids its results, or None.

    A singular matrix counts only where gmin or source stepping did not get
    past it. The extracted core meets one in the first Newton step of its
    operating point at ff_hot, at the node between two rhigh segments, and
    gmin stepping then converges.
    """
    lines = output.splitlines()
    for line in lines:
        if FATAL.search(line):
            return line.strip()
    singular = [line.strip() for line in lines if SINGULAR.search(line)]
    recovered = sum(1 for line in lines if RECOVERED.search(line))
    if len(singular) > recovered:
        return singular[0]
    return None


def read_figures(text, names, what="log"):
    """Return the named 'name = number' figures of an ngspice log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        if key in names:
            if key in found:
                raise MeasureError(f"{what}: {key} printed more than once")
            found[key] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{what}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{what}: {', '.join(bad)} is not finite")
    return found


def read_columns(path, columns, min_rows=2):
    """Read an ngspice wrdata file of named columns, with no order required."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names "
                               f"{len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return {name.lower(): data[:, header.index(name.lower())] for name in columns}


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def _head(title, corner, *includes):
    lines = [f"* ALCAP model: {title}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines) + "\n"


BIAS = """
VDD   VDD   0     {vdd}
VREF  REF   0     0.25
IBIAS VDD   IBIAS 1u
XBIAS IBIAS REF VBNC VBP VBPC VBLS VOREF VSHIFT VDD 0 VFAST alcap_bias
"""

# X and T are teraohm nodes, as in the channel's fixture
SOLVER = """
.option gmin=1e-18 abstol=1e-18 itl1=1000
"""


def _code_sources(code):
    return "".join(f"VTN{bit} TUNE{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n"
                   for bit in (2, 1, 0))


def _alter_code(code):
    return "".join(f"alter vtn{bit} dc={'$&vdd' if code >> bit & 1 else 0}\n"
                   for bit in (2, 1, 0))


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

def ota_deck(corner, source_farad, load_farad, wiring=()):
    """OTA with its bias, open loop at AC with its DC level held by a slow loop.

    wiring holds (node, node, farad) lines in the deck's node names, for the
    extracted wires between the OTA's own nets.
    """
    wires = "".join(f"CW{index} {a} {b} {value:.6g}\n"
                    for index, (a, b, value) in enumerate(wiring))
    return _head("OTA", corner, "cells/alcap_ota.spice") + BIAS + f"""
XOTA  INN REF OUT VBP VBPC IBIAS VBNC VDD 0 alcap_ota
CL    OUT 0 {load_farad:.6g}
{wires}
* DC loop: INN follows OUT less the level shift, below 1 mHz
BFB   FBS   0 v = v(out) - v(voref) + v(ref)
RLP   FBS   INDC 1k noisy=0
CLP   INDC  0 1
RDC   INDC  INN 1e15 noisy=0

* source capacitance of X, and a short at OUT that the control section closes
CS    VIN   INN {source_farad:.6g}
VIN   VIN   0 dc 0 ac 1
VM    OUT   OG dc 0 ac 0
CG    OG    0 1e-18
HI    NI    0 VM 1
{SOLVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ota_out = v(out)
let ota_offset = v(inn) - v(ref)
print ota_out ota_offset

* open-loop gain
ac dec 20 1 100meg
let gain_re = real(v(out)/v(inn))
let gain_im = imag(v(out)/v(inn))
wrdata ota_gain.txt gain_re gain_im

* output shorted: transconductance, input admittance and noise
alter cg = 1
ac lin 1 1k 1k
let ota_gm = mag(i(vm)/v(inn))
let ota_cin = real((v(vin) - v(inn)) * {source_farad:.6g} / v(inn))
print ota_gm ota_cin
noise v(ni) vin dec 20 1 1meg 1
setplot previous
wrdata ota_noise.txt inoise_spectrum
setplot ac2

* reverse admittance, INN held
alter vin acmag = 0
alter vm acmag = 1
alter cs = 1
ac lin 1 1k 1k
let ota_creverse = imag(i(vin) / v(out)) / (2 * pi * 1k)
print ota_creverse
.endc
.end
"""


# ------------------------------------------------------------------------------
# Pseudo-resistor, level shift and tune
# ------------------------------------------------------------------------------

def pseudores_deck(corner, codes=CODES, grid=True):
    """R's current into X against Y and T, and the level shift's gain."""
    sweeps = []
    for code in codes:
        sweeps.append(f"""
{_alter_code(code)}op
let vt_code{code} = v(vt)
print vt_code{code}
dc vdy -0.02 0.02 0.001
let x_current = i(vx)
wrdata r_code{code}.txt x_current
""")
    fast = f"""
* FAST high
{_alter_code(MID_CODE)}alter vfastin dc = $&vdd
dc vdy -0.02 0.02 0.001
let x_current = i(vx)
wrdata r_fast.txt x_current
alter vfastin dc = 0

* RT from T to VT
dc vdt -0.02 0.02 0.001
let t_current = -i(vdt)
wrdata rt_sweep.txt t_current
"""
    surface = f"""
* R across Y and T at mid-code
{_alter_code(MID_CODE)}dc vdy -0.6 0.6 0.01 vdt -0.07 0.07 0.005
let y_offset = v(y) - v(x)
let t_offset = v(t) - v(vt)
let x_current = i(vx)
wrdata r_surface.txt y_offset t_offset x_current
""" if grid else ""
    return _head("pseudo-resistor", corner, "cells/alcap_pseudores.spice") + BIAS + f"""
XTUNE REF TUNE2 TUNE1 TUNE0 VBP VT VTG VDD 0 alcap_tune
{_code_sources(MID_CODE)}VRSTIN RST 0 0
VFASTIN FAST 0 0

* X held at REF, Y and T driven
VX    X     REF 0
VDY   Y     REF 0
ET    TX    0   VT 0 1
VDT   T     TX  0
EO    OUT   0   VOREF 0 1
XPR   X Y T VT VTG OUT VBLS RST FAST VFAST REF VDD 0 alcap_pseudores

* level shift free, OUT at VOREF
VXL   XL    REF 0
ETL   TL    0   VT 0 1
EOL   OL    0   VOREF 0 1
VOL   OUTL  OL  dc 0 ac 1
XPL   XL YL TL VT VTG OUTL VBLS 0 0 VFAST REF VDD 0 alcap_pseudores
{SOLVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vdd = {corner.vdd}
op
let ls_level = v(yl) - v(ref)
let voref = v(voref)
let vfast = v(vfast)
print ls_level voref vfast
ac lin 1 1k 1k
let ls_gain = real(v(yl) / v(outl))
print ls_gain
{''.join(sweeps)}{fast}{surface}.endc
.end
"""


def tune_step_deck(corner, t_farad, stop=5e-3):
    """T charged through the reset switch from VSS, as after power-up."""
    return _head("tune and T under reset", corner, "cells/alcap_pseudores.spice") + BIAS + f"""
XTUNE REF TUNE2 TUNE1 TUNE0 VBP VT VTG VDD 0 alcap_tune
{_code_sources(MID_CODE)}VRSTIN RST 0 {{vdd}}
VFASTIN FAST 0 {{vdd}}
VX    X     REF 0
EO    OUT   0   VOREF 0 1
CT    T     0   {t_farad:.6g}
XPR   X Y T VT VTG OUT VBLS RST FAST VFAST REF VDD 0 alcap_pseudores

* T is driven through the reset switch here, so the transient can take the
* usual abstol; 1e-18 slows it tenfold
.option gmin=1e-18 abstol=1e-15
.ic v(t)=0
.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
op
let vt_final = v(vt)
print vt_final
tran 2u {stop:g}
let t_level = v(t)
let vt_level = v(vt)
wrdata tune_step.txt t_level vt_level
.endc
.end
"""


def ota_transfer_deck(corner):
    """OTA's input error against its output level, the DC loop set by VSET."""
    return _head("OTA transfer", corner, "cells/alcap_ota.spice") + BIAS + f"""
XOTA  INN REF OUT VBP VBPC IBIAS VBNC VDD 0 alcap_ota
BFB   INN   0 v = v(out) - v(vset) + v(ref)
VSET  VSET  0 0.6
{SOLVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vset 0.15 1.05 0.005
let out_level = v(out)
let input_error = v(inn) - v(ref)
wrdata ota_transfer.txt out_level input_error
.endc
.end
"""


# ------------------------------------------------------------------------------
# Filter and follower
# ------------------------------------------------------------------------------

CLOCK_HZ     = 200e3
FILTER_STEP  = 0.02
FILTER_START = 60e-6
FILTER_STOP  = 160e-6
FILTER_SKIP  = 6


def filter_deck(corner):
    """A step of OUT through the clocked filter, F read at the end of every phase 1."""
    period = 1 / CLOCK_HZ
    return _head("filter", corner) + BIAS + f"""
XCLK  CLK PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 alcap_nonoverlap
XLPF  OUT VOREF VSHIFT F PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 alcap_lpf
XBUF  F VDD VBP COL VDD 0 alcap_buffer
CCOL  COL 0 2p

* clock high is phase 1, 10 ns edges through 1 kohm
VCLK  CLKIN 0 pulse(0 {{vdd}} 0 10n 10n {period / 2 - 10e-9:.6g} {period:.6g})
RCLK  CLKIN CLK 1k

* OUT steps by {FILTER_STEP * 1e3:g} mV
EO    OL  0 VOREF 0 1
VSTEP OUT OL pwl(0 0 {FILTER_START:.6g} 0 {FILTER_START + 10e-9:.6g} {FILTER_STEP})
.nodeset v(f)=0.3 v(xlpf.a)=0.6 v(xlpf.b)=0.6
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
tran 10n {FILTER_STOP:.6g} 0 50n
let f_level = v(f)
let col_level = v(col)
wrdata filter_step.txt f_level col_level
.endc
.end
"""


def follower_deck(corner):
    """Column follower from F into 2 pF, small-signal gain and its transfer."""
    return _head("column follower", corner) + BIAS + """
XBUF  F VDD VBP COL VDD 0 alcap_buffer
CCOL  COL 0 2p
EF    FL  0 VSHIFT 0 1
VF    F   FL dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let follower_col = v(col)
print follower_col
ac lin 1 1k 1k
let follower_gain = mag(v(col)/v(f))
print follower_gain
dc vf -0.25 0.25 0.005
let f_offset = v(f) - v(vshift)
let col_level = v(col)
wrdata follower_transfer.txt f_offset col_level
.endc
.end
"""


def sampler_deck(corner, start=1e3, stop=1e9):
    """OUT onto C6 through S1 and S3 in phase 1, held still, against frequency."""
    return _head("sampler", corner) + BIAS + f"""
XLPF  OUT VOREF VSHIFT F PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 alcap_lpf

* phase 1 held
VP1   PH1   0 {{vdd}}
VP1B  PH1B  0 0
VP1E  PH1E  0 {{vdd}}
VP1EB PH1EB 0 0
VP2   PH2   0 0
VP2B  PH2B  0 {{vdd}}

EO    OL  0 VOREF 0 1
VIN   OUT OL dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 {start:g} {stop:g}
let track_gain = mag(v(xlpf.a) - v(xlpf.b))
wrdata sampler_track.txt track_gain
.endc
.end
"""


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def probe_name(instance, letter):
    """Vector name of a device's DC current at one terminal (xpr.xr, d gives xpr_xr_id)."""
    return f"{instance.replace('.', '_')}_i{letter}"


def channel_deck(corner, probes=(), band=(10, 10e3), points=50):
    """The whole channel's .noise, as the noise bench runs it, with device currents.

    probes holds (instance, model) of devices inside alcap_core, whose instance
    names the extracted netlist renumbers; a schematic's are paths (xpr.xr).
    Each prints the DC currents that flow into its drain, gate, source and bulk
    (probe_name); the kit's PSP gives drain and source after swapping them so
    that VDS >= 0.
    """
    currents = "".join(f"let {probe_name(instance, letter)} = "
                       f"@n.xdut.xcore.{instance}.n{model}[i{letter}e]\n"
                       f"print {probe_name(instance, letter)}\n"
                       for instance, model in probes for letter in "dgsb")
    return _head("channel", corner, "cells/alcap_channel.spice", "benches/fixture.sp") + f"""
* clock held still, F held at VSHIFT's level (see the fixture)
.param clock_held=1
VDD   VDD   0 {{vdd}}
VSRC  VSRC  0 dc 0 ac 1
VCLK  CLKIN 0 {{vdd}}
VRST  RSTIN 0 0
VFAST FASTIN 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_ok = (abs(v(xdut.xcore.x) - v(ref)) lt 0.02) and (v(xdut.out) gt 0.35) and (v(xdut.out) lt 0.85)
if op_ok = 0
  echo "Error: operating point did not converge"
  quit 1
end

* levels, and the DC current of each device on X and T
let channel_out = v(xdut.out)
let channel_x = v(xdut.xcore.x) - v(ref)
let channel_y = v(xdut.xcore.y) - v(xdut.xcore.x)
let channel_t = v(xdut.xcore.t) - v(xdut.vt)
print channel_out channel_x channel_y channel_t
{currents}
ac dec 20 0.01 1meg
let channel_gain = mag(v(xdut.out))
wrdata channel_gain.txt channel_gain
meas ac channel_gain_1k find vm(xdut.out) at=1k

noise v(xdut.out) vsrc dec {points} {band[0]:g} {band[1]:g} 1
let channel_noise = onoise_total
print channel_noise
setplot previous
let channel_density = onoise_spectrum
wrdata channel_noise.txt channel_density

* OUT's density to 50 times the clock, for its aliases at COL
noise v(xdut.out) vsrc dec {points} {ALIAS_SWEEP_HZ[0]:g} {ALIAS_SWEEP_HZ[1]:g} 1
setplot previous
let channel_output = onoise_spectrum
let channel_input = inoise_spectrum
wrdata channel_noise_wide.txt channel_output channel_input
.endc
.end
"""
