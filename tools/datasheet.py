"""Type out the datasheet's tables from a signoff run of signoff/godtsc.toml, and the macro's pin table
from its LEF into the datasheet and the README.

The electrical table comes from the run's values.csv, the trim table from the trim bench's logs and
the offset table from the settled offset that the step fit finds at the default code.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc.fit import fit_step  # noqa: E402
from tools import lef_pins  # noqa: E402
from godtsc.spice import LEAD_IN, OUTPUT, STEP_AFTER as AFTER, STEP_BEFORE as BEFORE, read_samples  # noqa: E402
from godtsc.trim import DEFAULT_CODE  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = tuple(f"tt_sample_{index}" for index in range(1, 11))
STEP_V = 0.01
DEFAULT = f"code {DEFAULT_CODE}"

EXTRACTED = "transistors, drawn macro extracted"
BLOCKS = "transistors, tsc_int1, tsc_int2 and tsc_sh extracted"
DAC = "transistors, tsc_dac and tsc_bias extracted"
SCHEMATIC = "transistors, schematic"
LADDER = "transistors, the ladder's int1 and int3 schematic, every other block extracted"

# row, parameter, conditions, source
ROWS = [
    ("fc_trimmed", "Centre frequency after trim, error from 1 kHz", "27 °C, 1.8 V, code from the trim search", EXTRACTED),
    ("fc_trimmed_mismatch", "Centre frequency after trim, error from 1 kHz", "tt, 10 mismatch samples", EXTRACTED),
    ("fc_drift", "Centre frequency drift from its trimmed value", "code held, 0 to 70 °C, 1.62 to 1.98 V", EXTRACTED),
    ("untrimmed_spread", "Centre frequency before trim, error from 1 kHz", f"{DEFAULT}, 27 °C, 1.8 V", EXTRACTED),
    ("q", "Q", "after trim", EXTRACTED),
    ("centre_gain", "Centre gain", "after trim", EXTRACTED),
    ("centre_gain_mismatch", "Centre gain", "after trim, tt, 10 mismatch samples", EXTRACTED),
    ("thd", "THD", "20 mV peak at 1 kHz, after trim", EXTRACTED),
    ("supply_current", "Supply current", f"tt, {DEFAULT}, clock running", EXTRACTED),
    ("supply_current_trimmed", "Supply current", "trimmed code, at the corner's supply and temperature", EXTRACTED),
    ("supply_current_highest_code", "Supply current", "code 31, 70 °C, 1.98 V", EXTRACTED),
    ("function_corners", "Selectivity, gain at 1 kHz over the larger at 250 Hz and 4 kHz", f"{DEFAULT}, three 10 mV tones", EXTRACTED),
    ("buffer_stability", "Phase margin of the buffers and dump loops", "real loads, hold switch open and closed", BLOCKS),
    ("noise", "Output noise, 500 Hz to 2 kHz", f".noise estimate, {DEFAULT}", "transistors, schematic (estimate)"),
    ("charge_extracted", "Integrator charge per phase 1, extracted against schematic", "", "merged extraction of tsc_int1 against its schematic"),
    ("vcm_window", "vcm, lowest over every code", "0 to 70 °C, 1.62 to 1.98 V", DAC),
    ("vcm_window_high", "vcm, highest over every code", "0 to 70 °C, 1.62 to 1.98 V", DAC),
    ("dac_span", "imaster at code 31 over code 0", "", DAC),
    ("dac_dnl", "Trim DAC DNL", "", DAC),
    ("dac_step", "Largest step of imaster between adjacent codes", "", DAC),
    ("trim_bracket_step", "fc step between the two codes about 1 kHz", "27 °C, 1.8 V", EXTRACTED),
    ("trim_bracket_step_mismatch", "fc step between the two codes about 1 kHz", "tt, 10 mismatch samples", EXTRACTED),
    ("trim_range_low", "fc at code 0 under 1 kHz", "27 °C, 1.8 V", EXTRACTED),
    ("trim_range_high", "fc at code 31 over 1 kHz", "27 °C, 1.8 V", EXTRACTED),
    ("sampled_load_loss", "Loss into a sampling 2 pF next stage", "1 kHz", EXTRACTED),
    ("model_agreement", "Model against transistors, centre frequency", DEFAULT, "model against transistors, drawn macro extracted"),
    ("model_q_agreement", "Model against transistors, Q", DEFAULT, "model against transistors, drawn macro extracted"),
    ("model_gain_agreement", "Model against transistors, centre gain", DEFAULT, "model against transistors, drawn macro extracted"),
]

LADDER_ROWS = [
    ("ladder_selectivity", "Selectivity, centre gain over the larger at a quarter and four times the centre", f"2 µs phase 1, {DEFAULT}", LADDER),
    ("ladder_passband_gain", "Gain at the centre", f"2 µs phase 1, {DEFAULT}", LADDER),
    ("ladder_tuning", "Centre at 2.5 µs over 1.5 µs, error against the ideal ladder", "pulse-source phases", LADDER),
    ("ladder_shape", "Largest deviation from the ideal ladder, half to twice the centre", "1.5, 2 and 2.5 µs phase 1", LADDER),
    ("ladder_cosim_gain", "Gain at the centre", "phases from tsc_phase_gen in d_cosim, 2 µs, tt", LADDER),
    ("ladder_cosim_tuning", "Centre at 2.5 µs over 1.5 µs, error against the ideal ladder", "phases from tsc_phase_gen in d_cosim, tt", LADDER),
    ("ladder_cosim_width", "Phase-1 width from tsc_phase_gen, error from the master cycles", "6 and 10 cycles, tt", LADDER),
]


def number(value):
    return f"{value:.4g}"


def read_values(path):
    """Every measured value of each row, as (where, value, unit)."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if not entry.get("value"):
                continue
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["unit"]))
    if not values:
        raise SystemExit(f"{path} holds no values")
    return values


