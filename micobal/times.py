"""Wall time of each bench in a signoff run, from the file times of its run folders.

Each run folder holds the deck that signoff wrote before the run and the log
that ngspice finished, so the span between the oldest and newest file is the
run's time.
"""

import sys
from pathlib import Path


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(stamps) - min(stamps) if len(stamps) >= 2 else 0.0


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m micobal.times build/signoff/CONFIG", file=sys.stderr)
        return 2
    spec = Path(arguments[0]) / "spec"
    if not spec.is_dir():
        print(f"error: no run folders under {spec}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<16} {'runs':>5} {'seconds':>9} {'longest run':>12}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()]
        if not runs:
            continue
        total += sum(runs)
        print(f"{bench.name:<16} {len(runs):>5} {sum(runs):>9.1f} {max(runs):>12.1f}")
    print(f"{'all benches':<16} {'':>5} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
