"""Cell pattern of every code, read from the RTL decoder with Icarus."""

import argparse
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import tool

# Both variants have eight matrix rows; the last position of the matrix holds the binary cells.
ROWS = 8


@dataclass(frozen=True)
class Variant:
    """A variant's logic as the benches see it: module, code width and binary LSBs."""

    module: str
    code_bits: int
    binary_bits: int

    @property
    def rtl(self):
        return f"rtl/{self.module}.sv"

    @property
    def sources(self):
        """RTL files to compile: Posvid10's logic instantiates posvid_logic with its own parameters."""
        return sorted({"rtl/posvid_logic.sv", self.rtl})

    @property
    def codes(self):
        return 1 << self.code_bits

    @property
    def positions(self):
        return 1 << (self.code_bits - self.binary_bits)

    @property
    def columns(self):
        return self.positions // ROWS

    @property
    def unary(self):
        return self.positions - 1

    @property
    def cells(self):
        return self.unary + self.binary_bits

    def sv_options(self, top, simulator="icarus"):
        """Compile options that select this variant in a bench of the project (benches/logic, the dump)."""
        options = [f"-DLOGIC={self.module}"]
        for name, value in (("CODE_BITS", self.code_bits), ("BINARY_BITS", self.binary_bits)):
            options.append(f"-P{top}.{name}={value}" if simulator == "icarus" else f"-G{name}={value}")
        return options


VARIANTS = {
    "posvid": Variant("posvid_logic", code_bits=8, binary_bits=2),
    "posvid10": Variant("posvid10_logic", code_bits=10, binary_bits=3),
}

CODES = VARIANTS["posvid"].codes
CELLS = VARIANTS["posvid"].cells
DUMP = "benches/posvid_table_dump.sv"
PREFIX = "posvid_table"


class TableError(RuntimeError):
    """The RTL table could not be built or read in full."""


def parse_table(text, variant="posvid"):
    """Return one list of ints a code (cell[0] first) from the dump output."""
    codes, cells = VARIANTS[variant].codes, VARIANTS[variant].cells
    line_format = re.compile(PREFIX + r" (\d+) ([01]{%d})" % cells)
    table = [None] * codes
    ended = False
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        if ended:
            raise TableError(f"line after the end of the table: {line!r}")
        if line == PREFIX + " end":
            ended = True
            continue
        match = line_format.fullmatch(line)
        if not match:
            raise TableError(f"garbled line: {line!r}")
        code = int(match.group(1))
        if code >= codes:
            raise TableError(f"code out of range: {line!r}")
        if table[code] is not None:
            raise TableError(f"code {code} repeated")
        # %b prints the last cell first
        table[code] = [int(bit) for bit in reversed(match.group(2))]

    if not ended:
        raise TableError("table end marker missing")
    missing = [code for code, row in enumerate(table) if row is None]
    if missing:
        raise TableError(f"{len(missing)} codes missing, first {missing[0]}")
    return table


def cell_table(root=None, variant="posvid"):
    """Compile and run the dump testbench on a variant's RTL, and return the parsed table."""
    root = Path(root) if root is not None else Path(__file__).resolve().parent.parent
    chosen = VARIANTS[variant]
    sources = [str((root / name).resolve()) for name in (*chosen.sources, DUMP)]
    with tempfile.TemporaryDirectory(prefix="posvid_table_") as folder:
        tool.run(["iverilog", "-g2012", *chosen.sv_options("posvid_table_dump"), "-o", "table.vvp", *sources],
                 folder, TableError)
        output = tool.run(["vvp", "-n", "table.vvp"], folder, TableError)
    return parse_table(output, variant)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="posvid")
    arguments = parser.parse_args(argv)
    width = len(str(VARIANTS[arguments.variant].codes - 1))
    for code, row in enumerate(cell_table(variant=arguments.variant)):
        print(f"{code:{width}d} {''.join(str(bit) for bit in row)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
