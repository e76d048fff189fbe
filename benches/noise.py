#!/usr/bin/env python3
"""In-band output noise, an estimate from .noise of the blocks and the per-period noise transfer; no transient noise run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import noise  # noqa: E402
from godtsc.command import run, say  # noqa: E402
from godtsc.spice import SimulationError, run_deck  # noqa: E402

LEVELS = ("tsc_int1", "tsc_int2", "tsc_sum", "tsc_sh")
DRAWN = re.compile(r"(?ims)^\.subckt\s+(tsc_int1|tsc_int2|tsc_sum|tsc_sh)\b.*?^\.ends\b[^\n]*\n?")
ANALYSES = ("gm_int1", "hold_int1", "gm_int2", "hold_int2", "hold_out", "out")
CHOLD = 1e-12

# (figure, analysis, devices, injection point, integrated over phase 1)
# Each source takes the devices of its own block only. A pinned or held node carries other blocks'
# noise into an analysis (the hold buffer's noise reaches U1's current through gm_a's input), and
# the per-period model already carries those paths. The output buffer drives out for the whole
# period, so a next stage that samples out takes its noise with every sample, and it is counted.
SOURCES = (
    ("gm", "gm_int1", ("xint1.xgm_a.", "xint1.xgm_b.", "xint1.xsn_u.", "xint1.xsp_u."), "u1", True),
    ("gm", "gm_int2", ("xint2.xgm_c.", "xint2.xsn_u.", "xint2.xsp_u."), "u2", True),
    ("hold", "hold_int1", ("xint1.xbuf.",), "v1", False),
    ("hold", "hold_int2", ("xint2.xbuf.",), "v2", False),
    ("ktc", "hold_int1", ("xint1.xhn.", "xint1.xhp."), "v1", False),
    ("ktc", "hold_int2", ("xint2.xhn.", "xint2.xhp."), "v2", False),
    ("sum", "hold_out", ("xsum.", "xsh.xbuf_track."), "out", False),
    ("ktc", "hold_out", ("xsh.xsw_n.", "xsh.xsw_p."), "out", False),
    ("outbuf", "out", ("xsh.xbuf_out.",), "out", False),
)
FIGURES = ("gm", "hold", "sum", "ktc", "outbuf")


def deck(header, netlist):
    levels = "\n".join(f'.include "{ROOT}/cells/{level}.spice"' for level in LEVELS)
    return f"""* godtsc block noise
{header.rstrip()}
.include "{netlist}"
{levels}
.include "{ROOT}/benches/noise_blocks.sp"
.end
"""


def simulate(folder, header, netlist):
    for name in ANALYSES:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    run_deck(folder, deck(header, netlist), f"{ANALYSES[-1]}.txt")
    log = (folder / "run.log").read_text(errors="replace")
    solvers = re.findall(r"Using (\S+)[^\n]* as Direct Linear Solver", log)
    if len(solvers) != len(ANALYSES) or any(solver.upper() != "SPARSE" for solver in solvers):
        raise SimulationError(f"the noise analyses must all use the sparse solver, found {solvers or 'none'}")
    return {name: noise.read_spectra(folder / f"{name}.txt") for name in ANALYSES}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # The noise of each block is grouped by schematic instance names, so every drawn level is
    # replaced by its schematic here. Its devices have the same sizes; its wiring is left out.
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    leaves = folder / "leaf_cells.spice"
    leaves.write_text(DRAWN.sub("", netlist))
    drawn = [match.group(1).lower() for match in DRAWN.finditer(netlist)]
    if drawn:
        say(f"{', '.join(drawn)} taken as schematics, not as extractions")
    spectra = simulate(folder, header, leaves.resolve())

    say("estimate from .noise of the blocks, biased from a 44 nA tail diode and a vcm source; no transient noise run")
    model = noise.PeriodModel()
    grid = noise.band_grid()
    shares = dict.fromkeys(FIGURES, 0.0)
    for figure, analysis, devices, point, integrated in SOURCES:
        taken = spectra[analysis]
        power = taken.power(devices)
        if integrated:
            # charge of phase 1 on Cint
            folded = noise.fold(taken.frequency, power, grid, window=noise.PHASE1) / noise.CINT**2
        else:
            folded = noise.fold(taken.frequency, power, grid)
        output = np.abs(model.response(point, grid)) ** 2 * folded
        share = noise.band_rms(grid, output)
        shares[figure] += share**2
        sample = np.sqrt(folded.mean() * noise.CLOCK_HZ / 2)
        say(f"{figure} from {analysis} into {point}: {sample * 1e6:.1f} uV rms a period, {share * 1e6:.1f} uV rms in the band")

    ktc = np.sqrt(noise.sampled_ktc(temp, CHOLD))
    say(f"kT/C of 1 pF at {temp:g} C: {ktc * 1e6:.1f} uV rms")
    total = np.sqrt(sum(shares.values()))
    print(f"output_uvrms = {total * 1e6:.4g}")
    for figure in FIGURES:
        print(f"noise_{figure}_uvrms = {np.sqrt(shares[figure]) * 1e6:.4g}")


if __name__ == "__main__":
    run(main, "noise")
