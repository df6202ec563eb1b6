import json
import math

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (0, 27, 70)
RATIO_BASE = 0.70
RATIO_STEP = 0.01


class SheetError(Exception):
    pass


def ratio(code):
    return RATIO_BASE + RATIO_STEP * code


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SheetError(f"{what} is not a positive number: {value!r}")
    return float(value)


def corner_paths(arguments):
    """CORNER=PATH arguments as an ordered mapping; a corner given twice is an error."""
    paths = {}
    for argument in arguments:
        corner, separator, path = argument.partition("=")
        if not separator or not corner or not path:
            raise SheetError(f"'{argument}' is not CORNER=PATH")
        if corner in paths:
            raise SheetError(f"corner {corner} is given twice")
        paths[corner] = path
    if not paths:
        raise SheetError("no CORNER=PATH given")
    return paths


def read_char(path):
    """The chosen code, the second fit and every period of one char.json."""
    try:
        with open(path) as stream:
            record = json.load(stream)
    except (OSError, ValueError) as error:
        raise SheetError(f"cannot read {path}: {error}") from error
    try:
        figures = record["figures"]
        code = figures["trim_code"]
        fit = {"t0_us": record["second_fit"]["t0_us"], "k_us": record["second_fit"]["k_us"]}
        rows = record["periods_us"]
    except (KeyError, TypeError) as error:
        raise SheetError(f"{path} lacks {error}") from error
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 63:
        raise SheetError(f"{path}: trim_code {code!r} is not a code")
    if not isinstance(fit["t0_us"], (int, float)) or not math.isfinite(fit["t0_us"]):
        raise SheetError(f"{path}: t0_us {fit['t0_us']!r} is not a number")
    fit["k_us"] = positive(fit["k_us"], f"{path}: k_us")
    periods = {}
    for row in rows:
        try:
            key = (row["code"], round(float(row["vdd"]), 3), round(float(row["temp"]), 3))
            value = positive(row["period_us"], f"{path}: period at {key}")
        except (KeyError, TypeError, ValueError) as error:
            raise SheetError(f"{path}: garbled period row {row!r}") from error
        if key in periods:
            raise SheetError(f"{path}: two periods at {key}")
        periods[key] = value
    return {"code": code, "t0_us": float(fit["t0_us"]), "k_us": fit["k_us"], "periods_us": periods}


def spread_khz(record, path="char.json"):
    """Frequency at the chosen code at every supply and temperature, by (vdd, temp)."""
    found = {}
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            key = (record["code"], round(vdd, 3), round(float(temp), 3))
            if key not in record["periods_us"]:
                raise SheetError(f"{path}: no period at code {key[0]}, {vdd} V, {temp} C")
            found[(vdd, temp)] = 1000.0 / record["periods_us"][key]
    return found
