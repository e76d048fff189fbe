"""Block parameters of the real-number model from the blocks' own runs, and runs of the model."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import SimulationError, adapt_header, number, own_levels, run_deck
from .fit import fit_step
from .trim import DEFAULT_CODE, search

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("model/tsc_biquad.sv", "model/tb_step.sv")
TOP = "tb_step"

CODES = 32
PERIOD = 40e-6
SAMPLE_AT = 30e-6
HOLD_END = 38.9e-6
# phase 1 of the fixture clock between its half-swing points
PHASE1 = 2.0e-6

DRIVE = 0.01
START = 0.03
SWEEP = 0.03
SUM_STEP = 0.02
BLOCK_PERIODS = 12
CINT_HZ = 100e3

SCALARS = ("code", "gm_imaster", "gm11", "gm12", "gm21", "cint1", "cint2", "third_order", "leak1", "leak2",
           "gain1", "gain2", "offset1", "offset2", "sum_gain_u", "sum_gain_v", "sum_lag", "sum_offset")
TABLES = ("imaster", "finger_gm")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class ModelError(RuntimeError):
    """A model that did not build or run, or a parameter file that can't be used."""


def names():
    """Every name a parameter file must hold, in file order."""
    return list(SCALARS) + [f"{table}_{code}" for table in TABLES for code in range(CODES)]


@dataclass
class Blocks:
    """Runs the model's block benches at one corner, one ngspice process at a time."""

    header: Path
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    code: int = DEFAULT_CODE
    root: Path = ROOT

    def prefix(self, title):
        """Title, corner, the signoff netlist and the project's levels that it lacks."""
        header = adapt_header(Path(self.header).read_text(), self.temp, self.vdd)
        levels = own_levels(Path(self.netlist).read_text(), ("tsc_int1", "tsc_int2", "tsc_sum", "tsc_sh"))
        included = "\n".join(f'.include "{self.root / "cells" / level}.spice"' for level in levels)
        return f"""* {title}
{header.rstrip()}
.include "{Path(self.netlist).resolve()}"
{included}
.include "{self.root / "benches" / "sources.sp"}"
.param code={self.code}
"""

    def wire_load(self, net):
        """The top level's route on a net as a capacitance for a deck, from the netlist simulated here."""
        return f"{route_load(Path(self.netlist).read_text(), net):.6g}"

    def run(self, name, deck, output=None):
        folder = Path(self.folder) / name
        run_deck(folder, deck, output or "none")
        log = (folder / "run.log").read_text(errors="replace")
        return folder, log


# the blocks' own ports on each top-level net that the model's block benches load
ROUTED = {"u1": (("tsc_int1", "u1"), ("tsc_sum", "u1")),
          "v1": (("tsc_int1", "v1"), ("tsc_int2", "v1"), ("tsc_sum", "v1")),
          "v2": (("tsc_int1", "v2"), ("tsc_int2", "v2")),
          "out": (("tsc_sh", "out"),)}
def _farads(text):
    try:
        return number(text)
    except ValueError:
        raise SimulationError(f"the capacitor value '{text}' can't be read") from None


def _net_capacitance(body, net):
    """Every capacitor on the net inside one subcircuit, couplings to other nets taken as grounded."""
    total = 0.0
    for line in body.splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0][:1] in "cC" and net in (parts[1].lower(), parts[2].lower()):
            total += _farads(parts[3])
    return total


