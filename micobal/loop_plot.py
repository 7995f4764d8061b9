"""Timing diagram of the trim loop's start-up, drawn from a trim_loop run's co-simulation.

python -m micobal.loop_plot RUN_FOLDER PNG "WHICH RUN"
"""

import sys
from pathlib import Path

import numpy as np

from . import raw


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, png, which = Path(arguments[0]), Path(arguments[1]), arguments[2]
    vectors = raw.read(folder / "cosim.raw")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = 1e6 * raw.vector(vectors, "time")
    vdd = raw.vector(vectors, "v(vdd)")
    level = vdd.max() / 2
    code = sum((raw.vector(vectors, f"v(q{bit})") > level).astype(int) << bit for bit in range(4))
    sense = 1e3 * (raw.vector(vectors, "v(x1.sa)") - raw.vector(vectors, "v(x1.sb)"))

    digital = [("EN", "v(en)"), ("PG", "v(x1.pg)"), ("CEN", "v(x1.cen)"), ("AZ", "v(x1.az)"),
               ("TH", "v(x1.th)"), ("LAT", "v(x1.lat)"), ("CMP", "v(x1.cmp)"), ("DONE", "v(done)")]
    figure, axes = plt.subplots(3, 1, figsize=(7.5, 6.5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1.4]})
    for row, (label, name) in enumerate(digital):
        offset = 1.5 * (len(digital) - 1 - row)
        axes[0].plot(time, offset + raw.vector(vectors, name) / vdd.max(), linewidth=0.8)
        axes[0].text(-0.15, offset + 0.3, label, ha="right", fontsize=8)
    axes[0].plot(time, 1.5 * len(digital) + vdd / vdd.max(), color="black", linewidth=0.8)
    axes[0].text(-0.15, 1.5 * len(digital) + 0.3, "VDD", ha="right", fontsize=8)
    axes[0].set_yticks([])

    axes[1].step(time, code, where="post", color="black", linewidth=0.8)
    axes[1].set_ylabel("Q code")
    axes[1].set_ylim(-0.5, 15.5)
    axes[1].set_yticks([0, 4, 8, 12, 15])

    axes[2].plot(time, sense, color="black", linewidth=0.8)
    axes[2].set_ylabel("V(SA) - V(SB), mV")
    limit = max(1.0, 1.2 * np.percentile(np.abs(sense[time > 1.5]), 99))
    axes[2].set_ylim(-limit, limit)
    axes[2].set_xlabel("time from the start of the supply ramp, us")
    axes[2].grid(alpha=0.3)
    figure.text(0.01, 0.005, f"{which}; drawn by micobal.loop_plot", fontsize=7)
    figure.tight_layout(rect=(0.03, 0.02, 1, 1))
    figure.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except raw.RawFileError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
