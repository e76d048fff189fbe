import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from godtsc import spice
from godtsc.spice import LEVELS, SimulationError, adapt_header, check_log, read_samples, spiceinit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def make_bench(folder, program="ngspice", netlist="* leaf cells\n"):
    (folder / "cells.spice").write_text(netlist)
    return spice.Testbench(CASES / "header_tt.spice", folder / "cells.spice", folder / "runs", ROOT, program=program)


# header

def test_header_takes_run_conditions():
    text = adapt_header((CASES / "header_tt.spice").read_text(), 70, 1.98)
    assert re.search(r"(?m)^\.temp 70$", text)
    assert re.search(r"(?m)^\.param vdd=1\.98$", text)
    assert ".option seed=10001 reltol=1e-4" in text
    assert "sky130.lib.spice tt" in text
    assert "27" not in text and "1.8\n" not in text


@pytest.mark.parametrize("dropped", [".temp", ".param vdd"])
def test_header_without_condition(dropped):
    text = "\n".join(line for line in (CASES / "header_tt.spice").read_text().split("\n") if not line.startswith(dropped))
    with pytest.raises(SimulationError, match="exactly one"):
        adapt_header(text, 27, 1.8)


# deck

def test_deck_order(tmp_path):
    deck = make_bench(tmp_path).deck(27, 1.8, 13, 72, step_amp=0.01, step_at=301e-6)
    includes = re.findall(r'(?m)^\.include "(.*)"$', deck)
    assert includes[0] == str(tmp_path / "cells.spice")
    assert includes[1:] == [f"{ROOT}/cells/{level}.spice" for level in LEVELS] + [f"{ROOT}/benches/fixture.sp"]
    assert deck.index(".option seed") < deck.index(includes[0]) < deck.index("* stimulus")
    control = deck[deck.index(".control"):].split("\n")
    assert control[1] == "set num_threads=1"
    assert control.index("op") < control.index("alterparam vic = $&vc") < control.index("reset") < \
        [line.split()[:1] for line in control].index(["tran"])
    assert re.search(r"(?m)^tran 1u 0\.00288 0 5e-07$", deck)


def test_drawn_level_comes_from_netlist(tmp_path):
    drawn = "* extracted\n.subckt tsc_int1 in u1 v1 v2 vcm p1 p1b p2 p2b vbn vdd vss\n.ends\n"
    deck = make_bench(tmp_path, netlist=drawn).deck(27, 1.8, 13, 72)
    includes = re.findall(r'(?m)^\.include "(.*)"$', deck)
    assert f"{ROOT}/cells/tsc_int1.spice" not in includes
    assert f"{ROOT}/cells/tsc_int2.spice" in includes


def test_missing_netlist_fails(tmp_path):
    bench = spice.Testbench(CASES / "header_tt.spice", tmp_path / "none.spice", tmp_path / "runs", ROOT)
    with pytest.raises(OSError):
        bench.deck(27, 1.8, 13, 72)


def test_decks_differ_only_in_parameters(tmp_path):
    bench = make_bench(tmp_path)
    first = bench.deck(27, 1.8, 13, 72, step_amp=0.01, step_at=301e-6).split("\n")
    second = bench.deck(0, 1.62, 20, 350, tone_amp=0.02, tone_freq=1e3).split("\n")
    assert len(first) == len(second)
    differing = [line.split()[0] for line, other in zip(first, second) if line != other]
    assert differing == ["*", ".temp", ".param", ".param", ".param", "tran"]


# output file

def test_held_samples():
    samples = read_samples(CASES / "samples_held.txt", 4)
    assert samples == pytest.approx([0.0, 1e-3, 2e-3, 3e-3], abs=1e-12)


def test_held_samples_ignore_vcm_kick(tmp_path):
    # vcm pulled low at one sample instant, as by the step edge
    lines = (CASES / "samples_held.txt").read_text().split("\n")
    assert lines[71].split()[0] == "7.00000000e-05"
    lines[71] = " 7.00000000e-05  9.51000000e-01  9.49900000e-01"
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(lines))
    assert read_samples(path, 4) == pytest.approx([0.0, 1e-3, 2e-3, 3e-3], abs=1e-12)


def test_truncated_output():
    with pytest.raises(SimulationError, match="before the last sample"):
        read_samples(CASES / "samples_truncated.txt", 4)


def test_garbled_output():
    with pytest.raises(SimulationError, match="not three numbers"):
        read_samples(CASES / "samples_garbled.txt", 4)


def test_missing_output(tmp_path):
    with pytest.raises(SimulationError, match="no output file"):
        read_samples(tmp_path / "samples.txt", 4)


