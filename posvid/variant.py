"""What the whole-circuit benches of each variant need to know: its codes, cells, probes and decks."""

from dataclasses import dataclass

from .rtl_table import VARIANTS as LOGIC


@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    switches: int
    carry: tuple
    carry_cell: int
    first_cell: int
    walk: tuple
    benches: str
    sweep_iterations: int
    sweep_step: float

    @property
    def bits(self):
        return LOGIC[self.name].code_bits

    @property
    def drives(self):
        """Drive pins that the logic reaches."""
        return LOGIC[self.name].cells

    @property
    def top(self):
        return (1 << self.bits) - 1

    @property
    def tied_low(self):
        """Drive pins that no logic output reaches (Posvid10's dump quarter)."""
        return list(range(self.drives, self.switches))


# carry_cell: the unary cell that the major carry turns on (rank 64 of Posvid, 64 of Posvid10's 128)
# first_cell: the cell of rank 1, whose IOUTB switch is off at full scale
# sweep_iterations: Newton iterations a point of the static sweeps before gmin stepping takes over
# sweep_step: the static sweeps' step, in codes or cells
POSVID = Variant(
    name="posvid",
    title="Posvid",
    switches=65,
    carry=(127, 128),
    carry_cell=55,
    first_cell=42,
    walk=(0, 1, 2, 4, 21, 50, 81, 114, 127, 128, 146, 179, 210, 243, 252, 255),
    benches="benches",
    sweep_iterations=50,
    sweep_step=0.5,
)

# Posvid10's walk takes every binary bit and carry, a code in each of the eight row groups of 128,
# the major carry, and both ends.
POSVID10 = Variant(
    name="posvid10",
    title="Posvid10",
    switches=131,
    carry=(511, 512),
    carry_cell=111,
    first_cell=84,
    walk=(0, 1, 2, 4, 7, 8, 100, 230, 350, 480, 511, 512, 620, 750, 880, 1010, 1016, 1023),
    benches="benches/posvid10",
    sweep_iterations=300,
    sweep_step=1.0,
)

VARIANTS = {variant.name: variant for variant in (POSVID, POSVID10)}


def named(name):
    if name not in VARIANTS:
        raise KeyError(f"unknown variant {name!r}; known: {', '.join(VARIANTS)}")
    return VARIANTS[name]