def route_load(netlist_text, net):
    """The top level's route capacitance on a net in farads: all of the net's capacitance in tsc_biquad
    less what the blocks on it hold on their own ports (0 for a schematic top level with schematic blocks)."""
    cells = {name.lower(): body for name, body in
             re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", netlist_text)}
    missing = [name for name in ("tsc_biquad", *(cell for cell, _ in ROUTED[net])) if name not in cells]
    if missing:
        raise SimulationError(f"the netlist defines no {', '.join(missing)}, so the route of {net} can't be read")
    load = _net_capacitance(cells["tsc_biquad"], net) - sum(_net_capacitance(cells[cell], port)
                                                             for cell, port in ROUTED[net])
    if load < -1e-16:
        raise SimulationError(f"the blocks hold {-load * 1e15:.1f} fF more on {net} than the whole top level")
    return max(load, 0.0)


def figures(log, expected):
    """The 'name = number' lines that a deck echoed, every expected name once and finite."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise SimulationError(f"the deck printed {name} twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise SimulationError(f"the deck printed {name} as '{text}'") from None
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"the deck printed no {', '.join(missing[:4])}")
    bad = [name for name in expected if not math.isfinite(found[name])]
    if bad:
        raise SimulationError(f"the deck printed {bad[0]} = {found[bad[0]]}")
    return {name: found[name] for name in expected}


def read_table(path, columns):
    """A wrdata table with a single time scale, checked for its column names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no output file {path}")
    lines = path.read_text(errors="replace").split("\n")
    header = [name.lower() for name in lines[0].split()]
    if header != ["time"] + [column.lower() for column in columns]:
        raise SimulationError(f"{path} starts with '{lines[0].strip()[:80]}'")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(columns) + 1 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} is not a finite table of {len(columns) + 1} columns")
    return table[:, 0], {column: table[:, index + 1] for index, column in enumerate(columns)}


def at(time, trace, instants):
    instants = np.atleast_1d(instants)
    if time[-1] < instants[-1]:
        raise SimulationError(f"a trace ends at {time[-1] * 1e6:.1f} us, before {instants[-1] * 1e6:.1f} us")
    return np.interp(instants, time, trace)


# DAC and one finger at every code
DAC_BENCH = """
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
vmeter master imaster 0
x_bias master icm vbn vcm vdd 0 tsc_bias

* one tsc_gm finger, inputs about vcm, output held at vcm
* The bench's own sources hang on a copy of vcm, so that their currents do not disturb it.
evcm vcm_copy 0 vcm 0 1
vd d 0 0
ep inp vcm_copy d 0 0.5
en inn vcm_copy d 0 -0.5
vo out vcm_copy 0
xfinger inp inn out vbn vdd 0 tsc_gm fingers=1

.control
set num_threads=1
let k = 0
while k < 32
  alterparam code = $&k
  reset
  dc vd -{sweep} {sweep} {quarter}
  let current = i(vmeter)
  let iout = i(vo)
  let master = current[4]
  let odd_full = (iout[8] - iout[0])/2
  let odd_half = (iout[6] - iout[2])/2
  let cubic = (odd_full - 2*odd_half)/({sweep}^3 - 2*({sweep}/2)^3)
  let linear = (odd_half - cubic*({sweep}/2)^3)/({sweep}/2)
  let third = cubic/linear
  echo "imaster_$&k = $&master"
  echo "finger_gm_$&k = $&linear"
  echo "third_$&k = $&third"
  let k = k + 1
end
.endc
.end
"""


def measure_dac(blocks):
    """imaster at every code, and one finger's gm and third-order term at each."""
    deck = blocks.prefix("model block bench: tsc_dac and one tsc_gm finger at every code")
    deck += DAC_BENCH.format(sweep=SWEEP, quarter=SWEEP / 4)
    expected = [f"{name}_{code}" for code in range(CODES) for name in ("imaster", "finger_gm", "third")]
    _, log = blocks.run("dac_finger", deck)
    found = figures(log, expected)
    imaster = [found[f"imaster_{code}"] for code in range(CODES)]
    gm = [found[f"finger_gm_{code}"] for code in range(CODES)]
    if min(imaster) <= 0.0 or min(gm) <= 0.0:
        raise SimulationError("the DAC or the finger gave a current or gm that is not positive")
    return {"imaster": imaster, "finger_gm": gm, "third_order": found[f"third_{blocks.code}"]}


