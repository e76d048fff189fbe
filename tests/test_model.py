import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from godtsc import model
from godtsc.fit import REFERENCE, RecordError, fit_step
from godtsc.spectrum import harmonic_levels
from godtsc.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
A1, A0, NUMERATOR = REFERENCE

# reference coefficients: k11 = 2 + a1, k12 k21 = a0 - 1 + k11, c k11 = b
K11 = 2.0 + A1
K12 = K21 = math.sqrt(A0 - 1.0 + K11)
C = NUMERATOR[0] / K11
CINT = 10e-12
WIDTH = 2e-6


def reference_parameters(**changed):
    """Ideal blocks with the reference coefficients at a 2 us phase 1."""
    parameters = {"code": 13, "gm_imaster": 1.0e-6, "gm11": K11 * CINT / WIDTH, "gm12": K12 * CINT / WIDTH,
                  "gm21": K21 * CINT / WIDTH, "cint1": CINT, "cint2": CINT, "third_order": 0.0,
                  "leak1": 0.0, "leak2": 0.0, "gain1": 1.0, "gain2": 1.0, "offset1": 0.0, "offset2": 0.0,
                  "sum_gain_u": C, "sum_gain_v": C, "sum_lag": 0.0, "sum_offset": 0.0}
    for code in range(model.CODES):
        parameters[f"imaster_{code}"] = (34 + code) / 47 * 1.0e-6
        parameters[f"finger_gm_{code}"] = 0.22e-6
    parameters.update(changed)
    return parameters


def closed_form(x, k11=K11, k12=K12, k21=K21, c=C):
    """H(z) = c k11 (z^2 - 1) / [(z - 1 + k11)(z - 1) + k12 k21]."""
    return signal.lfilter([c * k11, 0.0, -c * k11], [1.0, k11 - 2.0, 1.0 - k11 + k12 * k21], x)


def stepped(x, parameters, width=WIDTH):
    """The per-period equations with every non-ideal term, input held through phase 1."""
    p = parameters
    k11, k12, k21 = (model.coefficients(p, width)[name] for name in ("k11", "k12", "k21"))

    def pair(v):
        return v + p["third_order"] * v**3

    # at rest with no input
    g1, g2, o1, o2, l1, l2 = (p[name] for name in ("gain1", "gain2", "offset1", "offset2", "leak1", "leak2"))
    u1, u2 = np.linalg.solve([[k21 * g1, -l2], [-(l1 + k11 * g1), -k12 * g2]],
                             [-k21 * o1, k11 * o1 + k12 * o2])
    v1, v2 = g1 * u1 + o1, g2 * u2 + o2
    output = []
    for value in x:
        step1 = k11 * pair(value - v1) - k12 * pair(v2)
        u1 = u1 * (1 - p["leak1"]) + step1
        u2 = u2 * (1 - p["leak2"]) + k21 * pair(v1)
        output.append(p["sum_gain_u"] * (u1 - step1 * p["sum_lag"] / width) + p["sum_gain_v"] * v1 + p["sum_offset"])
        v1 = p["gain1"] * u1 + p["offset1"]
        v2 = p["gain2"] * u2 + p["offset2"]
    return np.array(output)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    # A missing verilator raises here, so every test that needs the model fails.
    return model.build(tmp_path_factory.mktemp("verilator"))


@pytest.fixture
def tone():
    rng = np.random.default_rng(7)
    return 0.02 * rng.standard_normal(200)


def written(folder, parameters):
    path = Path(folder) / "parameters.txt"
    model.write_parameters(path, parameters)
    return path


# the model against the closed form

def test_reference_file_matches(tmp_path):
    assert model.read_parameters(CASES / "model_reference.txt") == pytest.approx(reference_parameters())


def test_closed_form(binary, tone, tmp_path):
    output = model.simulate(binary, CASES / "model_reference.txt", tone, tmp_path)
    assert np.max(np.abs(output - closed_form(tone))) < 1e-9


