#!/usr/bin/env python3
"""Writes the macro harness and the whole-circuit transient decks of a variant.

Usage: make_benches.py [posvid|posvid10] (default posvid). Posvid's go in benches/, Posvid10's in
benches/posvid10/.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from posvid.variant import POSVID, VARIANTS  # noqa: E402

CLOCK = "vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)"
PD_FALL = "vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)"
FIRST_CODE_NS = 1300
PERIOD_NS = 100


def level(bit):
    return "{vddd}" if bit else "0"


def code_sources(variant, changes):
    """One source a code bit: changes is [(time in ns, code)], the first at time 0."""
    lines = []
    for bit in range(variant.bits):
        values = [(time, (code >> bit) & 1) for time, code in changes]
        if all(value == values[0][1] for _, value in values):
            lines.append(f"vcode{bit} code_src{bit} 0 {level(values[0][1])}")
            continue
        points = [f"0n {level(values[0][1])}"]
        last = values[0][1]
        for time, value in values[1:]:
            if value != last:
                points.append(f"{time}n {level(last)} {time + 1}n {level(value)}")
                last = value
        lines.append(f"vcode{bit} code_src{bit} 0 pwl({' '.join(points)})")
    return lines


def cycle_changes(codes, first=FIRST_CODE_NS):
    return [(0, 0)] + [(first + PERIOD_NS * index, code) for index, code in enumerate(codes)]


def drive_nodes(variant):
    return [f"d{cell}" for cell in range(variant.switches)]


def macro(variant):
    nodes = drive_nodes(variant) + ["iout", "ioutb", "ready"]
    breaks = [0, 22, 42, 62] if variant is POSVID else list(range(0, variant.switches, 22))
    rows = [" ".join(nodes[start:end]) for start, end in zip(breaks, breaks[1:] + [len(nodes)])]
    dut = ["xdut vdda 0 iref pd"] + [f"+ {row}" for row in rows[:-1]] + [f"+ {rows[-1]} {variant.name}_dac"]
    tied = []
    if variant.tied_low:
        tied = ["", "* the dump quarter's switch cell, whose D no logic output drives"]
        tied += [f"vtie_d{cell} d{cell} 0 0" for cell in variant.tied_low]
    return [
        f"* {variant.title} macro with the chip's reference and the next stage",
        "",
        f".include {'../' * variant.benches.count('/')}../spice/{variant.name}_dac.spice",
        "",
        "* KLU solves the macro's large matrix in a fifth to two fifths less CPU time, with the same figures.",
        ".option klu",
        "",
        "* supplies",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "",
        "* chip reference",
        "* The reference has a supply of its own, so none of IREF's 10 uA is counted in VDDA.",
        "vref_supply ref_supply 0 3.3",
        "iref ref_supply iref 10u",
        "rref_out ref_supply iref 100Meg",
        "",
        *dut,
        *tied,
        "",
        "* next stage on IOUT, 2 pF of MIM",
        "xload_cap1 iout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "xload_cap2 iout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
    ]


def header(title):
    return [title, "", ".include macro.spice", ".include logic.spice", ""]


def control(analysis, table, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", analysis, "rusage time",
            f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]


def step(variant):
    low, high = variant.carry
    cell = variant.carry_cell
    probes = ["v(iout)", "v(clk)", f"v(xdut.xsw{cell}.ga)", f"v(xdut.xsw{cell}.gb)", f"v(xdut.xarray.n{cell})",
              f"v(xdut.cs{cell})"]
    return [
        *header(f"{variant.title} major-carry step: {low}, {high}, {low} at 10 MS/s, each held 0.5 us"),
        "* clock, PD falling in mid-cycle", CLOCK, PD_FALL, "",
        f"* code: {low}, then {high} loaded on the edge at 1850 ns, then {low} loaded at 2350 ns",
        *code_sources(variant, [(0, low), (1700, high), (2200, low)]), "",
        f".save {' '.join(probes)}",
        *control("tran 0.1n 2852n 0 1n", "step.dat", probes),
    ]


def wake(variant):
    top = variant.top
    limit, step_note = "1n", []
    if variant is not POSVID:
        limit = "5n"
        step_note = ["* A step limit of 5 ns gave the figures of a 1 ns limit within 0.1 % at tt in 60 % of the CPU."]
    probes = ["v(iout)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.vbp)"]
    return [
        *header(f"{variant.title} wake-up: code {top} held, PD falling in mid-cycle"),
        "* clock, PD falling in mid-cycle", CLOCK, PD_FALL, "",
        f"* code {top} throughout",
        *code_sources(variant, [(0, top)]), "",
        "* The final value is taken at 3 us, 1.4 us past the 1.5 us point, about twenty VBP time constants.",
        *step_note,
        f".save {' '.join(probes)}",
        *control(f"tran 0.1n 3u 0 {limit}", "wake.dat", probes),
    ]


def walk(variant):
    codes = variant.walk
    end = FIRST_CODE_NS + PERIOD_NS * len(codes) + 52
    drives = [f"v(d{cell})" for cell in range(variant.drives)]
    limit, step_note = "1n", []
    if variant is not POSVID:
        limit = "2n"
        step_note = ["* A step limit of 2 ns moved the settled error by 0.003 LSB at tt, in 70 % of the CPU."]
    return [
        *header(f"{variant.title} code walk at 10 MS/s: {walk_summary(variant)}"),
        "* clock, PD falling in mid-cycle", CLOCK, PD_FALL, "",
        f"* code: {' '.join(str(code) for code in codes)}, one a cycle from {FIRST_CODE_NS} ns",
        *code_sources(variant, cycle_changes(codes, FIRST_CODE_NS - PERIOD_NS)), "",
        *step_note,
        ".save v(iout) v(clk)",
        *(f".save {drive}" for drive in drives),
        *control(f"tran 0.1n {end}n 0 {limit}", "walk.dat", ["v(iout)", "v(clk)", *drives]),
    ]


def walk_summary(variant):
    if variant is POSVID:
        return "both LSBs, a code in every row group, 0 and 255"
    return f"every binary bit, a code in every row group, the major carry, 0 and {variant.top}"


def powerdown(variant):
    top = variant.top
    print_step, step_note = "1n", []
    if variant is not POSVID:
        print_step = "5n"
        step_note = ["* Nothing but the clock moves while PD is high, so the step may reach 5 ns."]
    return [
        *header(f"{variant.title} power-down current of VDDA, clock running and code {top} held"),
        "* clock, PD held high", CLOCK, "vpd pd_src 0 {vddd}", "",
        f"* code {top} throughout",
        *code_sources(variant, [(0, top)]), "",
        "* A failed operating point falls back to a transient one silently, so the current is taken late in a transient.",
        *step_note,
        ".control", "save i(vdda)", f"tran {print_step} 1u", "rusage time",
        "meas tran ivdda_avg avg i(vdda) from=0.6u to=1u", "let ivdda_ua = -ivdda_avg * 1e6", "print ivdda_ua",
        ".endc", ".end",
    ]


def active(variant):
    top = variant.top
    codes = [top if index % 2 == 0 else 0 for index in range(13)]
    limit = "1n"
    step_note = ["* The step limit is 1 ns, since the default (the 0.1 ns print step) cost several times the CPU",
                 "* for the same average."]
    if variant is not POSVID:
        limit = "5n"
        step_note = ["* A step limit of 5 ns gave the average of a 1 ns limit within 0.01 % at tt in 60 % of the CPU."]
    return [
        *header(f"{variant.title} active current of VDDA, codes toggling 0 and {top} at 10 MS/s"),
        "* clock, PD falling in mid-cycle", CLOCK, PD_FALL, "",
        f"* code: {top} and 0 in turn from 1300 ns, loaded from the edge at 1450 ns",
        *code_sources(variant, cycle_changes(codes)), "",
        "* ten whole cycles, from the edge at 1650 ns",
        ".save i(vdda)",
        *step_note,
        f".tran 0.1n 2660n 0 {limit}",
        ".meas tran ivdda_avg avg i(vdda) from=1650.5n to=2650.5n",
        ".meas tran ivdda_ma param='-ivdda_avg*1e3'",
        ".end",
    ]


def supply(variant):
    top = variant.top
    return [
        f"{variant.title} full scale against VDDA, every cell on IOUT", "",
        ".include macro.spice", "",
        f"* code {top}, held at the drive pins",
        "vpd pd 0 0",
        "vready ready 0 {vddd}",
        *(f"vd{cell} d{cell} 0 {{vddd}}" for cell in range(variant.drives)), "",
        ".control", "save v(iout)", "set wr_singlescale", "set wr_vecnames",
        "* warm-started sweep (benches/warm_start.ng), found on signoff's source path",
        "unset ngbehavior", "source benches/warm_start.ng",
        "dc vdda 1.62 1.98 0.06", "wrdata supply.dat v(iout)", ".endc", ".end",
    ]


DECKS = {"macro": macro, "step": step, "wake": wake, "walk": walk, "powerdown": powerdown, "active": active, "supply": supply}


def main(variant):
    folder = ROOT / variant.benches
    folder.mkdir(parents=True, exist_ok=True)
    generator = "tools/make_benches.py" + ("" if variant is POSVID else " " + variant.name)
    for name, writer in DECKS.items():
        title, *rest = writer(variant)
        lines = [title, f"* Generated by {generator}; edit that script, not this file.", *rest]
        (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    chosen = sys.argv[1] if len(sys.argv) > 1 else "posvid"
    if chosen not in VARIANTS:
        sys.exit(f"make_benches.py: unknown variant {chosen!r}; known: {', '.join(VARIANTS)}")
    main(VARIANTS[chosen])
