"""Cell pattern of every code, read from the RTL decoder with Icarus."""

import re
import sys
import tempfile
from pathlib import Path

from . import tool

CODES = 256
CELLS = 65
SOURCES = ("rtl/posvid_logic.sv", "benches/posvid_table_dump.sv")
PREFIX = "posvid_table"
LINE = re.compile(PREFIX + r" (\d+) ([01]{%d})" % CELLS)


class TableError(RuntimeError):
    """The RTL table could not be built or read in full."""


def parse_table(text):
    """Return 256 lists of 65 ints (cell[0] first) from the dump output."""
    table = [None] * CODES
    ended = False
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        if ended:
            raise TableError(f"line after the end of the table: {line!r}")
        if line == PREFIX + " end":
            ended = True
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise TableError(f"garbled line: {line!r}")
        code = int(match.group(1))
        if code >= CODES:
            raise TableError(f"code out of range: {line!r}")
        if table[code] is not None:
            raise TableError(f"code {code} repeated")
        # %b prints cell[64] first
        table[code] = [int(bit) for bit in reversed(match.group(2))]

    if not ended:
        raise TableError("table end marker missing")
    missing = [code for code, row in enumerate(table) if row is None]
    if missing:
        raise TableError(f"{len(missing)} codes missing, first {missing[0]}")
    return table


def cell_table(root=None):
    """Compile and run the dump testbench, and return the parsed table."""
    root = Path(root) if root is not None else Path(__file__).resolve().parent.parent
    sources = [str((root / name).resolve()) for name in SOURCES]
    with tempfile.TemporaryDirectory(prefix="posvid_table_") as folder:
        tool.run(["iverilog", "-g2012", "-o", "table.vvp", *sources], folder, TableError)
        output = tool.run(["vvp", "-n", "table.vvp"], folder, TableError)
    return parse_table(output)


def main():
    for code, row in enumerate(cell_table()):
        print(f"{code:3d} {''.join(str(bit) for bit in row)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
