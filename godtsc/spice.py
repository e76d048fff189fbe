"""ngspice decks of the whole biquad, and their held output samples."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# fixture clock, and instants within a period (phase 2 runs from 3 us to 39 us)
PERIOD = 40e-6
SAMPLE_AT = 30e-6
STEP_AT = 21e-6
STEP_EDGE = 100e-9
LEAD_IN = 1
# A step run holds 8 samples before the step and 40 after. Over the 92 step records of a whole
# sign-off run (the clean-clone CI run of commit 718c235), 40 samples read fc within 0.013% of 64, Q
# within 0.003 and the gain within 0.007 dB.
STEP_BEFORE = 8
STEP_AFTER = 40
MAX_STEP = 0.5e-6
LEVELS = ("tsc_int1", "tsc_int2", "tsc_sum", "tsc_sh", "tsc_biquad")
OUTPUT = "samples.txt"
CURRENT = re.compile(r"(?m)^supply_current_ua = (\S+)\s*$")
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

# lines of an ngspice log that make its results worthless
_FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|no such vector|unable to open input file|^\s*undefined parameter|is not a valid .* line, ignored|"
    r"too (few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text):
    """A SPICE number, with its scale suffix (Magic writes a node's large perimeter as 4.92344k)."""
    found = NUMBER.match(text)
    if found is None:
        raise ValueError(f"'{text}' is not a SPICE number")
    value, suffix = found.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def adapt_header(text, temp, vdd):
    """The signoff header with its temperature and supply replaced by the run's own."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?im)^(\.param\s+vdd\s*=\s*)\S+[ \t]*$", rf"\g<1>{vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"the header must hold exactly one .temp line and one '.param vdd' line "
                              f"(found {temps} and {supplies})")
    return text


def own_levels(netlist_text, levels=LEVELS):
    """The project's levels that the netlist does not define itself (a drawn level comes extracted)."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    return [level for level in levels if level not in defined]


def spiceinit():
    """Start-up lines for a run folder, always with one thread.

    ngspice reads a .spiceinit in its working folder in place of the one in
    SPICE_USERINIT_DIR, so the lines of the latter are carried over.
    """
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "."), ".spiceinit")
    lines = given.read_text().splitlines() if "SPICE_USERINIT_DIR" in os.environ and given.is_file() else list(KIT_INIT)
    lines = [line for line in lines if not re.match(r"\s*set\s+num_threads\b", line)]
    return "\n".join(["set num_threads=1", *lines]) + "\n"


def read_samples(path, periods):
    """Held output at k*T + 30 us for k = 0 .. periods-1, about vcm, from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no output file {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if [name.lower() for name in names] != ["time", "v(out)", "v(vcm)"]:
        raise SimulationError(f"{path} starts with '{lines[0].strip()}', not the columns time v(out) v(vcm)")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not three numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} is not a table of three finite columns")
    time, out, vcm = table.T
    if np.any(np.diff(time) < 0.0):
        raise SimulationError(f"the time column of {path} goes backwards")
    instants = np.arange(periods) * PERIOD + SAMPLE_AT
    if time[-1] < instants[-1]:
        raise SimulationError(f"{path} ends at {time[-1] * 1e6:.1f} us, before the last sample at {instants[-1] * 1e6:.1f} us")

    # The step edge charges the input through the source from vcm, which is then still
    # about 100 uV low at the next sample while out is held. So out is read against the
    # median of vcm over all the sample instants, not against vcm at each one.
    return np.interp(instants, time, out) - np.median(np.interp(instants, time, vcm))


def check_log(text, returncode, log):
    failures = [line.strip() for line in text.split("\n") if _FAILURE.search(line)]
    if failures:
        raise SimulationError(f"ngspice reported '{failures[0][:160]}' (see {log})")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with code {returncode} (see {log})")


def run_deck(folder, deck, output, program="ngspice"):
    """Run one deck in its own folder on one thread, after clearing its old output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    log = folder / "run.log"

    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    check_log(log.read_text(errors="replace"), done.returncode, log)


