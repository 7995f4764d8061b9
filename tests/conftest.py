import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def load_case(file_name, case):
    with open(CASES / file_name, "rb") as handle:
        return tomllib.load(handle)[case]


def synthesize(case, step=1e-12):
    time = np.arange(0.0, case["duration_s"] + step / 2, step)
    signal = np.full_like(time, case.get("offset", 0.0))
    envelope = np.exp(-time / case["decay_s"]) if "decay_s" in case else 1.0
    for tone in case["tones"]:
        phase = math.radians(tone["phase_deg"])
        signal += tone["amplitude"] * envelope * np.sin(2 * math.pi * tone["frequency_hz"] * time + phase)
    return time, signal
