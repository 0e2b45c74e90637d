#!/usr/bin/env python3
"""Writes spice/VARIANT_array.spice: the 16x16 unit source grid, its cascodes and the dummy ring.

Usage: make_array.py [posvid|posvid10] (default posvid)
"""

import pathlib
import sys
from dataclasses import dataclass

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"

GRID = 16


@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    unit: tuple
    cascode: str
    cascode_l: float
    cell_rows: int
    cell_columns: int
    cascode_w: dict
    unit_note: str
    unary_note: str
    cascode_notes: list
    split_cascode: str = ""


POSVID = Variant(
    name="posvid",
    title="Posvid",
    unit=("sky130_fd_pr__pfet_01v8", 2.5, 5.0),
    cascode="sky130_fd_pr__pfet_01v8_lvt",
    cascode_l=1.0,
    cell_rows=8,
    cell_columns=8,
    cascode_w={"unary": 12.0, "lsb1": 6.0, "lsb0": 3.0},
    unit_note="1 uA, bias master size",
    unary_note="4 uA, near weak inversion for a small VSG",
    cascode_notes=[
        "* Cascodes are lvt, because a pfet_01v8 cascode would need VBC below ground at slow_cold.",
        "* With VBC = 0.47 V there, W=12 l=1 leaves the units 0.32 V of VSD (Vdsat 0.19 V) and the",
        "* cascode 0.44 V against a Vdsat of 0.09 V at CS = 0.85 V.",
    ],
)

# Posvid10's unit keeps Posvid's current density and headroom with about ten times the gate area,
# for sigma(I)/I near 0.5 % (unit matching bench). Its cells are vertical pairs of 2 uA, and the
# binary position (7,15) splits one unit four ways with wide lvt cascodes, whose threshold mismatch
# alone sets the split (binary split bench).
POSVID10 = Variant(
    name="posvid10",
    title="Posvid10",
    unit=("sky130_fd_pr__pfet_01v8", 8.0, 16.0),
    cascode="sky130_fd_pr__pfet_01v8_lvt",
    cascode_l=4.0,
    cell_rows=8,
    cell_columns=16,
    cascode_w={"unary": 2.0, "lsb2": 1.0, "split": 12.0, "split_l": 1.0},
    unit_note="1 uA, Posvid's density with ten times its gate area",
    unary_note="2 uA, long for little leakage in power-down",
    cascode_notes=[
        "* Cascodes are lvt at L = 4 and 1 um a microampere. With their gates at VDDA in power-down",
        "* and the units held on, each leaks about 3 nA at ff, 1.98 V, 125 C, where a 6/1 leaks",
        "* 40 nA. pfet_01v8 would need VBC below ground at slow_cold.",
    ],
    split_cascode="sky130_fd_pr__pfet_01v8",
)

VARIANTS = {variant.name: variant for variant in (POSVID, POSVID10)}


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def unit(variant, row, col, drain, gate, note=None):
    model, width, length = variant.unit
    note = note or variant.unit_note
    return f"xu_{row}_{col} {drain} {gate} VDDA VDDA {model} w={width:g} l={length:g} {junctions(width)} $ {note}"


def cascode(variant, name, drain, source, width, note, length=None, model=None):
    length = length or variant.cascode_l
    model = model or variant.cascode
    return f"{name} {drain} VBC {source} VDDA {model} w={width:g} l={length:g} {junctions(width)} $ {note}"


def owned_units(variant, p):
    """Grid units of cell p: 2x2 blocks in Posvid, vertical pairs in Posvid10."""
    r, c = divmod(p, variant.cell_columns)
    if variant.cell_columns == variant.cell_rows:
        return [(2 * r + i, 2 * c + j) for i in range(2) for j in range(2)]
    return [(2 * r + i, c) for i in range(2)]


def posvid_binary(variant):
    """Posvid's LSB cell at (7,7): LSB1 on the diagonal, so that its pair shares a centre."""
    units = {"lsb1": [(14, 14), (15, 15)], "lsb0": [(14, 15)], "off": [(15, 14)]}
    lines = [
        "",
        "* LSB cell at (7,7)",
        "* LSB cascodes keep the unary current density (3 and 6 um for 1 and 2 uA), so their units",
        "* see the same VSD as a unary cell's and carry exactly 1 and 2 units.",
        cascode(variant, "xcl0", "CL0", "nl0", variant.cascode_w["lsb0"], "1 uA, a quarter of the unary width"),
        cascode(variant, "xcl1", "CL1", "nl1", variant.cascode_w["lsb1"], "2 uA, half the unary width"),
    ]
    lines += [unit(variant, row, col, "nl0", "VBP") for row, col in units["lsb0"]]
    lines += [unit(variant, row, col, "nl1", "VBP") for row, col in units["lsb1"]]
    lines += [unit(variant, row, col, "VDDA", "VDDA", note="spare, off") for row, col in units["off"]]
    return ["CL0", "CL1"], lines


