"""Tests of posvid10_logic's switching sequence, its cell table and its d_cosim harness."""

import re
import sys
from pathlib import Path

import pytest

from posvid.rtl_table import VARIANTS, cell_table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import make_logic_harness  # noqa: E402

ROWS, COLUMNS = 8, 16
POSITIONS = ROWS * COLUMNS

# cells 0 to 126 are the unary cells of eight LSB; cells 127 to 129 carry one, two and four
WEIGHTS = [8] * 127 + [1, 2, 4]


@pytest.fixture(scope="module")
def table():
    return cell_table(ROOT, variant="posvid10")


def typed_ranks():
    """The rank localparam of rtl/posvid10_logic.sv, position 0 first."""
    text = (ROOT / "rtl" / "posvid10_logic.sv").read_text()
    body = re.search(r"localparam logic \[1023:0\] RANK = \{(.*?)\};", text, re.S)
    assert body, "no RANK localparam"
    ranks = [int(value) for value in re.findall(r"8'd(\d+)", body.group(1))]
    assert len(ranks) == POSITIONS
    return ranks


def test_table_is_a_permutation_with_128_at_the_binary_position():
    ranks = typed_ranks()
    assert sorted(ranks) == list(range(1, POSITIONS + 1))
    assert ranks[COLUMNS * 7 + 15] == POSITIONS


def test_ranks_are_point_symmetric_in_pairs():
    position = {rank: p for p, rank in enumerate(typed_ranks())}
    for k in range(POSITIONS // 4):
        for first, partner in ((4 * k + 1, 4 * k + 3), (4 * k + 2, 4 * k + 4)):
            row, column = divmod(position[first], COLUMNS)
            assert position[partner] == COLUMNS * (7 - row) + 15 - column, (first, partner)


def test_left_half_rows_fill_in_posvid_order():
    ranks = typed_ranks()
    for group, row in enumerate((5, 6, 2, 1, 4, 7, 3, 0)):
        left = sorted(ranks[COLUMNS * row:COLUMNS * row + COLUMNS // 2])
        expected = sorted(COLUMNS * group + offset + 4 * k for k in range(4) for offset in (1, 2))
        assert left == expected, row


def test_reader_decodes_the_typed_table(table):
    """Code 8u turns on exactly the unary cells of rank 1 to u, and never position 127."""
    ranks = typed_ranks()
    for count in range(POSITIONS):
        unary = table[8 * count][:127]
        assert unary == [int(rank <= count) for rank in ranks[:127]], count


def test_reader_gives_1024_codes_of_130_cells(table):
    assert len(table) == VARIANTS["posvid10"].codes == 1024
    assert all(len(row) == VARIANTS["posvid10"].cells == 130 for row in table)


def test_cells_weigh_up_to_each_code_and_fill_monotonically(table):
    for code, bits in enumerate(table):
        assert sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) == code, code
        assert bits[127:] == [code & 1, (code >> 1) & 1, (code >> 2) & 1], code
    for code in range(len(table) - 1):
        assert all(after >= before for before, after in zip(table[code][:127], table[code + 1][:127])), code


@pytest.mark.parametrize("name, path", [
    ("posvid", "benches/logic.spice"),
    ("posvid10", "benches/posvid10/logic.spice"),
])
def test_harness_decks_are_what_the_generator_writes(name, path):
    assert (ROOT / path).read_text() == make_logic_harness.harness(name)


def test_posvid10_harness_lists_the_wrapper_outputs_msb_first():
    text = make_logic_harness.harness("posvid10")
    instance = re.search(r"^alogic \[(.*?)\]\n\+ \[\n(.*?)\n\+ \] posvid10_logic_model$", text, re.S | re.M)
    assert instance
    inputs = instance.group(1).split()
    outputs = instance.group(2).replace("+", " ").split()
    assert inputs == [f"dcode{bit}" for bit in range(9, -1, -1)] + ["dpd", "dclk"]
    assert outputs == [f"dcell{cell}" for cell in range(129, -1, -1)] + ["dready"]
    drives = re.findall(r"^xdrive(\d+) cell\1 0 0 vddd vddd d\1 sky130_fd_sc_hd__buf_1$", text, re.M)
    assert drives == [str(cell) for cell in range(130)]
    assert '"$ROOT/build/cosim/posvid10_logic_cosim.so"' in text

