import importlib.util
from pathlib import Path

import numpy as np
import pytest

from godtsc.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]

# benches/ holds modules named like the package's, so the bench is loaded from its file
_spec = importlib.util.spec_from_file_location("charge_bench", ROOT / "benches" / "charge.py")
charge = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(charge)

PERIOD = 40e-6


def write_states(path, time, state, pin, names="time v(u2) v(v2)"):
    np.savetxt(path, np.column_stack([time, state, pin]), header=names, comments="")
    return path


# cell choice

def test_default_cell_is_first_integrator():
    bench = charge.fixture([])
    assert (bench.cell, bench.state, bench.pin) == ("tsc_int1", "u1", "v1")
    assert charge.fixture(["tsc_int1"]) == bench


def test_second_integrator_fixture():
    bench = charge.fixture(["tsc_int2"])
    assert (bench.cell, bench.state, bench.pin) == ("tsc_int2", "u2", "v2")
    text = charge.deck(bench, "* header", "* cells", 0.01, 0.03, 12)
    lines = text.splitlines()
    assert lines[0] == "* tsc_int2 charge bench"
    assert "xdut u2 v2 v1 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int2" in lines
    assert "vin v1 vcm 0.01" in lines
    assert "vv2 v2 0 {vic}" in lines
    assert ".ic v(u2)={vic+0.03}" in lines
    assert "wrdata states.txt v(u2) v(v2)" in lines
    assert "tran 1u 0.00048 0 0.2u" in lines
    assert "vin v1 vcm -0.01" in charge.deck(bench, "", "", -0.01, 0.0, 3).splitlines()


def test_first_integrator_deck():
    lines = charge.deck(charge.fixture([]), "* header", "* cells", 0.01, -0.03, 3).splitlines()
    assert lines[0] == "* tsc_int1 charge bench"
    assert "xdut in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd 0 tsc_int1" in lines
    assert "vin in v1 0.01" in lines
    assert "vv1 v1 0 {vic}" in lines
    assert ".ic v(u1)={vic+-0.03}" in lines
    assert "wrdata states.txt v(u1) v(v1)" in lines
    assert not any("u2" in line for line in lines)


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        charge.fixture(["tsc_int3"])
    with pytest.raises(ValueError):
        charge.fixture(["tsc_int1", "tsc_int2"])
    assert charge.main(["tsc_int3"]) == 2


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert charge.main(["tsc_int2"]) == 2


# step and leak

def test_step_of_known_staircase():
    periods = np.arange(3)
    drift = 0.95 + 0.004 + 0.2e-3 * periods
    rising = drift + 1.8e-3 * periods
    falling = drift - 1.8e-3 * periods
    assert charge.step(rising, falling) == pytest.approx(1.8e-3, rel=1e-9)
    assert charge.step(falling, rising) == pytest.approx(-1.8e-3, rel=1e-9)


def test_step_of_unequal_steps():
    # a 2.6 mV step up beside a 2.2 mV step down reads their mean
    periods = np.arange(3)
    assert charge.step(2.6e-3 * periods, -2.2e-3 * periods) == pytest.approx(2.4e-3, rel=1e-9)


def test_leak_of_known_decay():
    periods = np.arange(12)
    common = 0.95 + 1e-4 * periods
    for share in (0.0007, 0.002):
        deviation = 0.03 * (1 - share) ** periods
        assert charge.leak(common + deviation, common - deviation) == pytest.approx(share, rel=1e-6)


def test_leak_fails_on_lost_deviation():
    periods = np.arange(12)
    deviation = 0.03 * 0.999 ** periods
    with pytest.raises(SimulationError):
        charge.leak(0.95 - deviation, 0.95 + deviation)


# state tables

def test_samples_of_ramp(tmp_path):
    time = np.linspace(0, 3 * PERIOD, 601)
    path = write_states(tmp_path / "states.txt", time, 0.95 + 100.0 * time, np.full_like(time, 0.95))
    read = charge.samples(path, charge.fixture(["tsc_int2"]), 3)
    assert read == pytest.approx(100.0 * np.array([30e-6, 70e-6, 110e-6]), rel=1e-6)


def test_samples_fail_on_bad_tables(tmp_path):
    bench = charge.fixture(["tsc_int2"])
    time = np.linspace(0, 3 * PERIOD, 601)
    short = write_states(tmp_path / "short.txt", time[:500], time[:500], time[:500])
    with pytest.raises(SimulationError):
        charge.samples(short, bench, 3)

    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.column_stack([time, time]), header="time v(u2)", comments="")
    with pytest.raises(SimulationError):
        charge.samples(narrow, bench, 3)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(u2) v(v2)\n0 0.95 0.95\n1e-6 nan? 0.95\n")
    with pytest.raises(SimulationError):
        charge.samples(garbled, bench, 3)

    with pytest.raises(SimulationError):
        charge.samples(tmp_path / "missing.txt", bench, 3)