def test_reference_step_shape(binary, tmp_path):
    drive = np.where(np.arange(72) >= 8, 0.01, 0.0)
    fitted = fit_step(model.simulate(binary, CASES / "model_reference.txt", drive, tmp_path), drive)
    assert fitted.fc == pytest.approx(1000.0, rel=2e-3)
    assert fitted.q == pytest.approx(2.02, rel=5e-3)
    assert fitted.gain_db == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("width_ns", [1000.0, 4000.0])
def test_width_sets_coefficients(binary, tone, tmp_path, width_ns):
    output = model.simulate(binary, CASES / "model_reference.txt", tone, tmp_path, phase1_ns=width_ns)
    scale = width_ns / 2000.0
    assert np.max(np.abs(output - closed_form(tone, K11 * scale, K12 * scale, K21 * scale))) < 1e-9
    assert np.max(np.abs(output - closed_form(tone))) > 1e-3


def test_flipped_sign_shows(binary, tone, tmp_path):
    flipped = written(tmp_path, reference_parameters(gm12=-K12 * CINT / WIDTH))
    output = model.simulate(binary, flipped, tone, tmp_path / "run")
    assert np.max(np.abs(output - closed_form(tone))) > 1e-3
    assert np.allclose(output, closed_form(tone, k12=-K12), rtol=1e-9, atol=1e-12)


def test_typical_set_without_file(binary, tone, tmp_path):
    output = model.simulate(binary, None, tone, tmp_path)
    finger = 0.2203e-6 * WIDTH / CINT
    assert np.max(np.abs(output - closed_form(tone, 4 * finger, 5 * finger, 6 * finger, 1.0 / 3.0))) < 1e-9


def test_non_ideal_terms(binary, tone, tmp_path):
    parameters = reference_parameters(third_order=-4.0, leak1=0.002, leak2=0.003, gain1=0.995, gain2=0.99,
                                      offset1=1e-3, offset2=-2e-3, sum_gain_u=0.33, sum_gain_v=0.335,
                                      sum_lag=0.1e-6, sum_offset=5e-4)
    output = model.simulate(binary, written(tmp_path, parameters), 3 * tone, tmp_path / "run")
    assert np.max(np.abs(output - stepped(3 * tone, parameters))) < 1e-9
    assert np.max(np.abs(output - stepped(3 * tone, reference_parameters()))) > 1e-3


def test_code_scales_by_finger_gm(binary, tone, tmp_path):
    parameters = reference_parameters(code=20, gm_imaster=(34 + 13) / 47 * 1.0e-6)
    for code in range(model.CODES):
        parameters[f"finger_gm_{code}"] = 0.22e-6 * ((34 + code) / 47) ** 0.6
    scale = (54 / 47) ** 0.6
    assert model.coefficients(parameters)["k11"] == pytest.approx(K11 * scale, rel=1e-9)
    output = model.simulate(binary, written(tmp_path, parameters), tone, tmp_path / "run")
    assert np.max(np.abs(output - closed_form(tone, K11 * scale, K12 * scale, K21 * scale))) < 1e-9


# parameter files that must fail

@pytest.mark.parametrize("case", ["model_garbled.txt", "model_missing.txt", "model_unknown.txt", "absent.txt"])
def test_bad_parameter_file(binary, tone, tmp_path, case):
    with pytest.raises(model.ModelError):
        model.simulate(binary, CASES / case, tone, tmp_path)
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / case)


def test_incomplete_parameters_not_written(tmp_path):
    parameters = reference_parameters()
    del parameters["leak2"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "parameters.txt", parameters)


# block measurements

