"""Nominal resistances that turn sensed voltages into currents.

They scale with the rppd sheet resistance of the corner (260 ohm per square
typical, 234 at bcs, 286 at wcs), which is what moves them most. A figure
printed from them is labelled as resting on these nominal values.
"""

import math

SHEET_SCALE = {"typ": 1.0, "bcs": 234.0 / 260.0, "wcs": 286.0 / 260.0}

SENSE_OHM_TYP = 120.0     # SA and SB, sixteen rppd units in parallel
LOAD_OHM_TYP = 500.0      # each quad load
LOAD_FARAD = 0.5e-12 + 20e-15  # IF pin load and its wire estimate
IF_CAP_FARAD = 0.4e-12         # the quad's differential IF capacitor, twice that on each pin for a differential signal


def _scale(res):
    try:
        return SHEET_SCALE[res]
    except KeyError:
        raise ValueError(f"unknown resistor corner {res!r}") from None


def sense_ohm(res):
    return SENSE_OHM_TYP * _scale(res)


def load_ohm(res, frequency):
    resistance = LOAD_OHM_TYP * _scale(res)
    return abs(resistance / complex(1.0, 2 * math.pi * frequency * resistance * (LOAD_FARAD + 2 * IF_CAP_FARAD)))
