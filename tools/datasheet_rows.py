#!/usr/bin/env python3
"""Prints the datasheet's table of rows (least, typical and greatest) from a signoff run's values.

Usage: python3 tools/datasheet_rows.py [RUN_FOLDER], by default build/signoff/posvid. Typical is the
mean of the tt runs, and each limit is read from the configuration's rows. The table is pasted into
doc/datasheet.md with the run that made it.
"""

import csv
import statistics
import sys
import tomllib
from pathlib import Path

CONFIGURATION = Path(__file__).resolve().parent.parent / "signoff" / "posvid.toml"

# row, what the datasheet calls it, where the figure comes from
ROWS = [
    ("inl", "Endpoint INL", "extracted core"),
    ("dnl", "DNL", "extracted core"),
    ("carry_settle", "Major-carry settling to 0.5 LSB", "extracted core"),
    ("glitch", "Midscale glitch area outside the band between the settled levels (stretch)", "extracted core"),
    ("wake", "Code 255 error 1.5 us after PD falls", "extracted core"),
    ("ready_cycles", "Clock edges from PD falling to READY", "extracted core"),
    ("held_at_zero", "IOUT held at zero from PD falling to READY", "extracted core"),
    ("powerdown_current", "VDDA current in power-down, 125 C", "extracted core"),
    ("active_current", "VDDA current, codes toggling 0 and 255", "extracted core"),
    ("function_typical", "Code walk error, tt", "extracted core"),
    ("function", "Code walk error, every corner", "extracted core"),
    ("fullscale", "IOUT at code 255, tt", "extracted core"),
    ("model_agreement", "Model's worst INL less the transistors'", "model against extracted core"),
    ("model_inl", "Model's worst INL, nominal, tt", "model"),
    ("supply_sensitivity", "Full scale against VDDA, code 255", "extracted core"),
    ("crossing_slow_hot_inl", "Endpoint INL, ss, 1.62 V, 125 C, resistors high", "extracted core"),
    ("crossing_slow_hot_model_agreement", "Model against transistors, ss, 1.62 V, 125 C, resistors high",
     "model against extracted core"),
    ("crossing_fast_hot_low_inl", "Endpoint INL, ff, 1.62 V, 125 C, resistors low", "extracted core"),
    ("crossing_fast_hot_low_model_agreement", "Model against transistors, ff, 1.62 V, 125 C, resistors low",
     "model against extracted core"),
    ("crossing_fast_hot_low_res_high_inl", "Endpoint INL, ff, 1.62 V, 125 C, resistors high", "extracted core"),
    ("crossing_fast_hot_low_res_high_dnl", "DNL, ff, 1.62 V, 125 C, resistors high", "extracted core"),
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


# Rows judged at a crossing of the ranges, which has no tt run
CROSSING_ROWS = {"crossing_slow_hot_inl", "crossing_slow_hot_model_agreement", "crossing_fast_hot_low_inl",
                 "crossing_fast_hot_low_model_agreement", "crossing_fast_hot_low_res_high_inl",
                 "crossing_fast_hot_low_res_high_dnl"}


def number(value):
    return f"{value:.4g}"


def limits(path=CONFIGURATION):
    """{row: its limit in words}, from the configuration and the files that it includes."""
    rows = {}
    pending = [path]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(path.parent.parent / data["include"])
        for spec in data.get("spec", []):
            unit = f" {spec['unit']}" if "unit" in spec else ""
            low, high = spec.get("min"), spec.get("max")
            if low is not None and low == high:
                rows[spec["name"]] = f"exactly {number(low)}{unit}"
            elif low is not None and high is not None:
                rows[spec["name"]] = f"{number(low)} to {number(high)}{unit}"
            elif high is not None:
                rows[spec["name"]] = f"at most {number(high)}{unit}"
            else:
                rows[spec["name"]] = f"at least {number(low)}{unit}"
    return rows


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

    bounds = limits()
    print("| Row | Limit | Least | Typical | Greatest | Unit | From |")
    print("|---|---|---|---|---|---|---|")
    for row, title, source in ROWS:
        if row not in values:
            sys.exit(f"{path} has no value of row {row}")
        found = values[row]
        typical = [value for where, value, _ in found if where.split()[0] == "tt"]
        if not typical and row not in CROSSING_ROWS:
            sys.exit(f"{path} has no tt value of row {row}")
        every = [value for _, value, _ in found]
        mean = number(statistics.mean(typical)) if typical else "-"
        if row not in bounds:
            sys.exit(f"{CONFIGURATION} has no row {row}")
        print(f"| {title} | {bounds[row]} | {number(min(every))} | {mean} | {number(max(every))} "
              f"| {found[0][2]} | {source} |")


if __name__ == "__main__":
    main()
