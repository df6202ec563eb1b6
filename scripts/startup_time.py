"""Start-up time and mode of the ramped oscillator against the settled copy."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, mean_period, periods, read_table  # noqa: E402

TOLERANCE = 0.05
REFERENCE_PERIODS = 4
SETTLED_PERIODS = 3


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


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"))
    names = list(table)
    time = table[names[0]]
    vdd = table["v(vsupref)"][-1]
    reference = reference_period(time, table["v(clkref)"], vdd)
    print(f"period_ratio = {settled_ratio(time, table['v(clk)'], reference, vdd):.4f}")
    print(f"time_ms = {startup_time_ms(time, table['v(clk)'], reference, vdd):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
