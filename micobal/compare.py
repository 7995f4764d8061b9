"""Row figures of two sign-off runs side by side, from their spec/values.csv.

Usage: python -m micobal.compare BEFORE_VALUES AFTER_VALUES OUTPUT --title TITLE [--only ROW ...]

A figure in dB may move by 0.2 dB. Any other figure may move by the same
ratio, 2.3%, or by 0.2 of its unit where it sits near zero. Codes and counts
must not move. Mismatch samples are compared one by one, since both runs
draw the same seeds.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

DB_LIMIT = 0.2
RATIO_LIMIT = 10 ** (DB_LIMIT / 20) - 1
EXACT_UNITS = ("", "code", "samples")


class CompareError(RuntimeError):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"missing {path}")
    found = {}
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            try:
                found[row["row"], row["where"]] = (float(row["value"]), row["unit"])
            except (KeyError, ValueError) as error:
                raise CompareError(f"{path}: unreadable line {row}") from error
    if not found:
        raise CompareError(f"{path} holds no figures")
    return found


def allowed(before, unit):
    if unit == "dB":
        return DB_LIMIT
    if unit in EXACT_UNITS:
        return 0.0
    return max(RATIO_LIMIT * abs(before), 0.2)


def compare(before, after, only=None):
    """Rows present in both runs: the largest move at any corner or sample, and whether it is allowed."""
    rows = {}
    for (row, where), (value, unit) in before.items():
        if only and row not in only:
            continue
        if (row, where) not in after:
            continue
        moved = after[row, where][0] - value
        if not math.isfinite(moved):
            raise CompareError(f"row {row} at {where} is not finite")
        worst = rows.get(row)
        if worst is None or abs(moved) > abs(worst["moved"]):
            rows[row] = {"where": where, "before": value, "after": after[row, where][0], "moved": moved,
                         "unit": unit, "limit": allowed(value, unit)}
        rows[row]["over"] = rows[row].get("over", 0) + (abs(moved) > allowed(value, unit) + 1e-9)
    return rows


def record(rows, title, note=None):
    lines = [f"# {title}", "",
             "Each row's largest move at any corner or mismatch sample between the two runs. A figure in dB",
             f"may move by {DB_LIMIT} dB, another by {100 * RATIO_LIMIT:.1f}% of itself (at least 0.2 of its unit),",
             "and a code or count not at all.", "",
             "| Row | Where | Before | After | Move | Allowed | Points over |",
             "|---|---|---|---|---|---|---|"]
    for row, found in sorted(rows.items()):
        lines.append(f"| {row} | {found['where']} | {found['before']:.4g} {found['unit']} | {found['after']:.4g} "
                     f"| {found['moved']:+.3g} | {found['limit']:.3g} | {found['over']} |")
    over = [row for row, found in rows.items() if found["over"]]
    lines += ["", f"Rows with a point over its allowance: {', '.join(sorted(over)) if over else 'none'}."]
    if note:
        lines += ["", note]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m micobal.compare")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    parser.add_argument("--only", nargs="*", help="rows to compare (default: every row in both runs)")
    parser.add_argument("--note", help="a paragraph to end the record with")
    options = parser.parse_args(arguments)
    try:
        rows = compare(read_values(options.before), read_values(options.after), options.only)
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("error: the two runs share no row", file=sys.stderr)
        return 1
    text = record(rows, options.title, options.note)
    Path(options.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
