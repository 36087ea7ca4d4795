"""Input range and output swing from the THD sweep table"""

import math
import sys

from sweep import (SweepError, post, crossing_step, first_crossing,
                   value_at)

COLUMNS = ["ratio", "step", "amplitude_a", "thd_pct", "out_amplitude_v"]

# THD that ends the input range
LIMIT_PCT = 1.0

# The TIA's feedback resistor is 50 kOhm within 10 % over the resistor corners. At the
# first step OUT must carry at least half the amplitude that gain and resistor give,
# so that a channel stuck off yields no range.
FEEDBACK_OHM = 50e3


def input_range(group):
    """Largest sine amplitude within LIMIT_PCT THD, and OUT's amplitude there."""
    levels = [row["amplitude_a"] for row in group]
    if levels[0] <= 0:
        raise SweepError("an amplitude that is not positive")
    if any(row["thd_pct"] <= 0 or row["out_amplitude_v"] <= 0 for row in group):
        raise SweepError("a THD or an output amplitude that is not positive")
    expected = group[0]["ratio"] * FEEDBACK_OHM * levels[0]
    if group[0]["out_amplitude_v"] < 0.5 * expected:
        raise SweepError(f"OUT carries {group[0]['out_amplitude_v'] * 1e3:.3g} mV at the first step, "
                         f"against {expected * 1e3:.3g} mV from gain and feedback resistor")
    # THD and amplitude are interpolated as straight lines in log-log
    log_thd = [math.log(row["thd_pct"]) for row in group]
    log_out = [math.log(row["out_amplitude_v"]) for row in group]
    limit = first_crossing(levels, log_thd, math.log(LIMIT_PCT))
    above = crossing_step(levels, log_thd, math.log(LIMIT_PCT))
    return {
        "range_ua": limit * 1e6,
        "range_below_ua": levels[above - 1] * 1e6,
        "range_above_ua": levels[above] * 1e6,
        "swing_mv": math.exp(value_at(levels, log_out, limit)) * 1e3,
        "thd_first_pct": group[0]["thd_pct"],
    }


def main(arguments):
    return post("input_range", COLUMNS, input_range, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
