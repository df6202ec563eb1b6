"""Jitter run folders with known noise by source, laid out as the jitter deck leaves them."""

import math
import shutil
from pathlib import Path

from signals import write_table

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
RCHECK = 0.737e6
GAIN = 1e-3                     # input-referred over output noise, the 1 kOhm hold on the trigger node
FREQUENCY = [10 ** (index / 50) for index in range(351)]
LOG = "ileg_na = 9.8\nrcheck_mohm = 0.737\nrref_mohm = 30.6\n"

# One device of each group in jitter_macro.spice, by the name of its noise vector
VECTORS = {
    "iref": "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8",
    "trim": "onoise.m.xdut.x5.msky130_fd_pr__nfet_01v8",
    "diode": "onoise.m.xdut.x8.msky130_fd_pr__pfet_01v8",
    "leg": "onoise.m.xdut.x14.msky130_fd_pr__pfet_01v8",
    "stage": "onoise.m.xdut.x16.msky130_fd_pr__pfet_01v8",
    "resistor": "onoise_r.xdut.x1.x0.rend1",
    "other": "onoise_rsup",
}


def generator_names(vector):
    """A device's thermal and flicker generators, named as ngspice names them."""
    if vector.startswith("onoise.m."):
        return vector + ".id", vector + ".1overf"
    return vector + "_thermal", vector + "_1overf"


def write_run(folder, output, resistor_share=1.0, flicker=(), log=LOG, extra=None):
    """output maps a group to its device's white output noise in V/rtHz. Devices named in flicker
    make only 1/f noise. extra adds columns to the source table."""
    count = len(FREQUENCY)
    columns = {"frequency": FREQUENCY}
    total = sum(value ** 2 for value in output.values())
    columns["inoise_spectrum"] = [GAIN * math.sqrt(total)] * count
    for group, value in output.items():
        vector = VECTORS[group]
        thermal, one_over_f = generator_names(vector)
        columns[vector] = [value] * count
        columns[thermal] = [0.0 if group in flicker else value] * count
        columns[one_over_f] = [value if group in flicker else 0.0] * count
    columns["onoise_spectrum"] = [math.sqrt(total)] * count
    columns.update(extra or {})
    names = ["frequency"] + list(columns)
    write_table(folder / "jitter_sources.txt", names, [columns[name] for name in names])
    write_table(folder / "jitter_leg.txt", ["frequency", "inoise_spectrum"], [FREQUENCY, columns["inoise_spectrum"]])
    level = resistor_share * math.sqrt(4 * BOLTZMANN * KELVIN * RCHECK)
    write_table(folder / "jitter_rcheck.txt", ["frequency", "onoise_spectrum"], [[10, 100], [level, level]])
    (folder / "run.log").write_text(log)
    shutil.copy(CASES / "jitter_bench.sp", folder / "run.sp")
    shutil.copy(CASES / "jitter_macro.spice", folder / "cells.spice")
