from waveform import WaveformError, crossings, read_table

# res_xhigh_po sheet resistance by corner (ohm/sq)
SHEET_RESISTANCE = {"typ": 2000.0, "nom": 2000.0, "high": 2300.0, "low": 1700.0}
TC2 = 2.7e-6
TNOM = 25.0


MeasureError = WaveformError


# RESISTOR TEMPERATURE FACTOR
# ngspice drops the card's coefficients, so the cell's length is scaled by this factor instead.
def xhigh_tc(temp, res):
    if res not in SHEET_RESISTANCE:
        raise MeasureError(f"unknown resistor corner '{res}'")
    tc1 = -1.47e-3 - 5e-7 * SHEET_RESISTANCE[res]
    delta = temp - TNOM
    return 1.0 + tc1 * delta + TC2 * delta * delta


# WAVEFORM
def read_waveform(path):
    """Time and one signal from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    table = read_table(path)
    names = list(table)
    if len(names) != 2 or names[0] != "time":
        raise MeasureError(f"{path} does not start with a 'time signal' header")
    return table["time"], table[names[1]]


def rising_crossings(times, values, level):
    return crossings(times, values, level, rising=True)


def mean_period(times, values, level, periods=2):
    """Mean of the whole periods from the first rising edge on; fewer than periods of them is an error."""
    edges = rising_crossings(times, values, level)
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges, {periods + 1} needed")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# WORST CASES
def supply_slope_pct_per_v(frequency, supplies, nominal_vdd, temperatures):
    """Largest relative slope of f over either half of the supply range, at any temperature.

    frequency maps (vdd, temp) to f; supplies holds the low, nominal and high supply.
    """
    low, middle, high = supplies
    if middle != nominal_vdd:
        raise MeasureError("the middle supply must be the nominal one")
    worst = None
    for temp in temperatures:
        reference = frequency[(middle, temp)]
        for first, second in ((low, middle), (middle, high)):
            slope = 100.0 * (frequency[(second, temp)] - frequency[(first, temp)]) / (reference * (second - first))
            if worst is None or abs(slope) > worst:
                worst = abs(slope)
    return worst


def temp_dev_pct(frequency, reference_point):
    """Largest |f / f(reference) - 1| in percent over every point."""
    reference = frequency[reference_point]
    return max(100.0 * abs(value / reference - 1.0) for value in frequency.values())


# TRIM REACH
def reach_low_pct(frequency_code0, target):
    return 100.0 * (target - frequency_code0) / target


def reach_high_pct(frequency_code63, target):
    return 100.0 * (frequency_code63 - target) / target


# MODEL SLOPES
# Relative to the period at the nominal point of the same code, as ft_osc_model takes them.
def supply_per_v(period, low_vdd, high_vdd, nominal):
    """(T(high) - T(low)) / (high - low) / T(nominal); period maps (vdd, temp) to T."""
    vdd, temp = nominal
    if high_vdd <= low_vdd:
        raise MeasureError("the high supply must lie above the low one")
    return (period[(high_vdd, temp)] - period[(low_vdd, temp)]) / ((high_vdd - low_vdd) * period[nominal])


def temp_per_k(period, other_temp, nominal):
    """(T(other) / T(nominal) - 1) / (other - nominal temperature), at the nominal supply."""
    vdd, temp = nominal
    if other_temp == temp:
        raise MeasureError("a temperature slope needs a second temperature")
    return (period[(vdd, other_temp)] / period[nominal] - 1.0) / (other_temp - temp)


# MODEL ERROR
def error_pct(model_us, transistor_us):
    """Signed error of the model's period, positive where the model runs long."""
    if not transistor_us > 0.0 or not model_us > 0.0:
        raise MeasureError(f"periods must be positive: model {model_us}, transistors {transistor_us}")
    return 100.0 * (model_us / transistor_us - 1.0)


def largest_error_pct(errors):
    """Largest magnitude of a list of signed errors; an empty list is an error."""
    if not errors:
        raise MeasureError("no model point to judge")
    return max(abs(value) for value in errors)
