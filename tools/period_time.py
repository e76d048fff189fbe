#!/usr/bin/env python3
"""t_p: processor time of one whole-biquad period at tt, from one 73-period step run at code 15.

signoff sim writes the netlist of the godtsc configuration (every drawn block as its configuration
lists it) with the charge bench, the shortest command bench; the step run then takes that netlist
and header, and its processor time is read from the run's rusage.
"""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.spice import LEAD_IN, Testbench  # noqa: E402

BEFORE, AFTER, CODE = 8, 64, 15


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/period_time")
    out = Path(parser.parse_args().out).resolve()

    subprocess.run(["signoff", "sim", "signoff/godtsc.toml", "charge", "--corner", "tt", "--out", str(out / "netlist")],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folder = out / "netlist" / "spec" / "charge" / "tt"
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            print(f"period_time: signoff sim wrote no {path}", file=sys.stderr)
            return 1

    bench = Testbench(header, netlist, out / "step", ROOT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.step(CODE, 27, 1.8, before=BEFORE, after=AFTER)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    periods = LEAD_IN + BEFORE + AFTER
    drawn = sorted(line.split(",")[0].split()[-1] for line in netlist.read_text().splitlines()
                   if line.startswith("* ") and line.endswith(", extracted by the project"))
    print(f"drawn blocks from their extraction: {' '.join(drawn) or 'none'}")
    print(f"step run: {periods} periods at tt, code {CODE}, {used:.1f} s of processor time")
    print(f"t_p = {used / periods:.3f} s a period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
