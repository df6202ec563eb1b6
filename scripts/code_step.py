"""Periods after the largest trim code step, up and down, until the count of the trim search holds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, periods, read_table  # noqa: E402

# One count of the search's 2,000-count measurement.
TOLERANCE = 5e-4
SETTLE = 8
PERIODS = 4
SETTLED_PERIODS = 3          # the settled period is the mean of the last ones
PERIODS_AFTER_SETTLING = 4


def step_time(time, code, vdd):
    found = crossings(time, code, vdd / 2, rising=True) + crossings(time, code, vdd / 2, rising=False)
    if len(found) != 1:
        raise WaveformError(f"the code stepped {len(found)} times, once expected")
    return found[0]


def after_step(time, clk, code, vdd):
    """Whole periods of clk from its first rising edge after the code step, and the settled period."""
    start = step_time(time, code, vdd)
    edges = [edge for edge in crossings(time, clk, vdd / 2) if edge > start]
    whole = periods(edges)
    if len(whole) < SETTLE + PERIODS + SETTLED_PERIODS:
        raise WaveformError(f"{len(whole)} periods after the step, {SETTLE + PERIODS + SETTLED_PERIODS} needed")
    return whole, sum(whole[-SETTLED_PERIODS:]) / SETTLED_PERIODS


def settle_periods(whole, settled):
    """Rising edges after the step until every later period is within TOLERANCE of the settled one.

    The search waits this many edges at a new code, and its count starts at the last of them.
    """
    outside = [index for index, period in enumerate(whole) if abs(period / settled - 1) > TOLERANCE]
    first = outside[-1] + 1 if outside else 0
    if len(whole) - first < PERIODS_AFTER_SETTLING:
        raise WaveformError(f"{len(whole) - first} periods within {TOLERANCE:.2%} at the end of the window, "
                            f"{PERIODS_AFTER_SETTLING} needed")
    return first + 1


def count_error_pct(whole, settled):
    """Error of a count over PERIODS periods that starts SETTLE edges after the step."""
    window = whole[SETTLE - 1:SETTLE - 1 + PERIODS]
    return abs(sum(window) / len(window) / settled - 1) * 100


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "code_step.txt"))
    time, vdd = table["time"], table["v(vsup)"][0]
    worst_periods, worst_error = 0, 0.0
    for direction in ("up", "down"):
        whole, settled = after_step(time, table[f"v(clk{direction})"], table[f"v(code{direction})"], vdd)
        edges = settle_periods(whole, settled)
        error = count_error_pct(whole, settled)
        print(f"settle_periods_{direction} = {edges}")
        print(f"count_error_{direction}_pct = {error:.4g}")
        worst_periods, worst_error = max(worst_periods, edges), max(worst_error, error)
    print(f"settle_periods = {worst_periods}")
    print(f"count_error_pct = {worst_error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"code_step: {error}", file=sys.stderr)
        sys.exit(1)
