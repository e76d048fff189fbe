#!/usr/bin/env python3
"""THD against amplitude at the centre, at the slow corner and the highest code, on transistors."""

import argparse
import re
import sys

from outside import ROOT, configuration, describe_commit, simulate

AMPLITUDES_MV = (20, 30, 40, 50, 60, 70, 80, 90)
LINE = re.compile(r"^thd_sweep (\S+) amplitude=([0-9.e-]+)[^:]*: (.*)$")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--code", type=int, default=31)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--drawn", action="store_true", help="with the drawn and extracted tsc_int1")
    arguments = parser.parse_args()

    text = configuration("THD against amplitude, outside sign-off", "thd_sweep", "python3 benches/thd_sweep.py",
                         arguments.drawn)
    sweep = ",".join(f"{amplitude / 1e3:g}" for amplitude in AMPLITUDES_MV)
    output, code = simulate(ROOT / "build" / "thd_sweep", text, "thd_sweep",
                            ["--corner", arguments.corner, "--at", f"amplitude={sweep}",
                             "--at", f"code={arguments.code}", "-j", str(arguments.jobs)])
    rows = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            values = dict(pair.split("=", 1) for pair in match.group(3).replace(" ", "").split(",") if "=" in pair)
            rows[round(float(match.group(2)) * 1e3)] = values
    if code != 0 or len(rows) != len(AMPLITUDES_MV):
        print(output[-3000:], file=sys.stderr)
        print(f"thd_sweep: signoff sim exited with {code} and gave {len(rows)} of {len(AMPLITUDES_MV)} amplitudes",
              file=sys.stderr)
        return 1

    kind = "drawn and extracted" if arguments.drawn else "schematic"
    print(f"`make thd-sweep` on commit {describe_commit()}: {arguments.corner}, code {arguments.code}, "
          f"tsc_int1 {kind}, 100 periods before 250 held samples.\n")
    print("| Amplitude (mV peak) | Output (mV peak) | THD (dBc) | At most -40 dBc |")
    print("|---|---|---|---|")
    for amplitude in AMPLITUDES_MV:
        values = rows[amplitude]
        thd = float(values["thd_dbc"])
        print(f"| {amplitude} | {float(values['output_peak_mv']):.1f} | {thd:.1f} | {'yes' if thd <= -40 else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