def test_output_with_other_columns(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text((CASES / "samples_held.txt").read_text().replace("v(vcm)", "v(in)"))
    with pytest.raises(SimulationError, match="not the columns"):
        read_samples(path, 4)


# ngspice log

@pytest.mark.parametrize("line", ["Error: no such vector v(vcm)", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 : vsig sig stepn", "simulation(s) aborted"])
def test_log_with_failure(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: godtsc\n{line}\nNote: done\n", 0, "run.log")


def test_log_with_exit_code():
    with pytest.raises(SimulationError, match="exited with code 1"):
        check_log("Circuit: godtsc\n", 1, "run.log")


def test_clean_log():
    check_log("Circuit: godtsc\nWarning: singular matrix:  check node xdut.v1\nNo. of Data Rows : 1\n", 0, "run.log")


# start-up file

def test_spiceinit_carries_given_lines(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=8\nset ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spiceinit().split("\n") == ["set num_threads=1", "set ngbehavior=hsa", "set numdgt=10", ""]


def test_spiceinit_of_kit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert spiceinit().split("\n") == ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", ""]


# a stand-in for ngspice that writes what it is told

def fake_program(folder, body):
    path = folder / "fake_ngspice"
    path.write_text(f"#!{sys.executable}\nimport pathlib, shutil, sys\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_simulate_reads_samples(tmp_path):
    program = fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')\nprint('done')")
    samples = make_bench(tmp_path, program).simulate("case", 27, 1.8, 13, 4)
    assert samples == pytest.approx([0.0, 1e-3, 2e-3, 3e-3], abs=1e-12)
    folder = tmp_path / "runs" / "case"
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1\n")
    assert (folder / "run.sp").read_text().startswith("* godtsc biquad")


def test_simulate_leaves_no_stale_output(tmp_path):
    bench = make_bench(tmp_path, fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')"))
    bench.simulate("case", 27, 1.8, 13, 4)
    bench.program = fake_program(tmp_path, "print('killed')")
    with pytest.raises(SimulationError, match="no output file"):
        bench.simulate("case", 27, 1.8, 13, 4)


def test_simulate_with_error_line(tmp_path):
    program = fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')\n"
                                     "print('Error: unknown subckt: x_int1')")
    with pytest.raises(SimulationError, match="unknown subckt"):
        make_bench(tmp_path, program).simulate("case", 27, 1.8, 13, 4)


def test_simulate_with_exit_code(tmp_path):
    program = fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')\nsys.exit(3)")
    with pytest.raises(SimulationError, match="exited with code 3"):
        make_bench(tmp_path, program).simulate("case", 27, 1.8, 13, 4)


def test_step_input(tmp_path):
    program = fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')")
    output, drive = make_bench(tmp_path, program).step(13, 27, 1.8, before=1, after=2, amplitude=0.01)

    # the first period is dropped, and the edge falls in phase 2 of the next
    assert output == pytest.approx([1e-3, 2e-3, 3e-3], abs=1e-12)
    assert drive.tolist() == [0.0, 0.01, 0.01]
    deck = (tmp_path / "runs" / "step_code13_27C_1.8V" / "run.sp").read_text()
    assert "step_amp=0.01 step_at=6.1e-05 tone_amp=0" in deck
    assert re.search(r"(?m)^tran 1u 0\.00016 0 ", deck)


def test_step_current_read_from_log(tmp_path):
    program = fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')\n"
                                     "print('supply_current_ua = 6.125')")
    bench = make_bench(tmp_path, program)
    bench.step(13, 27, 1.8, before=2, after=1)
    assert bench.step_current(13, 27, 1.8) == pytest.approx(6.125)
    deck = (tmp_path / "runs" / "step_code13_27C_1.8V" / "run.sp").read_text()
    assert "meas tran idd_avg avg i(vdd) from=4e-05 to=8e-05" in deck
    assert "save v(out) v(vcm) i(vdd)" in deck


@pytest.mark.parametrize("printed, message", [("", "0 supply-current lines"), ("supply_current_ua = abc", "of 'abc'"),
                                              ("supply_current_ua = -1.5", "of -1.5 uA")])
def test_step_current_missing_or_garbled(tmp_path, printed, message):
    program = fake_program(tmp_path, f"shutil.copy({str(CASES / 'samples_held.txt')!r}, 'samples.txt')\n"
                                     f"print({printed!r})")
    bench = make_bench(tmp_path, program)
    bench.step(13, 27, 1.8, before=2, after=1)
    with pytest.raises(SimulationError, match=message):
        bench.step_current(13, 27, 1.8)


def test_step_current_without_run(tmp_path):
    with pytest.raises(SimulationError, match="0 supply-current lines"):
        make_bench(tmp_path).step_current(13, 27, 1.8)


def test_environment_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        spice.Testbench.from_environment()


# whole biquad in ngspice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
LEAVES = ("tsc_gm", "tsc_buf", "tsc_dump", "tsc_dac", "tsc_bias", "tsc_clk")
CELL_FILES = [ROOT / "cells" / f"{cell}.spice" for cell in (*LEAVES, *LEVELS)]


def test_biquad_step_in_ngspice(tmp_path):
    # the project cannot work without these, so their absence fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert KIT.is_file(), f"the sky130A kit is not at {KIT}"
    assert all(path.is_file() for path in CELL_FILES), "a cell file is missing"
    (tmp_path / "header.spice").write_text(f"* tt\n.lib {KIT} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES))
    bench = spice.Testbench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "runs", ROOT)
    output, drive = bench.step(13, 27, 1.8, before=4, after=6)

    # quiet before the step, then the rise of the bandpass ring
    assert output.shape == drive.shape == (10,)
    assert np.all(np.abs(output[:4] - output[:4].mean()) < 1e-3)
    assert output[7] - output[:4].mean() > 1.5e-3

    # about 6 uA over the three whole periods before the step
    assert 4.0 < bench.step_current(13, 27, 1.8) < 9.0
