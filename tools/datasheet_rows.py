#!/usr/bin/env python3
"""Prints the datasheet's table of rows (least, typical and greatest) from a signoff run's values.

Usage: python3 tools/datasheet_rows.py [RUN_FOLDER], by default build/signoff/posvid. Typical is the
mean of the tt runs. The table is pasted into doc/datasheet.md with the run that made it.
"""

import csv
import statistics
import sys
from pathlib import Path

# row, what the datasheet calls it, where the figure comes from
ROWS = [
    ("inl", "Endpoint INL", "extracted array"),
    ("dnl", "DNL", "extracted array"),
    ("carry_settle", "Major-carry settling to 0.5 LSB", "extracted array"),
    ("glitch", "Midscale glitch area (stretch)", "extracted array"),
    ("wake", "Code 255 error 1.5 us after PD falls", "extracted array"),
    ("ready_cycles", "Clock edges from PD falling to READY", "extracted array"),
    ("powerdown_current", "VDDA current in power-down, 125 C", "extracted array"),
    ("active_current", "VDDA current, codes toggling 0 and 255", "extracted array"),
    ("function_typical", "Code walk error, tt", "extracted array"),
    ("function", "Code walk error, every corner", "extracted array"),
    ("fullscale", "IOUT at code 255, tt", "extracted array"),
    ("model_agreement", "Model's worst INL less the transistors'", "model against extracted array"),
    ("sfdr", "SFDR, 1 MHz tone at 10 MS/s (stretch)", "model"),
    ("logic_bench", "Logic bench failures", "RTL and synthesised netlist"),
    ("logic_reset", "Unknown outputs after reset", "RTL and synthesised netlist"),
    ("flow_period", "Clock period of the flow", "routed logic"),
    ("flow_derate", "On-chip derate", "routed logic"),
    ("setup_slack_slow", "Setup slack, slow", "routed logic"),
    ("hold_slack_slow", "Hold slack, slow", "routed logic"),
    ("setup_slack_fast", "Setup slack, fast", "routed logic"),
    ("hold_slack_fast", "Hold slack, fast", "routed logic"),
    ("route_violations", "Routing violations", "routed logic"),
]


def number(value):
    return f"{value:.4g}"


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/posvid")
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"no values at {path}")
    values = {}
    with path.open() as table:
        for line in csv.DictReader(table):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
            except (KeyError, ValueError) as error:
                sys.exit(f"{path}: unreadable line {line!r}: {error}")

    print("| Row | Least | Typical | Greatest | Unit | From |")
    print("|---|---|---|---|---|---|")
    for row, title, source in ROWS:
        if row not in values:
            sys.exit(f"{path} has no value of row {row}")
        found = values[row]
        typical = [value for where, value, _ in found if where.split()[0] == "tt"]
        if not typical:
            sys.exit(f"{path} has no tt value of row {row}")
        every = [value for _, value, _ in found]
        print(f"| {title} | {number(min(every))} | {number(statistics.mean(typical))} | {number(max(every))} "
              f"| {found[0][2]} | {source} |")


if __name__ == "__main__":
    main()