def test_step_and_leak_readings():
    time = np.linspace(0.0, 12 * model.PERIOD, 4801)
    period = np.floor(time / model.PERIOD)
    pin = np.full_like(time, 0.95)
    up = pin + 0.0017 * period
    down = pin - 0.0017 * period + 0.0004 * period
    assert model.step_per_period(time, up, down, pin) == pytest.approx(0.00150, rel=1e-9)
    assert model.step_per_period(time, down, up, pin) == pytest.approx(-0.00150, rel=1e-9)

    high = pin + 0.03 * 0.998**period
    low = pin - 0.03 * 0.998**period
    assert model.leak_per_period(time, high, low, pin) == pytest.approx(0.002, rel=1e-6)
    with pytest.raises(SimulationError):
        model.leak_per_period(time, low, high, pin)


def test_hold_reading():
    time = np.linspace(0.0, model.PERIOD, 401)
    states = {"vcm": np.full_like(time, 0.95), "u_high": np.full_like(time, 0.98), "u_low": np.full_like(time, 0.92),
              "v_high": np.full_like(time, 0.95 + 0.99 * 0.03 + 0.002),
              "v_low": np.full_like(time, 0.95 - 0.99 * 0.03 + 0.002)}
    gain, offset = model.hold(time, states, "high", "low", "vcm")
    assert gain == pytest.approx(0.99, rel=1e-9)
    assert offset == pytest.approx(0.002, abs=1e-12)
    gain, _ = model.hold(time, states, "low", "high", "vcm")
    assert gain == pytest.approx(0.99, rel=1e-9)


def test_figures_from_log():
    log = "Circuit: x\nimaster_0 = 7.0833E-07\nfinger_gm_0 = 1.9e-07\nnoise line\n"
    assert model.figures(log, ["imaster_0", "finger_gm_0"]) == {"imaster_0": 7.0833e-07, "finger_gm_0": 1.9e-07}
    with pytest.raises(SimulationError):
        model.figures(log, ["imaster_0", "third_0"])
    with pytest.raises(SimulationError):
        model.figures("cint1 = nan\n", ["cint1"])
    with pytest.raises(SimulationError):
        model.figures("cint1 = 1e-11\ncint1 = 1e-11\n", ["cint1"])


