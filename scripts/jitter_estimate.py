"""Period jitter estimated from the noise current into a charging trigger node."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
PERIOD = 125e-6                 # 8 kHz after trim
SILENT_SHARE = 0.5              # a resistor below half its 4kT/R is taken as silent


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


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise WaveformError(f"{name}: {len(found)} values in the run log")
    return float(found[0])


def main():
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
    jitter = period_jitter_pct(leg[names[0]], leg["inoise_spectrum"], ileg, extra)
    print("jitter: estimate from .noise at one operating point, not a periodic noise analysis")
    print(f"period_jitter_pct = {jitter:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
