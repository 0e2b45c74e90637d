"""Tests of the readers that the benches rely on: the RTL cell table and ngspice's wrdata tables."""

from pathlib import Path

import pytest

from posvid.linearity import load_probes, for_static_sweep, whole_steps
from posvid.measure import MeasurementError
from posvid.rtl_table import CELLS, CODES, PREFIX, TableError, cell_table, parse_table
from posvid.waveform import read_table

CASES = Path(__file__).parent / "cases"

# cells 0 to 62 are the unary cells of four LSB; cell 63 carries one LSB and cell 64 two
WEIGHTS = [4] * 63 + [1, 2]


def dump_line(code, bits):
    """One line as the dump bench prints it: %b puts cell[64] first."""
    return f"{PREFIX} {code} {''.join(str(bit) for bit in reversed(bits))}"


def binary_rows():
    """A made-up table, each code's bits spread over the cells, enough to exercise the parser."""
    return [[(code >> (cell % 8)) & 1 for cell in range(CELLS)] for code in range(CODES)]


def dump_text(rows, end=True):
    lines = ["VCD info: not a table line"]
    lines += [dump_line(code, bits) for code, bits in enumerate(rows)]
    if end:
        lines.append(f"{PREFIX} end")
    return "\n".join(lines) + "\n"


def test_whole_table_parses():
    rows = binary_rows()
    assert parse_table(dump_text(rows)) == rows


def test_missing_end_marker_fails():
    with pytest.raises(TableError, match="end marker"):
        parse_table(dump_text(binary_rows(), end=False))


def test_missing_code_fails():
    lines = dump_text(binary_rows()).splitlines()
    del lines[100]
    with pytest.raises(TableError, match="missing"):
        parse_table("\n".join(lines))


def test_repeated_code_fails():
    lines = dump_text(binary_rows()).splitlines()
    lines.insert(50, lines[50])
    with pytest.raises(TableError, match="repeated"):
        parse_table("\n".join(lines))


@pytest.mark.parametrize("bad", [
    f"{PREFIX} 7 {'1' * (CELLS - 1)}",       # a cell short
    f"{PREFIX} 7 {'1' * 64}x",               # a character that is no bit
    f"{PREFIX} seven {'1' * CELLS}",         # a code that is no number
])
def test_garbled_line_fails(bad):
    lines = dump_text(binary_rows()).splitlines()
    lines[8] = bad
    with pytest.raises(TableError, match="garbled"):
        parse_table("\n".join(lines))


def test_code_out_of_range_fails():
    text = dump_text(binary_rows()).replace(f"{PREFIX} end", f"{PREFIX} 256 {'0' * CELLS}\n{PREFIX} end")
    with pytest.raises(TableError, match="out of range"):
        parse_table(text)


def test_line_after_end_fails():
    text = dump_text(binary_rows()) + dump_line(3, [0] * CELLS) + "\n"
    with pytest.raises(TableError, match="after the end"):
        parse_table(text)


def test_rtl_table_weights_and_sequence():
    """The RTL's cells weigh up to each code, and a unary cell once on stays on for every higher code."""
    table = cell_table()
    for code, bits in enumerate(table):
        assert sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) == code, code
    for code in range(CODES - 1):
        unary_now, unary_next = table[code][:63], table[code + 1][:63]
        assert all(n >= c for c, n in zip(unary_now, unary_next)), code


def test_wrdata_table_reads():
    columns = read_table(CASES / "wrdata_iout.txt", wanted=("time", "V(IOUT)"))
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["v(iout)"] == [0.0, 2.34e-3, 4.68e-3]
    assert columns["v(ready)"][-1] == 1.8


@pytest.mark.parametrize("name, message", [
    ("wrdata_short_line.txt", "2 values for 3 vectors"),
    ("wrdata_nan.txt", "is nan"),
    ("wrdata_repeated_name.txt", "twice"),
    ("wrdata_one_point.txt", "fewer than two rows"),
    ("no_such_file.txt", "was not written"),
])
def test_flawed_wrdata_table_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name)


def test_wanted_vector_missing_fails():
    with pytest.raises(MeasurementError, match="lacks v\\(out\\)"):
        read_table(CASES / "wrdata_iout.txt", wanted=("time", "v(out)"))


# Load resistors in the netlist that the linearity bench is given

LOAD_SCHEMATIC = (Path(__file__).parent.parent / "spice" / "posvid_load.spice").read_text()

EXTRACTED_LOAD = """* posvid_load, extracted by Magic
.subckt posvid_load IOUT IOUTB VSS VDDA READY
X0 VSS READYB IOUT VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 VSS IOUTB VSS sky130_fd_pr__res_high_po_1p41 l=9
X2 IOUT VSS VSS sky130_fd_pr__res_high_po_1p41 l=9
C0 IOUT VSS 1.2f
.ends
"""