# Each integrator instance has its own clock buffer, so that the edges stay those of the biquad.
CLOCK = "x_clk_{name} phi1 phi2 p1_{name} p1b_{name} p2_{name} p2b_{name} vdd 0 tsc_clk\n"
BIAS = """
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
evcm vcm_copy 0 vcm 0 1
.param vic=0.95
"""
TRANSIENT = """
.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save {saved}
tran 1u {stop:.9g} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata states.txt {saved}
.endc
.end
"""


def int1_instance(blocks, name, drive, v2, own_v1, start):
    """tsc_int1 with its summing-stage and route loads; drive is the input against v1."""
    v1 = f"v1_{name}" if own_v1 else "v1pin"
    lines = CLOCK.format(name=name)
    lines += f"vin_{name} in_{name} {v1} {drive:.9g}\n"
    lines += (f"x_{name} in_{name} u_{name} {v1} {v2} vcm p1_{name} p1b_{name} p2_{name} p2b_{name} "
              f"vbn vdd 0 tsc_int1\n")
    lines += f"x_sum_{name} u_{name} {v1} sum_{name} vcm vbn vdd 0 tsc_sum\n"
    lines += f"cw_u_{name} u_{name} 0 {blocks.wire_load('u1')}\n"
    if own_v1:
        lines += f"cw_v1_{name} {v1} 0 {blocks.wire_load('v1')}\n"
    return lines, f"v(u_{name})={{vic+{start:.9g}}}" + (f" v({v1})={{vic}}" if own_v1 else "")


def int2_instance(blocks, name, drive, own_v2, start):
    """tsc_int2 with its route loads; drive is v1 against vcm."""
    v2 = f"v2_{name}" if own_v2 else "v2pin"
    lines = CLOCK.format(name=name)
    lines += f"vin_{name} in_{name} vcm {drive:.9g}\n"
    lines += (f"x_{name} u_{name} {v2} in_{name} vcm p1_{name} p1b_{name} p2_{name} p2b_{name} "
              f"vbn vdd 0 tsc_int2\n")
    if own_v2:
        lines += f"cw_v2_{name} {v2} 0 {blocks.wire_load('v2')}\n"
    return lines, f"v(u_{name})={{vic+{start:.9g}}}" + (f" v({v2})={{vic}}" if own_v2 else "")


def step_per_period(time, up, down, pin):
    """Mean change of U a period for the +DRIVE run less the -DRIVE run, halved."""
    instants = np.arange(3) * PERIOD + SAMPLE_AT
    rising = at(time, up - pin, instants)
    falling = at(time, down - pin, instants)
    return float((np.diff(rising) - np.diff(falling)).mean() / 2)


def leak_per_period(time, high, low, pin):
    instants = np.array([1, BLOCK_PERIODS - 1]) * PERIOD + SAMPLE_AT
    deviation = (at(time, high - pin, instants) - at(time, low - pin, instants)) / 2
    if deviation[0] <= 0.0 or deviation[1] <= 0.0:
        raise SimulationError("an integrator lost its initial deviation; no leak can be read")
    return float(1.0 - (deviation[1] / deviation[0]) ** (1.0 / (BLOCK_PERIODS - 2)))


def hold(time, states, high, low, vcm):
    """Gain and offset of a hold buffer from U and V at the end of the first phase 2."""
    u_high, u_low, v_high, v_low, common = (float(at(time, states[key], HOLD_END)[0])
                                            for key in (f"u_{high}", f"u_{low}", f"v_{high}", f"v_{low}", vcm))
    if abs(u_high - u_low) < START:
        raise SimulationError("the hold-buffer runs lost their initial states")
    gain = (v_high - v_low) / (u_high - u_low)
    offset = (v_high + v_low) / 2 - common - gain * ((u_high + u_low) / 2 - common)
    return gain, offset


