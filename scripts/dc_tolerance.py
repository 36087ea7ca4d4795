"""DC photocurrent tolerance from the sweep table"""

import math
import sys

from sweep import (SweepError, post, crossing_step, first_crossing,
                   value_at)

COLUMNS = ["ratio", "step", "idc_a", "transimpedance_ohm", "current_gain", "s1_offset_mv",
           "x_offset_mv"]

# S1 and X held at their pins with no DC current, as the gain bench asks
HELD_MV = 5.0

# change of the 10 kHz transimpedance that ends the tolerated range
LIMIT_DB = 1.0


def tolerance(group):
    """Largest DC current within LIMIT_DB, and the figures at zero and at that current."""
    if group[0]["idc_a"] != 0:
        raise SweepError("the sweep does not start from zero DC current")
    # a false operating point at the reference step would move every figure
    for pin in ("s1", "x"):
        offset = group[0][f"{pin}_offset_mv"]
        if abs(offset) >= HELD_MV:
            raise SweepError(f"{pin.upper()} is {offset:g} mV off its pin with no DC current")
    levels = [row["idc_a"] for row in group]
    zero = group[0]["transimpedance_ohm"]
    if zero <= 0 or any(row["transimpedance_ohm"] <= 0 for row in group):
        raise SweepError("a transimpedance that is not positive")
    deviations = [abs(20 * math.log10(row["transimpedance_ohm"] / zero)) for row in group]
    limit = first_crossing(levels, deviations, LIMIT_DB)
    above = crossing_step(levels, deviations, LIMIT_DB)
    return {
        "dc_max_ua": limit * 1e6,
        "dc_below_ua": levels[above - 1] * 1e6,
        "dc_above_ua": levels[above] * 1e6,
        "transimpedance_kohm": zero / 1e3,
        "current_gain": group[0]["current_gain"],
        "current_gain_limit": value_at(levels, [row["current_gain"] for row in group], limit),
    }


def main(arguments):
    return post("dc_tolerance", COLUMNS, tolerance, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
