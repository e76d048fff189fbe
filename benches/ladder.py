"""Ladder bench: held responses of tsc_ladder4 to a seeded random drive at three phase-1 widths.

With "cosim" the phases come from tsc_phase_gen in d_cosim, otherwise from pulse sources. Further
arguments choose the widths in master cycles (6, 8 and 10 by default).
"""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import ladder, trim  # noqa: E402
from godtsc.command import run, say  # noqa: E402
from godtsc.spice import SimulationError, adapt_header, own_levels, run_deck  # noqa: E402

LEVELS = ("tsc_int2", "tsc_sum", "tsc_sh", "tsc_ladder4")
WIDTHS = (6, 8, 10)
MASTER_CYCLE = 250e-9
DEFAULT_WIDTH = 8
CODE = trim.DEFAULT_CODE

PERIOD = 40e-6
BEFORE = 4
AMPLITUDE = 0.02
SAMPLE_AT = 30e-6
STEP_AT = 21e-6
STEP_EDGE = 100e-9
MAX_STEP = 0.5e-6

EDGE_SLACK = 50e-9

EDGE_JITTER = 1e-9

OUTPUT = "samples.txt"
OPERATING_POINT = "vcm.txt"
COEFFICIENTS = "coefficients.txt"


@dataclass(frozen=True)
class Clock:
    fixture: str
    first_period: float
    lead_in: int
    after: int


# Periods dropped after the start, and the record after them. The 4 MHz master clock of the
# phase generator costs about 7 s of processor time a period, so its record is the shorter one.
# tsc_phase_gen opens its first period on the third clock edge after reset is released.
CLOCKS = {"cosim": Clock("ladder_cosim.sp", 1.5e-6, 2, 44),
          "pulse": Clock("ladder_pulse.sp", 0.0, 4, 80)}


def compile_phase_gen(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "phase_gen.vvp"
    log = folder / "iverilog.log"
    with open(log, "w") as stream:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "ladder_phase_gen",
                               str(ROOT / "benches/ladder_phase_gen.v"), str(ROOT / "rtl/tsc_phase_gen.sv")],
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"iverilog could not build the phase generator (see {log})")
    return target


def drive_pwl(drive, clock):
    """PWL points of a drive that takes drive[n] in phase 2 of the period before sample n."""
    points = ["0 0"]
    level = 0.0
    for index, value in enumerate(drive):
        if value != level:
            at = clock.first_period + (clock.lead_in + index - 1) * PERIOD + STEP_AT
            points += [f"{at:.9g} {level:.9g}", f"{at + STEP_EDGE:.9g} {value:.9g}"]
            level = value
    return "\n+ ".join(points)


def deck(header, netlist, clock, vvp, width, temp, vdd, periods, drive, vic=None):
    header = adapt_header(Path(header).read_text(), temp, vdd)
    levels = "\n".join(f'.include "{ROOT}/cells/{level}.spice"'
                       for level in own_levels(Path(netlist).read_text(), LEVELS))
    # A VVP simulation can't be restarted, so the operating point that gives vic is a run of its own
    # and the transient has no reset.
    if vic is None:
        analysis = f"op\nwrdata {OPERATING_POINT} v(vcm)"
    else:
        analysis = "\n".join(["save v(out) v(vcm) v(phi1)",
                               f"tran 1u {clock.first_period + periods * PERIOD:.9g} 0 {MAX_STEP:g}",
                               "set wr_singlescale", "set wr_vecnames", f"wrdata {OUTPUT} v(out) v(vcm) v(phi1)"])
    return f"""* godtsc ladder, phase 1 of {width} master cycles, code {CODE}, {temp:g} C, {vdd:g} V
{header.rstrip()}
.include "{Path(netlist).resolve()}"
{levels}
.include "{ROOT}/benches/ladder_fixture.sp"
.include "{ROOT}/benches/{clock.fixture}"

.param width={width} code={CODE}{"" if vic is None else f" vic={vic:.9g}"}
{"" if vvp is None else f'.model phase_gen d_cosim simulation="ivlng" sim_args=["{vvp}"]'}

* drive about vcm, one level a period
vsig sig drive dc 0
vdrive drive vcm pwl(
+ {drive_pwl(drive, clock)})

.control
set num_threads=1
{analysis}
.endc
.end
"""


def read_vcm(path):
    try:
        lines = Path(path).read_text().split("\n")
        return float(lines[0].split()[1])
    except (OSError, IndexError, ValueError):
        raise SimulationError(f"{path} holds no operating point of vcm") from None