def measure_int1(blocks):
    """k11, k12, leak, hold gain and offset of tsc_int1, as the netlist has it (extracted when drawn)."""
    deck = blocks.prefix("model block bench: tsc_int1 coefficients, leak and hold buffer") + BIAS
    deck += "* v1 is pinned by its own source, because the hold buffers drive it in phase 2.\nvv1 v1pin 0 {vic}\n"
    deck += "vv2_up v2_up vcm {d:.9g}\nvv2_down v2_down vcm {m:.9g}\n".format(d=DRIVE, m=-DRIVE)
    conditions = []
    for name, drive, v2, own, start in (("a_up", DRIVE, "vcm", False, 0.0), ("a_down", -DRIVE, "vcm", False, 0.0),
                                        ("b_up", 0.0, "v2_up", False, 0.0), ("b_down", 0.0, "v2_down", False, 0.0),
                                        ("high", 0.0, "vcm", False, START), ("low", 0.0, "vcm", False, -START),
                                        ("buf_high", 0.0, "vcm", True, START), ("buf_low", 0.0, "vcm", True, -START)):
        lines, condition = int1_instance(blocks, name, drive, v2, own, start)
        deck += lines
        conditions.append(condition)
    deck += ".ic " + " ".join(conditions) + "\n"

    columns = ["v(u_a_up)", "v(u_a_down)", "v(u_b_up)", "v(u_b_down)", "v(u_high)", "v(u_low)",
               "v(u_buf_high)", "v(u_buf_low)", "v(v1_buf_high)", "v(v1_buf_low)", "v(v1pin)", "v(vcm)"]
    deck += TRANSIENT.format(saved=" ".join(columns), stop=BLOCK_PERIODS * PERIOD)
    folder, _ = blocks.run("int1", deck, "states.txt")
    time, trace = read_table(folder / "states.txt", columns)
    trace = {key[2:-1]: value for key, value in trace.items()}
    trace["v_buf_high"], trace["v_buf_low"] = trace["v1_buf_high"], trace["v1_buf_low"]

    k11 = step_per_period(time, trace["u_a_up"], trace["u_a_down"], trace["v1pin"]) / DRIVE
    k12 = -step_per_period(time, trace["u_b_up"], trace["u_b_down"], trace["v1pin"]) / DRIVE
    leak = leak_per_period(time, trace["u_high"], trace["u_low"], trace["v1pin"])
    gain, offset = hold(time, trace, "buf_high", "buf_low", "vcm")
    return {"k11": k11, "k12": k12, "leak1": leak, "gain1": gain, "offset1": offset}


def measure_int2(blocks):
    """k21, leak, hold gain and offset of tsc_int2."""
    deck = blocks.prefix("model block bench: tsc_int2 coefficient, leak and hold buffer") + BIAS
    deck += "* v2 is pinned by its own source, because the hold buffers drive it in phase 2.\nvv2 v2pin 0 {vic}\n"
    conditions = []
    for name, drive, own, start in (("c_up", DRIVE, False, 0.0), ("c_down", -DRIVE, False, 0.0),
                                    ("high", 0.0, False, START), ("low", 0.0, False, -START),
                                    ("buf_high", 0.0, True, START), ("buf_low", 0.0, True, -START)):
        lines, condition = int2_instance(blocks, name, drive, own, start)
        deck += lines
        conditions.append(condition)
    deck += ".ic " + " ".join(conditions) + "\n"

    columns = ["v(u_c_up)", "v(u_c_down)", "v(u_high)", "v(u_low)", "v(u_buf_high)", "v(u_buf_low)",
               "v(v2_buf_high)", "v(v2_buf_low)", "v(v2pin)", "v(vcm)"]
    deck += TRANSIENT.format(saved=" ".join(columns), stop=BLOCK_PERIODS * PERIOD)
    folder, _ = blocks.run("int2", deck, "states.txt")
    time, trace = read_table(folder / "states.txt", columns)
    trace = {key[2:-1]: value for key, value in trace.items()}
    trace["v_buf_high"], trace["v_buf_low"] = trace["v2_buf_high"], trace["v2_buf_low"]

    k21 = step_per_period(time, trace["u_c_up"], trace["u_c_down"], trace["v2pin"]) / DRIVE
    leak = leak_per_period(time, trace["u_high"], trace["u_low"], trace["v2pin"])
    gain, offset = hold(time, trace, "buf_high", "buf_low", "vcm")
    return {"k21": k21, "leak2": leak, "gain2": gain, "offset2": offset}


