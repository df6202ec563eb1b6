#!/usr/bin/env python3
# Reads one char.json per corner (char's transistor periods on the extracted macro at the
# chosen code, 1.62 to 1.98 V and 0 to 70 C) and draws frequency after trim against supply.
import argparse
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from char_record import SUPPLIES, TEMPERATURES, SheetError, corner_paths, read_char, spread_khz  # noqa: E402


def draw(spreads, codes, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(spreads), figsize=(8, 5), dpi=100, sharey=True)
    axes = axes if len(spreads) > 1 else [axes]
    for axis, (corner, spread) in zip(axes, spreads.items()):
        for temp, marker in zip(TEMPERATURES, ("v", "o", "^")):
            axis.plot(SUPPLIES, [spread[(vdd, temp)] for vdd in SUPPLIES], marker=marker, label=f"{temp} C")
        axis.axhline(8.0, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"{corner}, code {codes[corner]}")
        axis.set_xlabel("Supply (V)")
        axis.set_xticks(SUPPLIES)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Frequency after trim (kHz)")
    axes[0].legend()
    figure.suptitle("Frequency after trim, extracted macro, process and passives of each corner")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency after trim against supply and temperature")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("records", nargs="+", help="CORNER=path of that corner's char.json")
    arguments = parser.parse_args(argv)
    try:
        spreads, codes = {}, {}
        for corner, path in corner_paths(arguments.records).items():
            record = read_char(path)
            spreads[corner] = spread_khz(record, path)
            codes[corner] = record["code"]
    except SheetError as error:
        print(f"plot_freq_supply_temp: {error}", file=sys.stderr)
        return 1
    for corner, spread in spreads.items():
        values = ", ".join(f"{vdd} V {temp} C {spread[(vdd, temp)]:.4f}" for temp in TEMPERATURES for vdd in SUPPLIES)
        print(f"{corner} code {codes[corner]} kHz: {values}")
    draw(spreads, codes, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
