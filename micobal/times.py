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


def bench_times(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no run folders under {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in bench.iterdir() if run.is_dir()]
        if runs:
            times[bench.name] = runs
    return times


def main(arguments):
    if not arguments:
        print("usage: python -m micobal.times build/signoff/CONFIG [...]", file=sys.stderr)
        return 2
    total = 0.0
    print(f"{'bench':<28} {'runs':>5} {'seconds':>9} {'longest run':>12}")
    for folder in arguments:
        try:
            times = bench_times(folder)
        except FileNotFoundError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for bench, runs in times.items():
            total += sum(runs)
            name = f"{Path(folder).name}/{bench}"
            print(f"{name:<28} {len(runs):>5} {sum(runs):>9.1f} {max(runs):>12.1f}")
    # one ngspice thread a run, so the sum of the runs' times is core time
    print(f"{'all benches':<28} {'':>5} {total:>9.1f}   ({total / 60:.1f} core-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