# Phase 1 is held closed, so the steering node counts as it does while integrating. The
# 10 MOhm resistor only gives U a DC level, and it adds no imaginary part to the admittance.
CINT_BENCH = """
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
evcm vcm_copy 0 vcm 0 1
vphase1 s1 0 {{vdd}}
vphase2 s2 0 0
x_clk s1 s2 p1 p1b p2 p2b vdd 0 tsc_clk

x_int1 vcm u1 v1 vcm vcm p1 p1b p2 p2b vbn vdd 0 tsc_int1
x_sum u1 v1 sum vcm vbn vdd 0 tsc_sum
cw_u1 u1 0 {load_u1}
rdc1 u1 vcm_copy 10meg
vv1 v1 vcm_copy 0
iac1 0 u1 dc 0 ac 1

x_int2 u2 v2 vcm vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2
rdc2 u2 vcm_copy 10meg
vv2 v2 vcm_copy 0
iac2 0 u2 dc 0 ac 0

.control
set num_threads=1
save v(u1) v(u2)
ac lin 1 {hz} {hz}
let cint1 = imag(1/v(u1))/(2*pi*{hz})
echo "cint1 = $&cint1"
alter @iac1[acmag] = 0
alter @iac2[acmag] = 1
ac lin 1 {hz} {hz}
let cint2 = imag(1/v(u2))/(2*pi*{hz})
echo "cint2 = $&cint2"
.endc
.end
"""


def measure_cint(blocks):
    """Capacitance on each integrating node with phase 1 closed, parasitics included."""
    deck = blocks.prefix("model block bench: capacitance on the integrating nodes")
    deck += CINT_BENCH.format(load_u1=blocks.wire_load("u1"), hz=CINT_HZ)
    _, log = blocks.run("cint", deck)
    found = figures(log, ["cint1", "cint2"])
    if min(found.values()) <= 0.0:
        raise SimulationError("an integrating node shows no capacitance")
    return found


def output_sources(step):
    """U1 and V1 about vcm: a step on U1, then on V1, then a ramp on U1 in phase 1."""
    # The first period is left alone, because the output buffer is still settling from the
    # operating point through that phase 1 (55 mV off 0.5 us in at ss_cold).
    u1 = (f"pwl(0 0 {PERIOD + 21e-6:.9g} 0 {PERIOD + 21.1e-6:.9g} {step} "
          f"{4 * PERIOD + 0.01e-6:.9g} {step} {4 * PERIOD + PHASE1 + 0.01e-6:.9g} {2 * step})")
    v1 = f"pwl(0 0 {2 * PERIOD + 21e-6:.9g} 0 {2 * PERIOD + 21.1e-6:.9g} {step})"
    return u1, v1


OUTPUT_BENCH = """
x_dac iref trim4 trim3 trim2 trim1 trim0 imaster icm vdd 0 tsc_dac
x_bias imaster icm vbn vcm vdd 0 tsc_bias
x_clk phi1 phi2 p1 p1b p2 p2b vdd 0 tsc_clk
evcm vcm_copy 0 vcm 0 1

vu u1 vcm_copy {u1}
vv v1 vcm_copy {v1}
x_sum u1 v1 sum vcm vbn vdd 0 tsc_sum
x_sh sum out p1 p1b vbn vdd 0 tsc_sh
cw_out out 0 {load_out}
cnext out 0 2p

.control
set num_threads=1
save v(out) v(vcm)
tran 1u {stop:.9g} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata states.txt v(out) v(vcm)
.endc
.end
"""


