"""The drawn array puts every unit where the schematic's cell assignment says, and wires it to that cell's cascode."""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "posvid_array.gds"
SCHEMATIC = ROOT / "spice" / "posvid_array.spice"

FRAME = 18  # 16x16 grid in its dummy ring
CONDUCTORS = {
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
LVTN = (125, 44)


@pytest.fixture(scope="module")
def gds():
    done = subprocess.run(["make", "-f", "mk/layout.mk", "layout"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not GDS.is_file():
        pytest.fail(f"no layout at {GDS}: make -f mk/layout.mk layout said\n{done.stdout}{done.stderr}")
    return GDS


# schematic side

def schematic_assignment():
    """(row, col) of every unit and dummy -> (output it feeds, gate net), from the netlist alone."""
    units, cascodes = {}, {}
    inside = False
    for number, line in enumerate(SCHEMATIC.read_text().splitlines(), 1):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith(".subckt posvid_array"):
            inside = True
            continue
        if text.startswith(".ends"):
            inside = False
            continue
        fields = text.split()
        if not inside or not text.lower().startswith("x") or len(fields) < 6:
            raise ValueError(f"{SCHEMATIC.name}:{number}: unexpected line: {line}")
        name, drain, gate, source, _bulk, model = fields[:6]
        place = re.fullmatch(r"x([ud])_(\d+)_(\d+)", name)
        if model.endswith("_lvt"):
            cascodes[source] = drain
        elif place:
            row, col = int(place[2]), int(place[3])
            if place[1] == "d":  # dummies are named by frame position
                row, col = row - 1, col - 1
            units[row, col] = (drain, gate)
        else:
            raise ValueError(f"{SCHEMATIC.name}:{number}: neither a unit, a dummy nor a cascode: {line}")
    return {place: (cascodes.get(drain, drain), gate) for place, (drain, gate) in units.items()}


# layout side

def layout_assignment(path):
    """(row, col) of every drawn unit -> (label of the net its drain reaches through a cascode, gate net)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in CONDUCTORS.items()}
    gates = layers["poly"] & layers["diff"]
    terminals = layers["diff"] - layers["poly"]
    l2n.register(terminals, "sd")

    stack = [terminals, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via1"],
             layers["met2"], layers["via2"], layers["met3"]]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"])
    l2n.connect(layers["poly"], layers["licon"])
    for name, number in TEXTS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*number), name + "_text"))
    l2n.extract_netlist()

    lvt = db.Region(top.begin_shapes_rec(layout.layer(*LVTN)))
    units, cascodes = [], {}
    for gate in gates.each():
        box = gate.bbox()
        ends = [l2n.probe_net(terminals, piece.bbox().center())
                for piece in terminals.interacting(db.Region(gate)).each()]
        if len(ends) != 2 or None in ends:
            raise AssertionError(f"channel at {box.center() * layout.dbu} has {len(ends)} source/drain pieces")
        names = [net.expanded_name() for net in ends]
        gate_net = l2n.probe_net(layers["poly"], box.center()).expanded_name()
        if lvt.interacting(db.Region(box)).is_empty():
            units.append((box.center(), ends, names, gate_net))
        elif names != ["VDDA", "VDDA"]:
            inner = [net.cluster_id for net in ends if not net.name]
            outer = [net.name for net in ends if net.name]
            assert len(inner) == 1 and len(outer) == 1, f"cascode at {box.center() * layout.dbu} joins {names}"
            cascodes[inner[0]] = outer[0]

    xs = sorted({centre.x for centre, *_ in units})
    ys = sorted({centre.y for centre, *_ in units})
    assert len(xs) == FRAME and len(ys) == FRAME, f"units on {len(ys)} rows and {len(xs)} columns"
    placed = {}
    for centre, ends, names, gate_net in units:
        place = (ys.index(centre.y) - 1, xs.index(centre.x) - 1)
        signal = [net for net in ends if net.expanded_name() != "VDDA"]
        output = cascodes.get(signal[0].cluster_id, "no cascode") if signal else "VDDA"
        placed[place] = (output, gate_net)
    return placed


def differences(placed, expected):
    return {place: (placed.get(place), want) for place, want in expected.items() if placed.get(place) != want}


def test_units_sit_and_reach_as_the_schematic_says(gds):
    expected = schematic_assignment()
    assert len(expected) == FRAME * FRAME
    wrong = differences(layout_assignment(gds), expected)
    assert not wrong, "(row, col): (drawn, schematic) " + ", ".join(f"{k}: {v}" for k, v in sorted(wrong.items()))


def test_swapped_outputs_are_caught(gds, tmp_path):
    # Exchange the CS9 and CS10 pin labels, as two crossed tracks would: LVS still matches this.
    layout = db.Layout()
    layout.read(str(gds))
    swap = {"CS9": "CS10", "CS10": "CS9"}
    text_layer = layout.layer(*TEXTS["met1"])
    for shape in layout.top_cell().shapes(text_layer).each():
        if shape.text_string in swap:
            shape.text_string = swap[shape.text_string]
    copy = tmp_path / "swapped.gds"
    layout.write(str(copy))

    wrong = differences(layout_assignment(copy), schematic_assignment())
    quads_of_9_and_10 = {(row, col) for row in (2, 3) for col in range(2, 6)}
    assert set(wrong) == quads_of_9_and_10
