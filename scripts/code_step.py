"""Periods after the largest trim code step, up and down, until the count of the trim search holds."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from char import ratio  # noqa: E402
from waveform import WaveformError, crossings, periods, read_table  # noqa: E402

# SEARCH SETTINGS
# The search of foyertimer: 4 MHz, 4 periods (2,000 counts), 1 ms of settling timed by the reference.
REF_MHZ = 4.0
PERIODS = 4
SETTLE_US = 1000.0
TARGET_KHZ = 8.0

SETTLED_PERIODS = 3          # the settled period is the mean of the last ones
PERIODS_AFTER_SETTLING = 4

# The deck steps between the end codes.
CODE_LOW, CODE_HIGH = 0, 63


def count_tolerance(target_khz=TARGET_KHZ, periods=PERIODS, ref_mhz=REF_MHZ):
    """One count of the search's measurement, as a share of it."""
    return 1.0 / round(ref_mhz * 1e3 * periods / target_khz)


def step_time(time, code, vdd):
    found = crossings(time, code, vdd / 2, rising=True) + crossings(time, code, vdd / 2, rising=False)
    if len(found) != 1:
        raise WaveformError(f"the code stepped {len(found)} times, once expected")
    return found[0]


def after_step(time, clk, code, vdd):
    """Rising edges of clk after the code step (in s from the step), their whole periods and the settled period."""
    start = step_time(time, code, vdd)
    edges = [edge - start for edge in crossings(time, clk, vdd / 2) if edge > start]
    whole = periods(edges)
    if len(whole) < PERIODS_AFTER_SETTLING + SETTLED_PERIODS:
        raise WaveformError(f"{len(whole)} periods after the step, {PERIODS_AFTER_SETTLING + SETTLED_PERIODS} needed")
    return edges, whole, sum(whole[-SETTLED_PERIODS:]) / SETTLED_PERIODS


def settle_periods(whole, settled, tolerance):
    """Rising edges after the step until every later period is within tolerance of the settled one."""
    outside = [index for index, period in enumerate(whole) if abs(period / settled - 1) > tolerance]
    first = outside[-1] + 1 if outside else 0
    if len(whole) - first < PERIODS_AFTER_SETTLING:
        raise WaveformError(f"{len(whole) - first} periods within {tolerance:.3%} at the end of the window, "
                            f"{PERIODS_AFTER_SETTLING} needed")
    return first + 1


def count_error_pct(edges, settled, settle_s, count_periods):
    """Error of a count over count_periods periods from the first rising edge settle_s or more after the step."""
    first = next((index for index, edge in enumerate(edges) if edge >= settle_s), None)
    if first is None or first + count_periods + SETTLED_PERIODS >= len(edges):
        raise WaveformError(f"no {count_periods} whole periods from {settle_s * 1e6:.0f} us after the step "
                            f"ahead of the {SETTLED_PERIODS} settled ones")
    window = (edges[first + count_periods] - edges[first]) / count_periods
    return abs(window / settled - 1) * 100


# STEP RESPONSE
def ratio_deviations(edges, whole, period_from, period_to, code_from, code_to):
    """Each period's mirror ratio, through T = T0 + K / r, less the new code's, as a share of the step.

    T0 and K come from the settled periods at the two codes. A negative share overshoots the new code.
    """
    ratio_from, ratio_to = ratio(code_from), ratio(code_to)
    k = (period_from - period_to) / (1 / ratio_from - 1 / ratio_to)
    t0 = period_to - k / ratio_to
    if not k > 0:
        raise WaveformError(f"the settled periods {period_from * 1e6:.3f} and {period_to * 1e6:.3f} us "
                            f"do not fall as the ratio rises")
    shares = []
    for period in whole:
        if not period > t0:
            raise WaveformError(f"a period of {period * 1e6:.3f} us is not above T0 {t0 * 1e6:.3f} us")
        shares.append((k / (period - t0) - ratio_to) / (ratio_from - ratio_to))
    return [(edges[index], edges[index + 1], share) for index, share in enumerate(shares)]


def mean_decay(start, end, tau):
    """Mean of exp(-t / tau) from start to end."""
    return tau / (end - start) * (math.exp(-start / tau) - math.exp(-end / tau))


def bounding_tau(deviations):
    """Shortest time constant for which a deviation of the whole step, decaying once, is at least each one given.

    deviations holds (start, end, share) of the periods that count, in time order. Returns the time
    constant and the sign of the last share, which is the side that a count after the settling sees.
    """
    if not deviations:
        raise WaveformError("no period after the step is off its settled value")
    longest = 0.0
    for start, end, share in deviations:
        size = abs(share)
        if size >= 1:
            raise WaveformError(f"a period from {start * 1e6:.1f} us is off by {size:.2f} of the step")
        low, high = 1e-9, 1.0
        while mean_decay(start, end, high) < size:
            high *= 2
        for _ in range(100):
            middle = 0.5 * (low + high)
            if mean_decay(start, end, middle) < size:
                low = middle
            else:
                high = middle
        longest = max(longest, high)
    return longest, (1 if deviations[-1][2] > 0 else -1)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Settling after the largest code step, from the code_step deck.")
    parser.add_argument("--target-khz", type=float, default=TARGET_KHZ)
    parser.add_argument("--periods", type=int, default=PERIODS, help="oscillator periods in one count")
    parser.add_argument("--ref-mhz", type=float, default=REF_MHZ)
    parser.add_argument("--settle-us", type=float, default=SETTLE_US, help="settling before the count")
    options = parser.parse_args(arguments)
    if not (options.target_khz > 0 and options.periods >= 1 and options.ref_mhz > 0 and options.settle_us >= 0):
        raise WaveformError("settings out of range")

    tolerance = count_tolerance(options.target_khz, options.periods, options.ref_mhz)
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "code_step.txt"))
    time, vdd = table["time"], table["v(vsup)"][0]
    runs = {direction: after_step(time, table[f"v(clk{direction})"], table[f"v(code{direction})"], vdd)
            for direction in ("up", "down")}
    settled_at = {"up": runs["up"][2], "down": runs["down"][2]}
    codes = {"up": (CODE_LOW, CODE_HIGH), "down": (CODE_HIGH, CODE_LOW)}

    worst_periods, worst_error, taus = 0, 0.0, []
    for direction, (edges, whole, settled) in runs.items():
        edge_count = settle_periods(whole, settled, tolerance)
        error = count_error_pct(edges, settled, options.settle_us * 1e-6, options.periods)
        other = "down" if direction == "up" else "up"
        deviations = ratio_deviations(edges, whole, settled_at[other], settled, *codes[direction])
        outside = [entry for entry, period in zip(deviations, whole) if abs(period / settled - 1) > tolerance]
        tau, sign = bounding_tau(outside)
        print(f"settle_periods_{direction} = {edge_count}")
        print(f"count_error_{direction}_pct = {error:.4g}")
        print(f"step_tau_{direction}_us = {tau * 1e6:.4g}")
        print(f"step_sign_{direction} = {sign}")
        worst_periods, worst_error = max(worst_periods, edge_count), max(worst_error, error)
        taus.append(tau)
    print(f"settle_periods = {worst_periods}")
    print(f"count_error_pct = {worst_error:.4g}")
    print(f"step_tau_us = {max(taus) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"code_step: {error}", file=sys.stderr)
        sys.exit(1)