def measure_output(blocks):
    """Gains from U1 and V1 to the held output, its offset, and the lag behind a phase-1 ramp."""
    u1, v1 = output_sources(SUM_STEP)
    deck = blocks.prefix("model block bench: summing stage and sample-and-hold")
    deck += OUTPUT_BENCH.format(u1=u1, v1=v1, load_out=blocks.wire_load("out"), stop=5 * PERIOD)
    folder, _ = blocks.run("output", deck, "states.txt")
    time, trace = read_table(folder / "states.txt", ["v(out)", "v(vcm)"])
    held = at(time, trace["v(out)"] - trace["v(vcm)"], np.arange(1, 5) * PERIOD + SAMPLE_AT)
    gain_u = (held[1] - held[0]) / SUM_STEP
    gain_v = (held[2] - held[1]) / SUM_STEP
    if gain_u <= 0.0:
        raise SimulationError("the held output does not follow U1")
    lag = PHASE1 * (1.0 - (held[3] - held[2]) / (gain_u * SUM_STEP))
    return {"sum_gain_u": gain_u, "sum_gain_v": gain_v, "sum_offset": held[0], "sum_lag": lag}


def extract(blocks, report=None):
    """Every model parameter at the blocks' corner, with the default code set."""
    table = measure_dac(blocks)
    cint = measure_cint(blocks)
    first = measure_int1(blocks)
    second = measure_int2(blocks)
    output = measure_output(blocks)
    for part in (cint, first, second, output):
        if report:
            for name, value in part.items():
                report(f"{name} {value:.6g}")

    parameters = {"code": blocks.code, "gm_imaster": table["imaster"][blocks.code],
                  "gm11": first["k11"] * cint["cint1"] / PHASE1, "gm12": first["k12"] * cint["cint1"] / PHASE1,
                  "gm21": second["k21"] * cint["cint2"] / PHASE1, "third_order": table["third_order"]}
    parameters.update(cint)
    parameters.update({key: value for key, value in first.items() if key not in ("k11", "k12")})
    parameters.update({key: value for key, value in second.items() if key != "k21"})
    parameters.update(output)
    for code in range(CODES):
        parameters[f"imaster_{code}"] = table["imaster"][code]
        parameters[f"finger_gm_{code}"] = table["finger_gm"][code]
    return parameters


def coefficients(parameters, width=PHASE1):
    """k11, k12 and k21 that the model steps with at the parameters' own code."""
    imaster = [parameters[f"imaster_{code}"] for code in range(CODES)]
    gm = [parameters[f"finger_gm_{code}"] for code in range(CODES)]

    def finger(current):
        low = 0
        while low < CODES - 2 and current > imaster[low + 1]:
            low += 1
        share = math.log(current / imaster[low]) / math.log(imaster[low + 1] / imaster[low])
        return gm[low] * (gm[low + 1] / gm[low]) ** share

    scale = finger(imaster[int(parameters["code"])]) / finger(parameters["gm_imaster"])
    return {"k11": parameters["gm11"] * scale * width / parameters["cint1"],
            "k12": parameters["gm12"] * scale * width / parameters["cint1"],
            "k21": parameters["gm21"] * scale * width / parameters["cint2"]}


