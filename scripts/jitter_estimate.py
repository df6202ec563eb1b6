"""Period jitter estimated from the noise current into a charging trigger node."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_netlist import NetlistError, flatten, is_mosfet, is_resistor, parse  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
PERIOD = 125e-6                 # 8 kHz after trim
SILENT_SHARE = 0.5              # a resistor below half its 4kT/R is taken as silent

# SOURCES
# Nets of the flat macro, as its extraction and the flattened schematic both name them. The bench
# holds stage 2 charging and refers every noise to a current into its trigger node.
MACRO = "foyertimer"
MIRROR_LINE = "ringin"
TRIGGERS = ("xring_n0", "xring_n1", "xring_n2")
CHARGING = "xring_n2"
REFERENCE_TOP = "xiref_va"
GROUPS = ("iref", "trim", "diode", "leg", "stage", "resistor", "other")
BIAS = ("iref", "trim", "diode")   # common to the three legs
SUM_TOLERANCE = 0.01


def charge_variance(frequency, current_density, window):
    """Variance of the charge that a current noise density (A^2/Hz) puts through one window."""
    def weight(f):
        x = math.pi * f * window
        return (window * (math.sin(x) / x if x else 1.0)) ** 2

    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        total += 0.5 * (current_density[index - 1] * weight(low) + current_density[index] * weight(high)) * (high - low)
    return total


def period_jitter_pct(frequency, noise_current, ileg, extra_density=0.0, period=PERIOD):
    """Rms period jitter in percent, every noise taken as common to the three stages (one window of a period)."""
    if ileg <= 0:
        raise WaveformError(f"leg current {ileg} is not positive")
    density = [value ** 2 + extra_density for value in noise_current]
    return 100 * math.sqrt(charge_variance(frequency, density, period)) / ileg / period


def mirror_legs(devices):
    """Devices of each stage's leg, and of the ring's diode: every MOSFET gated by the mirror line,
    a leg being those whose channels join its trigger node through nets other than the rails."""
    mirror = [device for device in devices if is_mosfet(device.model) and device.nodes[1] == MIRROR_LINE]
    legs = {}
    for trigger in TRIGGERS:
        reached, members = {trigger}, set()
        grown = True
        while grown:
            grown = False
            for device in mirror:
                channel = {device.nodes[0], device.nodes[2]}
                if device.path not in members and channel & reached:
                    members.add(device.path)
                    reached |= channel - {"vdd", "vss"}
                    grown = True
        legs[trigger] = members
    in_legs = set().union(*legs.values())
    diode = {device.path for device in mirror if device.path not in in_legs}
    return legs, diode


def reference_resistor(devices):
    """Resistor bodies on the path from the reference's top node to the rail."""
    resistors = [device for device in devices if is_resistor(device.model)]
    reached, members = {REFERENCE_TOP}, set()
    grown = True
    while grown:
        grown = False
        for device in resistors:
            ends = set(device.nodes[:2])
            if device.path not in members and ends & reached:
                members.add(device.path)
                reached |= ends - {"vdd", "vss"}
                grown = True
    return members


def classify(devices):
    """Source group of every device of the flat macro, by path."""
    legs, diode = mirror_legs(devices)
    if not legs[CHARGING]:
        raise NetlistError(f"no mirror leg reaches {CHARGING}")
    if not diode:
        raise NetlistError(f"no diode on the mirror line {MIRROR_LINE}")
    resistor = reference_resistor(devices)
    if not any(is_resistor(device.model) for device in devices if device.path in resistor):
        raise NetlistError(f"no resistor reaches {REFERENCE_TOP}")
    groups = {}
    for device in devices:
        nets = set(device.nodes)
        if device.path in legs[CHARGING]:
            group = "leg"
        elif device.path in diode:
            group = "diode"
        elif device.path in resistor:
            group = "resistor"
        elif CHARGING in nets:
            group = "stage"
        elif any(net.startswith("xtrim_") for net in nets):
            group = "trim"
        elif any(net.startswith("xiref_") for net in nets):
            group = "iref"
        else:
            group = "other"
        groups[device.path] = group
    return groups