def electrical(values, rows=ROWS):
    lines = ["| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for row, parameter, conditions, source in rows:
        if row not in values:
            raise SystemExit(f"the run has no value of the row {row}")
        found = values[row]
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "tt"]
        typical = number(typical[0]) if typical else ""
        lines.append(f"| {parameter} | {conditions or 'every corner'} | {number(min(numbers))} | {typical} | "
                     f"{number(max(numbers))} | {found[0][2]} | {source} |")
    return "\n".join(lines)


LOGIC = [
    ("logic_bench", "Failed checks of the self-checking bench around the model", "model and RTL, Verilator"),
    ("logic_reset", "Outputs still unknown after reset", "RTL, Icarus"),
    ("flow_routed", "Violations after detailed routing", "layout of the stock flow"),
    ("flow_slack_slow", "Worst setup and hold slack, slow corner, 5% derate", "layout of the stock flow"),
    ("flow_slack_fast", "Worst setup and hold slack, fast corner, 5% derate", "layout of the stock flow"),
]


def logic_table(values):
    lines = ["| Parameter | Value | Unit | Source |", "|---|---|---|---|"]
    for row, parameter, source in LOGIC:
        # A bench with no corners is run once, and its value is listed at every corner.
        found = {(value, unit) for _, value, unit in values.get(row, [])}
        if len(found) != 1:
            raise SystemExit(f"the run has no single value of the row {row}")
        value, unit = found.pop()
        lines.append(f"| {parameter} | {number(value)} | {unit} | {source} |")
    return "\n".join(lines)


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"a trim log holds {len(found)} lines '{name} = ...'")
    return float(found[0])


def trim_table(spec):
    lines = [f"| Corner | Code found | fc at {DEFAULT} (Hz) | fc error after trim (%) | fc with the code held at the corner (Hz) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS + SAMPLES:
        path = spec / "trim" / corner / "command.log"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        log = path.read_text()
        untrimmed = 1000.0 * (1.0 + figure(log, "fc_untrimmed_error_pct") / 100.0)
        lines.append(f"| {corner.replace('_sample_', ' sample ')} | {int(figure(log, 'trim_code'))} | "
                     f"{untrimmed:.1f} | {figure(log, 'fc_error_pct'):+.2f} | {figure(log, 'fc_hz'):.1f} |")
    return "\n".join(lines)


def offset_mv(folder):
    """Settled output offset of the trim step at the default code, from its fit."""
    record = folder / f"step_code{DEFAULT_CODE}_27C_1.8V" / OUTPUT
    samples = read_samples(record, LEAD_IN + BEFORE + AFTER)[LEAD_IN:]
    drive = np.where(np.arange(BEFORE + AFTER) >= BEFORE, STEP_V, 0.0)
    return 1e3 * fit_step(samples, drive).offset


def offset_table(spec):
    offsets = {name: offset_mv(spec / "trim" / name) for name in CORNERS + SAMPLES}
    samples = np.array([offsets[name] for name in SAMPLES])
    lines = ["| Where | Output offset (mV) |", "|---|---|"]
    lines += [f"| {corner} | {offsets[corner]:+.2f} |" for corner in CORNERS]
    lines.append(f"| tt, 10 mismatch samples | mean {samples.mean():+.2f}, sigma {samples.std(ddof=1):.2f}, "
                 f"from {samples.min():+.2f} to {samples.max():+.2f} |")
    return "\n".join(lines)


def fill(text, name, body, run):
    start = f"<!-- {name}: typed out by tools/datasheet.py -->"
    end = f"<!-- end of {name} -->"
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise SystemExit(f"the datasheet has no markers for its {name}")
    return pattern.sub(lambda _: f"{start}\nFrom the {run}.\n\n{body}\n{end}", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/godtsc/spec",
                        help="the run's spec folder, holding values.csv and a folder per bench")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--lef", type=Path, default=ROOT / "build/lef/tsc_biquad.lef", help="the macro's LEF")
    arguments = parser.parse_args()
    pins = lef_pins.table(arguments.lef)

    datasheet = ROOT / "doc" / "datasheet.md"
    text = datasheet.read_text()
    values = read_values(arguments.spec / "values.csv")
    text = fill(text, "electrical table", electrical(values), arguments.run)
    text = fill(text, "logic table", logic_table(values), arguments.run)
    text = fill(text, "ladder table", electrical(values, LADDER_ROWS), arguments.run)
    text = fill(text, "trim table", trim_table(arguments.spec), arguments.run)
    text = fill(text, "offset table", offset_table(arguments.spec), arguments.run)
    text = fill(text, "pin table", pins, "LEF that Magic writes from the drawn top (make lef)")
    datasheet.write_text(text)
    readme = ROOT / "README.md"
    readme.write_text(fill(readme.read_text(), "pin table", pins, "LEF that Magic writes from the drawn top (make lef)"))
    print(f"wrote the tables of {datasheet} and the pin table of {readme}")


if __name__ == "__main__":
    main()