def write_parameters(path, parameters, comment=None):
    missing = [name for name in names() if name not in parameters]
    if missing:
        raise ModelError(f"the parameters lack {', '.join(missing[:4])}")
    lines = [f"# {comment}"] if comment else []
    for name in names():
        value = parameters[name]
        lines.append(f"{name} {int(value)}" if name == "code" else f"{name} {float(value):.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as the model reads it, with every name once and every value finite."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"there is no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            value = float(words[1]) if len(words) == 2 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise ModelError(f"{path} line {number} is not a name and a finite number: {line.strip()[:60]}")
        if words[0] in found:
            raise ModelError(f"{path} gives {words[0]} twice")
        found[words[0]] = value
    unknown = sorted(set(found) - set(names()))
    missing = [name for name in names() if name not in found]
    if unknown or missing:
        raise ModelError(f"{path} " + (f"names an unknown parameter {unknown[0]}" if unknown else f"lacks {missing[0]}"))
    return found


def build(folder, root=ROOT, program="verilator"):
    """Verilate the model with its step top into folder, on one job, and return the binary."""
    if shutil.which(program) is None:
        raise ModelError(f"{program} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = [program, "--binary", "--timing", "-j", "1", "--top-module", TOP, "-Mdir", str(folder / "obj"),
               *[str(Path(root) / source) for source in SOURCES]]
    with open(folder / "build.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"MAKEFLAGS": "-j1"})
    binary = folder / "obj" / f"V{TOP}"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed with code {done.returncode} (see {folder / 'build.log'})")
    return binary


def simulate(binary, parameters, drive, folder, phase1_ns=None):
    """Held samples of the model, one a period, for one input value a period.

    parameters is a parameter file, or None for the model's own typical set.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, output = folder / "stimulus.txt", folder / "output.txt"
    output.unlink(missing_ok=True)
    drive = np.asarray(drive, float)
    np.savetxt(stimulus, drive, fmt="%.12e")
    command = [str(binary), f"+stimulus={stimulus}", f"+output={output}"]
    if parameters is not None:
        command.append(f"+model_params={Path(parameters).resolve()}")
    if phase1_ns is not None:
        command.append(f"+phase1_ns={phase1_ns:.6f}")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or "%Error" in text or "%Fatal" in text:
        first = next((line for line in text.split("\n") if "%" in line), f"exit code {done.returncode}")
        raise ModelError(f"the model failed: {first.strip()[:200]}")
    if not output.is_file():
        raise ModelError(f"the model wrote no {output}")
    samples = np.atleast_1d(np.loadtxt(output))
    if samples.size != drive.size or not np.all(np.isfinite(samples)):
        raise ModelError(f"the model wrote {samples.size} finite samples for {drive.size} periods")
    return samples


def with_code(parameters, code):
    """The same blocks with the DAC set to another code."""
    if not 0 <= int(code) < CODES:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    changed = dict(parameters)
    changed["code"] = int(code)
    return changed


def run_parameters(binary, parameters, drive, folder):
    """Held samples of the model for a parameter set given as a mapping."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "parameters.txt"
    write_parameters(path, parameters)
    return simulate(binary, path, drive, folder)


def tone_drive(amplitude, periods, frequency=1000.0):
    """One input value a period: the tone at the middle of phase 1."""
    instants = np.arange(periods) * PERIOD + PHASE1 / 2
    return amplitude * np.sin(2 * np.pi * frequency * instants)


def trim_model(binary, parameters, folder):
    """The project's trim search on the model, each code read by the step fit."""
    drive = np.where(np.arange(72) >= 8, 0.01, 0.0)

    def plant(code):
        samples = run_parameters(binary, with_code(parameters, code), drive, Path(folder) / f"code{code}")
        return fit_step(samples, drive)

    return search(plant)


def perturbed(parameters, rng, sigmas):
    """A mismatch draw of the block parameters.

    sigmas holds relative sigmas for gm_common, gm11, gm12, gm21, cint1, cint2, gain1 and gain2
    (gain sigmas act on 1 - gain), and absolute ones in volts for offset1 and offset2.
    """
    draw = dict(parameters)
    common = 1.0 + sigmas["gm_common"] * rng.standard_normal()
    for name in ("gm11", "gm12", "gm21"):
        draw[name] = parameters[name] * common * (1.0 + sigmas[name] * rng.standard_normal())
    for name in ("cint1", "cint2"):
        draw[name] = parameters[name] * (1.0 + sigmas[name] * rng.standard_normal())
    for name in ("gain1", "gain2"):
        draw[name] = 1.0 - (1.0 - parameters[name]) * (1.0 + sigmas[name] * rng.standard_normal())
    for name in ("offset1", "offset2"):
        draw[name] = parameters[name] + sigmas[name] * rng.standard_normal()
    return draw