@dataclass
class Testbench:
    """Runs the whole biquad in the bench fixture, one ngspice process at a time."""

    header: Path
    netlist: Path
    folder: Path
    root: Path
    max_step: float = MAX_STEP
    program: str = "ngspice"

    @classmethod
    def from_environment(cls, root=None):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"the environment lacks {', '.join(missing)}")
        root = Path(root) if root else Path(__file__).resolve().parents[1]
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), root)

    def deck(self, temp, vdd, code, periods, step_amp=0.0, step_at=1.0, tone_amp=0.0, tone_freq=1e3,
             current_from=None, current_to=None):
        root = self.root.resolve()
        current = ""
        if current_from is not None:
            current = (f"meas tran idd_avg avg i(vdd) from={current_from:.9g} to={current_to:.9g}\n"
                       "let idd = -idd_avg*1e6\n"
                       'echo "supply_current_ua = $&idd"\n')
        header = adapt_header(Path(self.header).read_text(), temp, vdd)
        levels = own_levels(Path(self.netlist).read_text())
        levels = "\n".join(f'.include "{root}/cells/{level}.spice"' for level in levels)
        return f"""* godtsc biquad, code {code}, {temp:g} C, {vdd:g} V
{header.rstrip()}
.include "{Path(self.netlist).resolve()}"
{levels}
.include "{root}/benches/fixture.sp"

* stimulus
.param code={code}
.param step_amp={step_amp:.9g} step_at={step_at:.9g} tone_amp={tone_amp:.9g} tone_freq={tone_freq:.9g}
vsig sig stepn sin(0 {{tone_amp}} {{tone_freq}} 0)
vstep stepn vcm pwl(0 0 {{step_at}} 0 {{step_at+{STEP_EDGE:g}}} {{step_amp}})

.control
set num_threads=1
op
let vc = v(vcm)
alterparam vic = $&vc
reset
save v(out) v(vcm){" i(vdd)" if current else ""}
tran 1u {periods * PERIOD:.9g} 0 {self.max_step:.9g}
{current}set wr_singlescale
set wr_vecnames
wrdata {OUTPUT} v(out) v(vcm)
.endc
.end
"""

    def simulate(self, name, temp, vdd, code, periods, **stimulus):
        """Held samples of one run, in its own folder under the bench folder."""
        folder = Path(self.folder) / name
        run_deck(folder, self.deck(temp, vdd, code, periods, **stimulus), OUTPUT, self.program)
        return read_samples(folder / OUTPUT, periods)

    def step(self, code, temp, vdd, before=STEP_BEFORE, after=STEP_AFTER, amplitude=0.01):
        """A step record (output, input) with the step edge in phase 2 before sample `before`."""
        # The first period starts from the operating point on the clock's first edge, so it
        # is no free response of the filter. It is simulated and dropped.
        periods = LEAD_IN + before + after
        at = (LEAD_IN + before - 1) * PERIOD + STEP_AT
        window = {}
        if before >= 2:
            window = dict(current_from=LEAD_IN * PERIOD, current_to=(LEAD_IN + before - 1) * PERIOD)
        output = self.simulate(self._step_name(code, temp, vdd), temp, vdd, code, periods, step_amp=amplitude,
                               step_at=at, **window)[LEAD_IN:]
        drive = np.where(np.arange(before + after) >= before, amplitude, 0.0)
        return output, drive

    @staticmethod
    def _step_name(code, temp, vdd):
        return f"step_code{code}_{temp:g}C_{vdd:g}V"

    def step_current(self, code, temp, vdd):
        """Supply current in uA of a step run already made, averaged over its whole periods before the step."""
        log = Path(self.folder) / self._step_name(code, temp, vdd) / "run.log"
        found = CURRENT.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(found) != 1:
            raise SimulationError(f"{log} holds {len(found)} supply-current lines, not one")
        try:
            current = float(found[0])
        except ValueError:
            raise SimulationError(f"{log} gives a supply current of '{found[0]}'") from None
        if not np.isfinite(current) or current <= 0.0:
            raise SimulationError(f"{log} gives a supply current of {current} uA")
        return current

    def tone(self, code, temp, vdd, periods, amplitude=0.02, frequency=1e3):
        """Held samples of a tone that starts at the first sample."""
        name = f"tone_code{code}_{temp:g}C_{vdd:g}V"
        return self.simulate(name, temp, vdd, code, periods, tone_amp=amplitude, tone_freq=frequency)
