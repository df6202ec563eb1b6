"""Start-up time, settling and mode of the ramped oscillator against the settled copy."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, mean_period, periods, read_table  # noqa: E402

TOLERANCE = 0.05
REFERENCE_PERIODS = 4
SETTLED_PERIODS = 3

# SETTLING
# Every period after the settling time must be within 0.1 % of the reference, and at least
# this many of them must follow it in the window, so a clock still drifting is not taken as settled.
SETTLE_TOLERANCE = 1e-3
PERIODS_AFTER_SETTLING = 3


def reference_period(time, clk_reference, vdd):
    edges = crossings(time, clk_reference, vdd / 2)
    return mean_period(edges[-(REFERENCE_PERIODS + 1):], REFERENCE_PERIODS, skip=0)


def settled_ratio(time, clk, reference, vdd):
    """Mean of the ramped clock's last periods over the reference period."""
    edges = crossings(time, clk, vdd / 2)
    return mean_period(edges[-(SETTLED_PERIODS + 1):], SETTLED_PERIODS, skip=0) / reference


def startup_time_ms(time, clk, reference, vdd):
    """End of the first full-swing period within 5 % of the reference period."""
    edges = crossings(time, clk, vdd / 2)
    for index, period in enumerate(periods(edges)):
        begin, end = edges[index], edges[index + 1]
        window = [value for moment, value in zip(time, clk) if begin <= moment <= end]
        full_swing = min(window) < 0.1 * vdd and max(window) > 0.9 * vdd
        if full_swing and abs(period / reference - 1) <= TOLERANCE:
            return end * 1e3
    raise WaveformError("no full-swing period within 5 % of the reference")


def settling_time_ms(time, clk, reference, vdd):
    """From the start of the ramp to the end of the last period off the reference by more than 0.1 %."""
    edges = crossings(time, clk, vdd / 2)
    whole = periods(edges)
    if not whole:
        raise WaveformError("no whole period of the ramped clock")
    outside = [index for index, period in enumerate(whole) if abs(period / reference - 1) > SETTLE_TOLERANCE]
    settled_from = outside[-1] + 1 if outside else 0
    after = len(whole) - settled_from
    if after < PERIODS_AFTER_SETTLING:
        raise WaveformError(f"{after} periods within 0.1 % at the end of the window, "
                            f"{PERIODS_AFTER_SETTLING} needed")
    # A clock that never left the band has settled by its first edge.
    return edges[settled_from] * 1e3


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"))
    names = list(table)
    time = table[names[0]]
    vdd = table["v(vsupref)"][-1]
    reference = reference_period(time, table["v(clkref)"], vdd)
    clk = table["v(clk)"]

    # Each figure is printed on its own, so one that cannot be measured does not hide the others.
    failed = []
    for name, measure in (("period_ratio", settled_ratio), ("time_ms", startup_time_ms),
                          ("settle_ms", settling_time_ms)):
        try:
            print(f"{name} = {measure(time, clk, reference, vdd):.4f}")
        except WaveformError as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise WaveformError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
