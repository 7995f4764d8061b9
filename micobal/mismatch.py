"""Summary of a many-seed trim search: spread of the untrimmed imbalance and the codes chosen.

Reads the figures that bench trim_search printed in each sample's run folder.
"""

import math
import re
import sys
from collections import Counter
from pathlib import Path

from . import trim

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NEEDED = ("untrimmed_ua", "code", "residual_abs_ua", "sense_agrees")
SAMPLE = re.compile(r"_sample_(\d+)$")
RESIDUAL_LIMIT_UA = 6.0


class SummaryError(RuntimeError):
    pass


def read_sample(log, needed=NEEDED):
    """The figures that a command bench printed in its log, as 'name = value' lines."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SummaryError(f"{log}: unreadable figure line '{line.strip()}'") from None
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SummaryError(f"{log}: no {', '.join(missing)}")
    return figures


def read_runs(folder):
    runs = sorted(Path(folder).glob("spec/trim_search/*_sample_*"),
                  key=lambda path: int(SAMPLE.search(path.name).group(1)))
    if not runs:
        raise SummaryError(f"no trim_search samples under {folder}")
    samples = []
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise SummaryError(f"{run} has no command.log")
        samples.append(read_sample(log))
    return samples


def summarise(samples):
    untrimmed = [s["untrimmed_ua"] for s in samples]
    count = len(untrimmed)
    if count < 2:
        raise SummaryError("a spread needs at least two samples")
    mean = sum(untrimmed) / count
    sigma = math.sqrt(sum((u - mean) ** 2 for u in untrimmed) / (count - 1))
    codes = Counter(int(s["code"]) for s in samples)
    at_end = sum(codes[code] for code in trim.CODES if trim.at_range_end(code))
    worst = max(samples, key=lambda s: s["residual_abs_ua"])
    return {
        "samples": count,
        "untrimmed_mean_ua": mean,
        "untrimmed_sigma_ua": sigma,
        "untrimmed_min_ua": min(untrimmed),
        "untrimmed_max_ua": max(untrimmed),
        "codes": [codes[code] for code in trim.CODES],
        "at_range_end": at_end,
        "residual_over_limit": sum(s["residual_abs_ua"] > RESIDUAL_LIMIT_UA for s in samples),
        "residual_worst_ua": worst["residual_abs_ua"],
        "sense_disagrees": sum(s["sense_agrees"] < 0.5 for s in samples),
    }


def report(summary):
    lines = [f"{name} = {value:.4g}" for name, value in summary.items() if name != "codes"]
    lines.insert(5, "code histogram, 0000 to 1111 = " + " ".join(str(n) for n in summary["codes"]))
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m micobal.mismatch build/signoff/RUN", file=sys.stderr)
        return 2
    try:
        print(report(summarise(read_runs(arguments[0]))))
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
