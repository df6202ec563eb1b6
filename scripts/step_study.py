#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).absolute().parent))
import char  # noqa: E402

CODE = 28
STEPS_US = (0.2, 0.1, 0.05, 0.025, 0.0125, 0.00625, 0.003125)
ESTIMATE_US = 125.0 * char.SPREAD_MARGIN    # the window of char's supply and temperature runs


def halving_changes(periods):
    """Relative change in percent from each step to the next smaller one, steps in falling order."""
    return [100.0 * (finer / coarser - 1.0) for coarser, finer in zip(periods, periods[1:])]


def main():
    try:
        bench = char.Bench(os.environ)
        points = [(CODE, char.NOMINAL_VDD, char.NOMINAL_TEMP, ESTIMATE_US, step) for step in STEPS_US]
        with char.concurrent.futures.ThreadPoolExecutor(bench.jobs) as pool:
            periods = list(pool.map(lambda point: bench.period(*point), points))
    except (char.CharError, char.measure.MeasureError) as error:
        print(f"step_study: {error}", file=sys.stderr)
        return 1
    changes = [None] + halving_changes(periods)
    print(f"code {CODE}, {char.NOMINAL_VDD} V, {char.NOMINAL_TEMP} C")
    print("step_ns  period_us   freq_khz  change_pct")
    for step, period, change in zip(STEPS_US, periods, changes):
        shown = "" if change is None else f"{change:+.4f}"
        print(f"{step * 1e3:7g}  {period:9.4f}  {1000 / period:9.5f}  {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