def test_load_probes_of_the_schematic():
    probes = load_probes(LOAD_SCHEMATIC)
    assert probes == {"i_load_iout": ("@r.xdut.xload.xrout.x0.rbody[i]", 1),
                      "i_load_ioutb": ("@r.xdut.xload.xroutb.x0.rbody[i]", 1)}


def test_load_probes_of_an_extraction_keep_the_current_positive():
    probes = load_probes(EXTRACTED_LOAD)
    assert probes == {"i_load_iout": ("@r.xdut.xload.x2.x0.rbody[i]", 1),
                      "i_load_ioutb": ("@r.xdut.xload.x1.x0.rbody[i]", -1)}


def test_load_probes_of_the_base_resistor_model():
    text = EXTRACTED_LOAD.replace("sky130_fd_pr__res_high_po_1p41 l=9", "sky130_fd_pr__res_high_po w=1.41 l=9")
    assert load_probes(text)["i_load_iout"] == ("@r.xdut.xload.x2.rbody[i]", 1)


@pytest.mark.parametrize("flaw, message", [
    (lambda text: text.replace(".subckt posvid_load", ".subckt posvid_lode"), "no subcircuit posvid_load"),
    (lambda text: text.replace("X2 IOUT VSS VSS", "X2 IOUT READY VSS"), "between IOUT and VSS"),
    (lambda text: text.replace("X1 VSS IOUTB", "X1 VSS IOUT"), "two resistors between IOUT"),
])
def test_flawed_load_netlist_fails(flaw, message):
    with pytest.raises(MeasurementError, match=message):
        load_probes(flaw(EXTRACTED_LOAD))


# Capacitors and shorted dummies dropped from the netlist of the static sweeps

def test_capacitors_are_dropped_with_their_continuation_lines():
    text = "\n".join([
        ".subckt posvid_load IOUT IOUTB VSS VDDA READY",
        "X1 IOUT VSS VSS sky130_fd_pr__res_high_po_1p41 l=9",
        "Cw0 IOUT IOUTB 3.26e-16",
        "cw1 IOUT VSS",
        "+ 2.06e-15",
        "X2 IOUT readyb VSS VSS sky130_fd_pr__nfet_01v8",
        "+ w=4 l=0.15",
        "* Cw2 in a comment stays",
        ".ends",
    ])
    assert for_static_sweep(text).splitlines() == [
        ".subckt posvid_load IOUT IOUTB VSS VDDA READY",
        "X1 IOUT VSS VSS sky130_fd_pr__res_high_po_1p41 l=9",
        "X2 IOUT readyb VSS VSS sky130_fd_pr__nfet_01v8",
        "+ w=4 l=0.15",
        "* Cw2 in a comment stays",
        ".ends",
    ]


def test_a_netlist_for_static_sweep_is_unchanged():
    assert for_static_sweep(LOAD_SCHEMATIC) == LOAD_SCHEMATIC.rstrip("\n") + "\n"


def test_shorted_dummies_are_dropped_and_other_devices_kept():
    text = "\n".join([
        ".subckt posvid_bias VDDA VSS IREF PD VBP VBC VHOLD",
        "X1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58",
        "+ as=131.9 ps=1008.4 w=2.5 l=5",
        "X2 sink_mid sink_mid sink_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=2",
        "X3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2",
        "X4 VSS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1",
        "X5 VBP VBP VBP sky130_fd_pr__res_high_po_1p41 l=9",
        ".ends",
    ])
    assert for_static_sweep(text).splitlines() == [
        ".subckt posvid_bias VDDA VSS IREF PD VBP VBC VHOLD",
        "X3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2",
        "X4 VSS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1",
        "X5 VBP VBP VBP sky130_fd_pr__res_high_po_1p41 l=9",
        ".ends",
    ]


def test_the_one_hot_table_keeps_its_whole_steps():
    columns = {"v-sweep": [-1.0, -0.5, 0.0, 0.5, 1.0], "v(iout)": [0.0, 0.1, 0.2, 0.3, 0.4]}
    assert whole_steps(columns) == {"v-sweep": [-1.0, 0.0, 1.0], "v(iout)": [0.0, 0.2, 0.4]}


def test_posvid10_dump_parses_and_rejects_posvid_lines():
    rows = [[(code >> (cell % 10)) & 1 for cell in range(130)] for code in range(1024)]
    text = dump_text(rows)
    assert parse_table(text, variant="posvid10") == rows
    with pytest.raises(TableError, match="garbled"):
        parse_table(dump_text(binary_rows()), variant="posvid10")