def test_table_reading(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("time v(out) v(vcm)\n" + "".join(f"{n * 1e-6:e} 0.95 0.95\n" for n in range(20)))
    time, trace = model.read_table(path, ["v(out)", "v(vcm)"])
    assert time[-1] == pytest.approx(19e-6)
    with pytest.raises(SimulationError):
        model.read_table(path, ["v(u1)", "v(vcm)"])
    path.write_text("time v(out) v(vcm)\n" + "0 0.95 x\n" * 20)
    with pytest.raises(SimulationError):
        model.read_table(path, ["v(out)", "v(vcm)"])
    with pytest.raises(SimulationError):
        model.read_table(tmp_path / "absent.txt", ["v(out)", "v(vcm)"])


# records

def test_harmonic_levels():
    length, cycles = 4096, 163
    phase = 2 * np.pi * cycles * np.arange(length) / length
    tone = 0.02 * np.sin(phase) + 2e-5 * np.sin(3 * phase) + 1e-5 * np.cos(2 * phase)
    levels = harmonic_levels(tone, cycles)
    assert levels.fundamental_dbv == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert levels.harmonics[3] == pytest.approx(-60.0, abs=0.01)
    assert levels.harmonics[2] == pytest.approx(-66.02, abs=0.01)
    assert levels.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert levels.thd_dbc == pytest.approx(10 * math.log10(1e-6 + 0.25e-6), abs=0.01)

    # a harmonic above half the sample rate folds back onto its alias
    phase = 2 * np.pi * 400 * np.arange(length) / length
    folded = 0.02 * np.sin(phase) + 2e-5 * np.sin(7 * phase)
    assert harmonic_levels(folded, 400).harmonics[7] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("record", [np.full(4096, np.nan), np.zeros(4096), np.zeros(10), np.zeros((64, 64))])
def test_harmonic_levels_bad_record(record):
    with pytest.raises(RecordError):
        harmonic_levels(record, 163)


def test_draws_follow_sigmas():
    sigmas = {"gm_common": 0.004, "gm11": 0.01, "gm12": 0.0, "gm21": 0.0, "cint1": 0.0, "cint2": 0.0,
              "gain1": 0.0, "gain2": 0.0, "offset1": 0.002, "offset2": 0.0}
    parameters = reference_parameters(gain1=0.99)
    rng = np.random.default_rng(3)
    draws = [model.perturbed(parameters, rng, sigmas) for _ in range(2000)]
    ratio = np.array([draw["gm11"] / parameters["gm11"] for draw in draws])
    common = np.array([draw["gm12"] / parameters["gm12"] for draw in draws])
    assert np.std(ratio) == pytest.approx(math.hypot(0.004, 0.01), rel=0.1)
    assert np.std(common) == pytest.approx(0.004, rel=0.1)
    assert np.std([draw["offset1"] for draw in draws]) == pytest.approx(0.002, rel=0.1)
    assert all(draw["gain1"] == pytest.approx(0.99) and draw["cint2"] == parameters["cint2"] for draw in draws)


def test_trim_on_model(binary, tmp_path):
    # 3% of gm too low needs about two and a half codes up, at 1.3% of fc a code
    slow = reference_parameters(gm11=0.97 * K11 * CINT / WIDTH, gm12=0.97 * K12 * CINT / WIDTH,
                                gm21=0.97 * K21 * CINT / WIDTH)
    for code in range(model.CODES):
        slow[f"finger_gm_{code}"] = 0.22e-6 * ((34 + code) / 47) ** 0.6
    found = model.trim_model(binary, slow, tmp_path)
    assert abs(found.error_pct) < 1.0
    assert found.code in (15, 16)
    with pytest.raises(model.ModelError):
        model.with_code(slow, 32)


# route loads of the top level, read from the netlist a bench simulates

ROUTES = """.subckt tsc_int1 in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd vss
C0 u1 vss 40f
C1 v1 u1 2f
.ends
.subckt tsc_int2 u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd vss
C0 v1 vss 5f
C1 v2 vss 0.01p
.ends
.subckt tsc_sum u1 v1 sum vcm vbn vdd vss
C0 u1 vss 1.5e-15
.ends
.subckt tsc_sh sum out p1 p1b vbn vdd vss
C0 out vss 70f
.ends
.subckt tsc_biquad in out vcm iref phi1 phi2 trim4 trim3 trim2 trim1 trim0 vdd vss
C0 u1 vss 44.5f
C1 v1 u1 2f
C2 v1 vss 60f
C3 v2 p1 13f
C4 out vss 73f
.ends
"""


def test_route_load_is_the_top_levels_own_capacitance():
    assert model.route_load(ROUTES, "u1") == pytest.approx(5e-15)
    assert model.route_load(ROUTES, "v1") == pytest.approx(55e-15)
    assert model.route_load(ROUTES, "v2") == pytest.approx(3e-15)
    assert model.route_load(ROUTES, "out") == pytest.approx(3e-15)


def test_route_load_of_a_schematic_top_level_is_zero():
    bare = "\n".join(line for line in ROUTES.splitlines() if not line.startswith("C"))
    assert model.route_load(bare, "v1") == 0.0


def test_route_load_refuses_a_missing_cell_or_a_top_level_smaller_than_its_blocks():
    with pytest.raises(model.SimulationError, match="no tsc_sum"):
        model.route_load(ROUTES.replace(".subckt tsc_sum", ".subckt other_sum"), "u1")
    with pytest.raises(model.SimulationError, match="more on out"):
        model.route_load(ROUTES.replace("C4 out vss 73f", "C4 out vss 7f"), "out")
    with pytest.raises(model.SimulationError, match="can't be read"):
        model.route_load(ROUTES.replace("C2 v1 vss 60f", "C2 v1 vss sixty"), "v1")