def bench_groups(bench_text, cells_text, macro=MACRO):
    """Source group of every device path in the bench, macro devices under the macro's instance."""
    subcircuits = parse(bench_text + "\n" + cells_text)
    calls = [element for element in subcircuits[""].elements if element.model == macro]
    if len(calls) != 1:
        raise NetlistError(f"{len(calls)} instances of {macro} in the bench")
    instance = calls[0].name
    groups = {f"{instance}.{path}": group for path, group in classify(flatten(subcircuits, macro)).items()}
    for element in subcircuits[""].elements:
        if element.name == instance:
            continue
        if element.model in subcircuits:
            for device in flatten(subcircuits, element.model):
                groups[f"{element.name}.{device.path}"] = "other"
        else:
            groups[element.name] = "other"
    return instance, groups


def read_sources(path):
    """Columns of the per-device noise table. ngspice writes the frequency scale twice."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data")
    names = lines[0]
    columns = {}
    for index, name in enumerate(names):
        try:
            values = [float(row[index]) for row in lines[1:]]
        except (ValueError, IndexError) as error:
            raise WaveformError(f"{path}: column {name}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: column {name}: value not finite")
        if name in columns and columns[name] != values:
            raise WaveformError(f"{path}: two different columns named {name}")
        columns[name] = values
    if any(len(row) != len(names) for row in lines[1:]):
        raise WaveformError(f"{path}: rows of unequal length")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise WaveformError(f"{path}: no column {name}")
    return columns


def generators(names):
    """Each device's total noise vector, with its flicker parts. A name that is another name
    followed by . or _ and a suffix is one of that device's generators."""
    noise = [name for name in names if re.match(r"^onoise[._]", name) and name != "onoise_spectrum"]
    present = set(noise)
    totals = {}
    for name in noise:
        parent = next((name[:cut] for cut in range(len(name) - 1, 0, -1)
                       if name[cut] in "._" and name[:cut] in present), None)
        if parent is None:
            totals[name] = []
    for name in noise:
        if name in totals:
            continue
        parent = max((total for total in totals if name.startswith(total) and name[len(total)] in "._"), key=len)
        if name[len(parent) + 1:] == "1overf":
            totals[parent].append(name)
    return totals


def vector_parts(vector):
    """The element path of a noise vector, past its kind (onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8
    gives xdut, x0, msky130_fd_pr__nfet_01v8, and onoise_rsup gives rsup)."""
    parts = re.sub(r"^onoise[._]", "", vector).split(".")
    return parts[1:] if len(parts) > 1 else parts


def device_path(vector, known):
    """The longest leading part of a noise vector's path that names a device of the bench."""
    parts = vector_parts(vector)
    for cut in range(len(parts), 0, -1):
        candidate = ".".join(parts[:cut])
        if candidate in known:
            return candidate
    return None


