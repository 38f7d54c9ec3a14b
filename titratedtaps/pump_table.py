#!/usr/bin/env python3
"""Pump table reset values from a fit: the icp of each band that centres its loop gain."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titratedtaps import model_deck  # noqa: E402

# f_ref/BW of 47 on the sampled first-order loop. At 0.105 the model bench put ff's slowest band
# at f_ref/72.5, and the transistor loop's small steps read up to a quarter slower than the model's
# (agree bench, ss and tt), so the target moved up to centre the corners.
TARGET_GAIN = 0.125
REFERENCES_HZ = (2.0e9, 4.0e9)
WINDOW = (0.25, 0.75)
POINTS = 21
SETTINGS = range(16)
BASE_UNITS = model_deck.PUMP_BASE_UNITS


def served_fractions(fit, code, references=REFERENCES_HZ, window=WINDOW, points=POINTS):
    """Control points in the window whose lock period lies in the reference range; the whole
    window where the band serves no reference, so that every band gets a setting."""
    vdd = fit["vdd"]
    fractions = np.linspace(*window, points)
    served = [fraction for fraction in fractions
              if references[0] <= 1 / model_deck.delay_d5(fit, code, fraction * vdd) <= references[1]]
    return served or list(fractions)


def band_setting(gains_per_unit, target=TARGET_GAIN):
    """The icp whose worst gain over the band's points is nearest the target on a log scale."""
    if not gains_per_unit or any(not (math.isfinite(gain) and gain > 0) for gain in gains_per_unit):
        raise ValueError(f"gains per unit {gains_per_unit!r} must be positive numbers")

    def worst(icp):
        return max(abs(math.log((BASE_UNITS + icp) * gain / target)) for gain in gains_per_unit)

    return min(SETTINGS, key=worst)


def slope_per_unit(fit):
    """Pump charge per second of phase error per unit in lock, the mean of the near-lock slopes of
    the two signs measured on the transistor pump and detector, which runs about 1.5 times the DC
    unit current."""
    try:
        pump = fit["measured"]["pump"]
        slopes, units = (float(pump["near"]["up"]), float(pump["near"]["dn"])), BASE_UNITS + int(pump["icp"])
    except (KeyError, IndexError, TypeError, ValueError):
        raise ValueError("the fit has no measured near-lock pump slopes") from None
    if not all(math.isfinite(slope) and slope > 0 for slope in slopes):
        raise ValueError(f"the measured near-lock pump slopes {slopes!r} are not positive")
    return sum(slopes) / 2 / units


def table(fit):
    settings = []
    per_unit = slope_per_unit(fit)
    for code in range(16):
        fractions = served_fractions(fit, code)
        gains = [per_unit * model_deck.delay_gain(fit, code, fraction * fit["vdd"]) / fit["loop_capacitor"]
                 for fraction in fractions]
        settings.append(band_setting(gains))
    return settings


def package_text(settings):
    """The PUMP_RESET concatenation, band 15 first."""
    values = ", ".join(f"4'd{value}" for value in reversed(settings))
    return f"localparam logic [63:0] PUMP_RESET = {{{values}}};"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", help="a fit saved as JSON")
    arguments = parser.parse_args()
    fit = json.loads(Path(arguments.fit).read_text())
    print(package_text(table(fit)))


if __name__ == "__main__":
    main()