def posvid10_binary(variant):
    """Posvid10's binary position (7,15): LSB2 is one unit, and the other unit is split four ways."""
    split = variant.cascode_w["split"]
    length = variant.cascode_w["split_l"]
    model = variant.split_cascode
    lines = [
        "",
        "* binary position (7,15)",
        "* LSB2 is the upper unit with a cascode at the unary density. The lower unit feeds four equal",
        "* cascodes that share its drain and gate, two for LSB1, one for LSB0 and one for CLD, which",
        "* always goes to IOUTB so that all four see the same drain level.",
        cascode(variant, "xcl2", "CL2", "nl2", variant.cascode_w["lsb2"], "1 uA, the unary density"),
        unit(variant, 14, 15, "nl2", "VBP"),
        unit(variant, 15, 15, "nsplit", "VBP"),
        cascode(variant, "xcs1a", "CL1", "nsplit", split, "a quarter unit; 12 um keeps every binary step within 0.4 LSB, "
                "and pfet_01v8 at L = 1 sits within 0.1 V of the unary cascode's VSG", length, model),
        cascode(variant, "xcs1b", "CL1", "nsplit", split, "second quarter of LSB1", length, model),
        cascode(variant, "xcs0", "CL0", "nsplit", split, "as LSB1's", length, model),
        cascode(variant, "xcsd", "CLD", "nsplit", split, "as LSB1's, the dump quarter", length, model),
    ]
    return ["CL0", "CL1", "CL2", "CLD"], lines


def main(variant):
    unary = variant.cell_rows * variant.cell_columns - 1
    binary_outputs, binary_lines = (posvid_binary if variant is POSVID else posvid10_binary)(variant)
    outputs = [f"CS{p}" for p in range(unary)] + binary_outputs
    lines = [
        f"* {variant.name}_array: unit current sources, cascodes and dummy ring of {variant.title}",
        f"* Generated by tools/make_array.py{'' if variant is POSVID else ' ' + variant.name}; edit that script, not this file.",
        "",
        f".subckt {variant.name}_array VDDA VBP VBC " + " ".join(outputs),
        "",
        f"* unary cells, p = {variant.cell_columns}r + c",
        *variant.cascode_notes,
    ]
    for p in range(unary):
        node = f"n{p}"
        lines.append("")
        lines.append(cascode(variant, f"xc{p}", f"CS{p}", node, variant.cascode_w["unary"], variant.unary_note))
        lines += [unit(variant, row, col, node, "VBP") for row, col in owned_units(variant, p)]

    lines += binary_lines

    lines += ["", "* cascode strip dummies, one at each end"]
    width = variant.cascode_w["unary"]
    lines += [f"xcd_{end} VDDA VDDA VDDA VDDA {variant.cascode} w={width:g} l={variant.cascode_l:g} "
              f"{junctions(width)} $ unary cascode size, so the end cascodes see the same neighbours"
              for end in ("bottom", "top")]

    ring = [(row, col) for row in range(-1, GRID + 1) for col in range(-1, GRID + 1)
            if row in (-1, GRID) or col in (-1, GRID)]
    lines += ["", "* dummy ring, named by frame position (grid + 1)"]
    for row, col in ring:
        model, width, length = variant.unit
        lines.append(f"xd_{row + 1}_{col + 1} VDDA VDDA VDDA VDDA {model} w={width:g} l={length:g} {junctions(width)}"
                     " $ unit size, so the outer units see the same neighbours")

    lines += ["", f".ends {variant.name}_array", ""]
    assert len(ring) == 68
    (SPICE / f"{variant.name}_array.spice").write_text("\n".join(lines))


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "posvid"
    if name not in VARIANTS:
        sys.exit(f"make_array.py: unknown variant {name!r}; known: {', '.join(VARIANTS)}")
    main(VARIANTS[name])
