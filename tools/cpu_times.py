"""CPU time of each bench's runs at one corner, from the ngspice logs of a signoff run.

Usage: python3 tools/cpu_times.py [RUN_FOLDER] [CORNER], by default build/signoff/posvid and tt.
"""

import re
import sys
from pathlib import Path

# ngspice prints the first for a deck in batch mode; posvid.linearity writes the second
PATTERNS = [re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)"),
            re.compile(r"ngspice CPU time \(seconds\) = ([0-9.]+)")]


def seconds(folder):
    for log in sorted(folder.glob("*.log")):
        for pattern in PATTERNS:
            if found := pattern.findall(log.read_text(errors="replace")):
                return sum(float(value) for value in found)
    return None


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/posvid")
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    benches = sorted(path for path in (run / "spec").glob("*") if path.is_dir())
    if not benches:
        sys.exit(f"no bench folders under {run / 'spec'}")
    print("| Bench | Runs | CPU a run (min) |")
    print("|---|---|---|")
    no_deck = []
    for bench in benches:
        runs = sorted(path for path in bench.glob(f"{corner}*") if path.is_dir())
        if not runs:
            continue  # a bench whose rows do not run at this corner
        if not any(any(run.glob("*.sp")) for run in runs):
            no_deck.append(bench.name)  # a command bench that runs no ngspice deck
            continue
        times = [seconds(path) for path in runs]
        if None in times:
            sys.exit(f"{bench.name}: a run at {corner} has no CPU time in its logs")
        print(f"| {bench.name} | {len(runs)} | {min(times) / 60:.1f} to {max(times) / 60:.1f} |")
    if no_deck:
        print(f"\nNo ngspice deck, so not timed here: {', '.join(no_deck)}")


if __name__ == "__main__":
    main()
