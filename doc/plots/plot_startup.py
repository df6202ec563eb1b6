#!/usr/bin/env python3
# Reads startup.txt from a run of the startup bench (time, v(clk), v(clkref), v(vsupref) and
# v(xdut.iref)) and draws the ramped clock and the ft_trim input's gate line during start-up.
import argparse
import os
import sys

sys.dont_write_bytecode = True
SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts")
sys.path.insert(0, SCRIPTS)
from startup_time import reference_period, settling_time_ms, startup_time_ms  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

CLOCK, REFERENCE, SUPPLY, BIAS = "v(clk)", "v(clkref)", "v(vsupref)", "v(xdut.iref)"


def read_startup(path):
    table = read_table(path)
    names = list(table)
    missing = [name for name in (CLOCK, REFERENCE, SUPPLY, BIAS) if name not in table]
    if names[0] != "time" or missing:
        raise WaveformError(f"{path} needs time first and {', '.join(missing) or 'its columns'}")
    return table


def marks_ms(table):
    time, clk = table["time"], table[CLOCK]
    vdd = table[SUPPLY][-1]
    reference = reference_period(time, table[REFERENCE], vdd)
    return startup_time_ms(time, clk, reference, vdd), settling_time_ms(time, clk, reference, vdd)


def draw(table, start_ms, settle_ms, corner, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time_ms = [moment * 1e3 for moment in table["time"]]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.plot(time_ms, table[CLOCK], linewidth=0.6)
    top.set_ylabel("clk (V)")
    top.set_title(f"Start-up from a 100 us supply ramp at {corner}, extracted macro")
    bottom.plot(time_ms, table[BIAS], color="tab:orange", linewidth=1)
    bottom.set_ylabel("iref, ft_trim input gate (V)")
    bottom.set_xlabel("Time from the start of the ramp (ms)")
    for axis in (top, bottom):
        axis.axvline(start_ms, color="grey", linestyle="--", linewidth=0.8,
                     label=f"first period within 5 %, {start_ms:.3f} ms")
        axis.axvline(settle_ms, color="black", linestyle=":", linewidth=0.8,
                     label=f"every period within 0.1 %, {settle_ms:.3f} ms")
        axis.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8, loc="center right")
    bottom.set_xlim(0, time_ms[-1])
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock and bias line during start-up")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--corner", default="tt", help="corner name for the title")
    parser.add_argument("table", help="startup.txt from the startup bench")
    arguments = parser.parse_args(argv)
    try:
        table = read_startup(arguments.table)
        start_ms, settle_ms = marks_ms(table)
    except WaveformError as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1
    print(f"start-up {start_ms:.4f} ms, every period within 0.1 % from {settle_ms:.4f} ms")
    draw(table, start_ms, settle_ms, arguments.corner, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
