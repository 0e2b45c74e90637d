"""Headroom operating points: VBP, VBC and each stacked device's margin over Vdsat at codes 4, 128 and 255.

Run by signoff as a command bench (make headroom), on the schematic, so that device names are the netlist's.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import rtl_table

ROOT = Path(__file__).resolve().parent.parent
CODES = (4, 128, 255)
# Cell 42 holds rank 1, so it conducts into IOUT at every code here.
CELL = 42
DEVICES = {
    "unit": ("xdut.xarray.xu_10_4", "pfet_01v8"),
    "cascode": (f"xdut.xarray.xc{CELL}", "pfet_01v8_lvt"),
    "switch": (f"xdut.xsw{CELL}.xswa1", "pfet_01v8_lvt"),
    "sink": ("xdut.xbias.xn_sink0", "nfet_01v8"),
}


def probe(instance, model):
    return f"@m.{instance}.msky130_fd_pr__{model}"


def deck(header, netlist, table, vddd):
    lines = ["* Posvid headroom operating points", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT}/benches/macro.spice"', "vpd pd 0 0", f"vready ready 0 {vddd:g}"]
    lines += [f"vd{cell} d{cell} 0 0" for cell in range(65)]
    lines += [".control"]
    for code in CODES:
        lines += [f"alter vd{cell} dc = {vddd * table[code][cell]:g}" for cell in range(65)]
        lines += ["op", f"echo code {code}", "print v(xdut.vbp) v(xdut.vbc) v(iout) v(xdut.cs42)"]
        for name, (instance, model) in DEVICES.items():
            lines.append(f"print {probe(instance, model)}[vds] {probe(instance, model)}[vdsat]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def numbers(text):
    """{code: {vector name: value}} from the printed blocks."""
    found, code = {}, None
    for line in text.splitlines():
        if match := re.match(r"^code (\d+)$", line.strip()):
            code = int(match[1])
            found[code] = {}
        elif code is not None and (match := re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)):
            found[code][match[1].lower()] = float(match[2])
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = rtl_table.cell_table(ROOT)
    (folder / "headroom.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], table,
                                             float(os.environ["SIGNOFF_VDDD"])))
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    found = numbers(done.stdout)
    if done.returncode != 0 or sorted(found) != sorted(CODES):
        sys.exit(f"ngspice failed or printed too little; see {folder / 'ngspice.log'}")
    for code, values in found.items():
        try:
            print(f"vbp_{code} = {values['v(xdut.vbp)']:.4f}")
            print(f"vbc_{code} = {values['v(xdut.vbc)']:.4f}")
            print(f"iout_{code} = {values['v(iout)']:.4f}")
            print(f"cs_{code} = {values['v(xdut.cs42)']:.4f}")
            for name, (instance, model) in DEVICES.items():
                vds, vdsat = (values[f"{probe(instance, model)}[{part}]".lower()] for part in ("vds", "vdsat"))
                print(f"{name}_margin_{code} = {abs(vds) - abs(vdsat):.4f}")
        except KeyError as error:
            sys.exit(f"code {code}: {error} was not printed; see {folder / 'ngspice.log'}")


if __name__ == "__main__":
    main()
