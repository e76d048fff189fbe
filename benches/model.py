"""Model bench: the real-number model with block parameters of this corner, against the transistor biquad."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import model, trim  # noqa: E402
from godtsc.command import run, say  # noqa: E402
from godtsc.fit import fit_step  # noqa: E402
from godtsc.spice import Testbench  # noqa: E402

PARAMETERS = "model_parameters.txt"
BEFORE = 8
AFTER = 64
AMPLITUDE = 0.01


def describe(name, fitted):
    say(f"{name}: fc {fitted.fc:.3f} Hz, Q {fitted.q:.4f}, gain {fitted.gain_db:+.4f} dB, "
        f"a1 {fitted.a1:.6f}, a0 {fitted.a0:.6f}")


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Testbench.from_environment(ROOT)
    folder = Path(bench.folder)
    started = time.process_time()

    # block parameters at this corner
    blocks = model.Blocks(bench.header, bench.netlist, folder / "blocks", temp, vdd, trim.DEFAULT_CODE)
    parameters = model.extract(blocks, report=say)
    path = folder / PARAMETERS
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    model.write_parameters(path, parameters,
                           f"block parameters of corner {corner} at {temp:g} C, {vdd:g} V, code {blocks.code}")
    say(f"parameters written to {path}")

    # model on the trim fit's step record
    binary = model.build(folder / "verilator")
    drive = np.where(np.arange(BEFORE + AFTER) >= BEFORE, AMPLITUDE, 0.0)
    modelled = fit_step(model.simulate(binary, path, drive, folder / "model_step"), drive)
    describe("model", modelled)

    # transistor biquad at the same code and corner
    output, measured_drive = bench.step(trim.DEFAULT_CODE, temp, vdd, BEFORE, AFTER, AMPLITUDE)
    measured = fit_step(output, measured_drive)
    describe("transistors", measured)
    say(f"processor time of the bench and its children: "
        f"{time.process_time() - started + sum(os.times()[2:4]):.1f} s")

    k = model.coefficients(parameters)
    if not all(math.isfinite(value) and value > 0.0 for value in k.values()):
        raise ValueError(f"the model's coefficients are not all positive and finite: {k}")

    # locked row, then the project's own
    print(f"fc_agreement_pct = {100.0 * (modelled.fc / measured.fc - 1.0):.4f}")
    print(f"q_agreement_pct = {100.0 * (modelled.q / measured.q - 1.0):.4f}")
    print(f"gain_agreement_db = {modelled.gain_db - measured.gain_db:.4f}")
    print(f"k21_over_k11 = {k['k21'] / k['k11']:.5f}")

    # context for the table
    print(f"fc_model_hz = {modelled.fc:.3f}")
    print(f"fc_transistors_hz = {measured.fc:.3f}")
    print(f"q_model = {modelled.q:.4f}")
    print(f"q_transistors = {measured.q:.4f}")
    print(f"centre_gain_model_db = {modelled.gain_db:.4f}")
    print(f"centre_gain_transistors_db = {measured.gain_db:.4f}")
    for name in ("k11", "k12", "k21"):
        print(f"{name} = {k[name]:.6f}")
    print(f"c = {parameters['sum_gain_u']:.6f}")
    print(f"leak1 = {parameters['leak1']:.6g}")
    print(f"leak2 = {parameters['leak2']:.6g}")


def checked():
    try:
        main()
    except model.ModelError as error:
        say(f"model bench failed: {error}")
        sys.exit(1)


if __name__ == "__main__":
    run(checked, "model")