def read_run(path, periods, vdd, first_period):
    """Held output about vcm once a period, and the phase-1 width of each period, from wrdata."""
    lines = Path(path).read_text(errors="replace").split("\n") if Path(path).is_file() else []
    if not lines or [name.lower() for name in lines[0].split()] != ["time", "v(out)", "v(vcm)", "v(phi1)"]:
        raise SimulationError(f"{path} is missing or does not start with the columns time v(out) v(vcm) v(phi1)")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not four numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} is not a table of four finite columns")
    time_, out, vcm, phi1 = table.T

    # phase-1 edges at half the supply
    high = phi1 > 0.5 * vdd
    crossings = np.nonzero(high[1:] != high[:-1])[0]
    instants = time_[crossings] + (0.5 * vdd - phi1[crossings]) * (time_[crossings + 1] - time_[crossings]) \
        / (phi1[crossings + 1] - phi1[crossings])
    rises = instants[high[crossings + 1]]
    falls = instants[~high[crossings + 1]]
    if rises.size < periods or falls.size < periods:
        raise SimulationError(f"{path} holds {rises.size} phase-1 pulses, not {periods}")
    rises, falls = rises[:periods], falls[:periods]
    if np.any(falls < rises) or abs(rises[0] - first_period) > EDGE_SLACK \
            or np.any(np.abs(np.diff(rises) - PERIOD) > EDGE_JITTER):
        raise SimulationError(f"{path}: phase 1 does not open at {first_period * 1e6:g} us and every "
                              f"{PERIOD * 1e6:g} us after it (first at {rises[0] * 1e6:.4f} us)")

    sampled = rises + SAMPLE_AT
    if time_[-1] < sampled[-1]:
        raise SimulationError(f"{path} ends before the last sample")
    held = np.interp(sampled, time_, out) - np.median(np.interp(sampled, time_, vcm))
    return held, falls - rises


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise KeyError(f"the environment lacks {', '.join(missing)}")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    arguments = sys.argv[1:]
    clock = CLOCKS["cosim" if arguments[:1] == ["cosim"] else "pulse"]
    widths = tuple(sorted(int(word) for word in arguments[1 if arguments[:1] == ["cosim"] else 0:])) or WIDTHS
    if any(width < 1 or width > 31 for width in widths) or len(set(widths)) != len(widths):
        raise ValueError(f"phase-1 widths must be distinct master-cycle counts from 1 to 31, not {widths}")
    vvp = compile_phase_gen(folder) if clock.fixture == CLOCKS["cosim"].fixture else None

    periods = clock.lead_in + BEFORE + clock.after
    drive = ladder.drive(BEFORE, clock.after, AMPLITUDE)
    fits, taus, shapes = {}, {}, {}
    for width in widths:
        started = sum(os.times()[2:4])
        run_folder = folder / f"width{width}"
        run_deck(run_folder / "op", deck(header, netlist, clock, vvp, width, temp, vdd, periods, drive), OPERATING_POINT)
        vic = read_vcm(run_folder / "op" / OPERATING_POINT)
        run_deck(run_folder, deck(header, netlist, clock, vvp, width, temp, vdd, periods, drive, vic), OUTPUT)
        held, phase1 = read_run(run_folder / OUTPUT, periods, vdd, clock.first_period)
        fits[width] = ladder.fit_record(held[clock.lead_in:], drive, length=clock.after)
        taus[width] = float(np.median(phase1))
        shapes[width] = ladder.shape_error_db(fits[width].numerator, fits[width].denominator)
        used = sum(os.times()[2:4]) - started
        found = fits[width].band
        say(f"width {width}: phase 1 {taus[width] * 1e6:.4f} us, centre {found.centre:.2f} Hz, "
            f"gain {found.gain_db:+.3f} dB, selectivity {found.selectivity_db:.2f} dB, "
            f"shape against the ideal ladder {shapes[width]:+.3f} dB, "
            f"fit residual {fits[width].residual_rms * 1e6:.2f} uV, {used:.0f} s of processor time")

    with open(folder / COEFFICIENTS, "w") as stream:
        stream.write(f"# fitted H(z) of tsc_ladder4 at {temp:g} C and {vdd:g} V: width, a1 a2 a3 a4, b0 b1 b2 b3 b4\n")
        for width, fitted in fits.items():
            stream.write(" ".join([str(width)] + [f"{value:.10g}" for value in fitted.denominator[1:] + fitted.numerator])
                         + "\n")

    say(f"processor time {sum(os.times()[:4]):.0f} s")
    if DEFAULT_WIDTH in fits:
        default = fits[DEFAULT_WIDTH].band
        print(f"selectivity_db = {default.selectivity_db:.4f}")
        print(f"passband_gain_db = {default.gain_db:.4f}")
    for width in widths:
        print(f"centre_hz_w{width} = {fits[width].band.centre:.2f}")
        print(f"phase1_us_w{width} = {taus[width] * 1e6:.4f}")
    print(f"shape_error_db = {max(shapes.values(), key=abs):.4f}")
    print(f"phase1_error_ns = {max(abs(taus[width] - width * MASTER_CYCLE) for width in widths) * 1e9:.4f}")

    # The centre does not follow tau exactly, because each resonator loop carries a full period
    # of delay, so the widest over the narrowest is judged against the ideal ladder scaled by tau
    # from the scale that centres it on the narrowest.
    if len(widths) > 1:
        narrow, wide = widths[0], widths[-1]
        scale = ladder.scale_for(fits[narrow].band.centre)
        measured_ratio = fits[wide].band.centre / fits[narrow].band.centre
        ideal_ratio = ladder.ideal_band(scale * taus[wide] / taus[narrow]).centre / ladder.ideal_band(scale).centre
        say(f"scale of k at {narrow} cycles {scale:.4f}; ideal centre ratio {ideal_ratio:.4f}, "
            f"tau ratio {taus[wide] / taus[narrow]:.4f}")
        print(f"tuning_error_pct = {100.0 * (measured_ratio / ideal_ratio - 1.0):.4f}")
        print(f"centre_ratio = {measured_ratio:.5f}")


if __name__ == "__main__":
    run(main, "ladder")
