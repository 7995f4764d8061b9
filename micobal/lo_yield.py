"""LO yield over many seeds: each seed's code, residual and rejection, their histogram and shares.

Reads the figures that bench lo_feedthrough printed in each sample's run folder
and writes a Markdown record.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import mismatch

NEEDED = ("rejection_db", "code", "imbalance_ua", "imbalance_lo_running_ua")
SAMPLE = re.compile(r"_sample_(\d+)$")
LIMIT_DB = 30.0
MARGIN_DB = 33.0
BIN_DB = 2.0


class YieldError(RuntimeError):
    pass


def read_sample(log):
    try:
        return mismatch.read_sample(log, NEEDED)
    except mismatch.SummaryError as error:
        raise YieldError(str(error)) from None


def read_runs(folder, stopped=None):
    """Figures of each sample, by sample number.

    A run that was stopped before it printed anything leaves an empty log. With
    stopped given as a list, such samples are added to it and left out; without
    it they fail, as does any log that holds an error in place of its figures.
    """
    runs = [path for path in Path(folder).glob("spec/lo_feedthrough/*_sample_*") if SAMPLE.search(path.name)]
    if not runs:
        raise YieldError(f"no lo_feedthrough samples under {folder}")
    samples = {}
    for run in runs:
        number = int(SAMPLE.search(run.name).group(1))
        log = run / "command.log"
        if stopped is not None and (not log.is_file() or not log.read_text().strip()):
            stopped.append(number)
            continue
        if not log.is_file():
            raise YieldError(f"{run} has no command.log")
        samples[number] = read_sample(log)
    stopped and stopped.sort()
    return dict(sorted(samples.items()))


def summarise(samples, expected=None):
    if expected is not None and len(samples) != expected:
        missing = sorted(set(range(1, expected + 1)) - set(samples))
        raise YieldError(f"{len(samples)} of {expected} samples gave figures; none from {missing[:10]}")
    rejections = [s["rejection_db"] for s in samples.values()]
    if not rejections:
        raise YieldError("no samples")
    worst = min(samples, key=lambda n: samples[n]["rejection_db"])
    low = BIN_DB * math.floor(min(rejections) / BIN_DB)
    bins = {}
    for value in rejections:
        start = low + BIN_DB * math.floor((value - low) / BIN_DB)
        bins[start] = bins.get(start, 0) + 1
    ordered = sorted(rejections)
    middle = len(ordered) // 2
    median = ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])
    return {
        "samples": len(rejections),
        "worst_db": samples[worst]["rejection_db"],
        "worst_sample": worst,
        "median_db": median,
        "under_limit": sum(value < LIMIT_DB for value in rejections),
        "under_margin": sum(value < MARGIN_DB for value in rejections),
        "histogram": dict(sorted(bins.items())),
    }


def record(samples, summary, title, not_run=(), note=""):
    count = summary["samples"]
    lines = [
        f"# {title}",
        "",
    ]
    if note:
        lines += [note, ""]
    if not_run:
        lines += [f"Not run: {len(not_run)} samples were cut off or never started before the run was ended "
                  f"({', '.join(str(n) for n in not_run)}). The figures below are those of the others.", ""]
    lines += [
        f"Samples: {count}. Worst rejection {summary['worst_db']:.2f} dB (sample {summary['worst_sample']}), "
        f"median {summary['median_db']:.2f} dB.",
        f"Under {LIMIT_DB:g} dB: {summary['under_limit']} of {count} ({100.0 * summary['under_limit'] / count:.1f}%). "
        f"Under {MARGIN_DB:g} dB: {summary['under_margin']} of {count} "
        f"({100.0 * summary['under_margin'] / count:.1f}%).",
        "",
        "| Rejection, dB | Samples |",
        "|---|---|",
    ]
    lines += [f"| {start:g} to {start + BIN_DB:g} | {number} |" for start, number in summary["histogram"].items()]
    lines += ["", "| Sample | Code | Residual at the search, uA | Residual with the LO running, uA | Rejection, dB |",
              "|---|---|---|---|---|"]
    for number, s in samples.items():
        lines.append(f"| {number} | {int(s['code']):04b} | {s['imbalance_ua']:.2f} | "
                     f"{s['imbalance_lo_running_ua']:.2f} | {s['rejection_db']:.2f} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m micobal.lo_yield")
    parser.add_argument("folders", nargs="+", metavar="folder", help="run folders of bench lo_feedthrough, one or more")
    parser.add_argument("output")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--note", default="", help="a sentence on how the run went, printed under the title")
    parser.add_argument("--stopped", action="store_true",
                        help="the run was ended early: leave out the samples that printed nothing, and list them")
    options = parser.parse_args(arguments)
    stopped = [] if options.stopped else None
    try:
        samples = {}
        for folder in options.folders:
            found = read_runs(folder, stopped)
            twice = sorted(set(found) & set(samples))
            if twice:
                raise YieldError(f"sample {twice[0]} is in two of the folders")
            samples.update(found)
        samples = dict(sorted(samples.items()))
        if stopped is not None:
            expected = set(range(1, options.samples + 1))
            stopped = sorted(set(stopped) | (expected - set(samples)))
            summary = summarise(samples)
        else:
            summary = summarise(samples, options.samples)
    except YieldError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(record(samples, summary, options.title, stopped or (), options.note))
    print(f"{options.output}: worst {summary['worst_db']:.2f} dB, {summary['under_limit']} under {LIMIT_DB:g} dB, "
          f"{summary['under_margin']} under {MARGIN_DB:g} dB of {summary['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