def source_split(columns, groups, instance, extra_density, period):
    """Charge variance over one window of a period for each source group, the reference resistor's
    added 4kT/R in its own group, and the flicker part of the whole."""
    frequency = columns["frequency"]
    gain = []
    for output, referred in zip(columns["onoise_spectrum"], columns["inoise_spectrum"]):
        if output <= 0:
            raise WaveformError("output noise is not positive")
        gain.append(referred / output)
    density = {group: [0.0] * len(frequency) for group in GROUPS}
    flicker = [0.0] * len(frequency)
    summed = [0.0] * len(frequency)
    for vector, parts in generators(columns).items():
        path = device_path(vector, groups)
        if path is None:
            if vector_parts(vector)[0] == instance:
                raise WaveformError(f"{vector}: no such device in the macro's netlist")
            group = "other"
        else:
            group = groups[path]
        for index, value in enumerate(columns[vector]):
            summed[index] += value ** 2
            density[group][index] += (value * gain[index]) ** 2
        for part in parts:
            for index, value in enumerate(columns[part]):
                flicker[index] += (value * gain[index]) ** 2
    for index, output in enumerate(columns["onoise_spectrum"]):
        if abs(summed[index] / output ** 2 - 1) > SUM_TOLERANCE:
            raise WaveformError(f"device noise adds to {math.sqrt(summed[index]):.4g} V/rtHz at "
                                f"{frequency[index]:.4g} Hz against {output:.4g} in all")
    density["resistor"] = [value + extra_density for value in density["resistor"]]
    variance = {group: charge_variance(frequency, values, period) for group, values in density.items()}
    return variance, charge_variance(frequency, flicker, period)


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise WaveformError(f"{name}: {len(found)} values in the run log")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period-us", type=float, default=PERIOD * 1e6, help="period of the macro after trim")
    parser.add_argument("--macro", default=MACRO, help="subcircuit of the macro in the bench")
    args = parser.parse_args(argv)
    period = args.period_us * 1e-6
    if period <= 0:
        raise WaveformError(f"period {args.period_us} us is not positive")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ileg = figure(log, "ileg_na") * 1e-9
    rcheck = figure(log, "rcheck_mohm") * 1e6
    rref = figure(log, "rref_mohm") * 1e6

    check = read_table(os.path.join(folder, "jitter_rcheck.txt"))
    expected = math.sqrt(4 * BOLTZMANN * kelvin * rcheck)
    share = check["onoise_spectrum"][0] / expected
    print(f"resistor_noise_share = {share:.3f}")
    extra = 0.0
    if share < SILENT_SHARE:
        # The kit's behavioural body is silent, so the reference resistor's 4kT/R is added at the leg, 1:1.
        extra = 4 * BOLTZMANN * kelvin / rref
        print("jitter: res_xhigh_po is silent in .noise; 4kT/R of the reference resistor added")

    leg = read_table(os.path.join(folder, "jitter_leg.txt"))
    names = list(leg)
    jitter = period_jitter_pct(leg[names[0]], leg["inoise_spectrum"], ileg, extra, period)
    print("jitter: estimate from .noise at one operating point, not a periodic noise analysis")
    print(f"period_jitter_pct = {jitter:.5f}")

    # SPLIT BY SOURCE
    with open(os.path.join(folder, "run.sp")) as handle:
        bench = handle.read()
    with open(os.path.join(folder, "cells.spice")) as handle:
        cells = handle.read()
    instance, groups = bench_groups(bench.replace(".include cells.spice", ""), cells, args.macro)
    columns = read_sources(os.path.join(folder, "jitter_sources.txt"))
    same = len(columns["frequency"]) == len(leg[names[0]]) and all(
        abs(a - b) <= 1e-6 * abs(b) for a, b in zip(columns["frequency"], leg[names[0]])) and all(
        abs(a - b) <= 1e-4 * abs(b) for a, b in zip(columns["inoise_spectrum"], leg["inoise_spectrum"]))
    if not same:
        raise WaveformError("jitter_sources.txt and jitter_leg.txt are not the same noise run")
    variance, flicker = source_split(columns, groups, instance, extra, period)
    whole = charge_variance(leg[names[0]], [value ** 2 + extra for value in leg["inoise_spectrum"]], period)
    total = sum(variance.values())
    if abs(total / whole - 1) > SUM_TOLERANCE:
        raise WaveformError(f"the sources' variance is {total / whole:.4f} of the whole")
    print("jitter: shares of the period jitter squared by source, the bias being ft_iref, ft_trim and the ring's diode")
    shares = {group: 100 * value / total for group, value in variance.items()}
    print(f"bias_share_pct = {sum(shares[group] for group in BIAS):.2f}")
    for group in GROUPS:
        print(f"{group}_share_pct = {shares[group]:.2f}")
    print(f"flicker_share_pct = {100 * flicker / total:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, NetlistError, KeyError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
