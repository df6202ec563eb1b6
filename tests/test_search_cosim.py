import pytest

import search_cosim
from search_cosim import (Settings, SearchError, largest_step, pin_code, read_settings, search_events, search_figures,
                          shim_reversals)
from signals import square

SETTINGS = {"ref_mhz": 4.0, "periods": 4, "settle": 4000, "target": 2000, "track": 0, "reset_code": 28}
LOG = """Initial Transient Solution
search: ref_mhz = 4.000, periods = 4, settle = 4000, target = 2000, track = 0, reset_code = 28
search: trim 28 at 0.000 us
search: trim 32 at 10.625 us
Error: time reversal (0.001418875->0.001418800556) in Icarus Shim VPI!
search: trim 16 at 1418.875 us
search: trim 24 at 3086.125 us
Error: time reversal (0.003086125->0.003086118757) in Icarus Shim VPI!
search: trim 29 at 10612.375 us
search: done at 12100.625 us, code 28, error -6
search: trim 28 at 12100.625 us
"""


# LOG
def test_reversals_are_gaps_in_ns_and_leave_the_log():
    gaps, rest = shim_reversals(LOG)
    assert gaps == pytest.approx([74.444, 6.243], abs=1e-3)
    assert "time reversal" not in rest
    assert "search: trim 16 at 1418.875 us" in rest


def test_events_of_a_known_log():
    events = search_events(LOG, SETTINGS)
    assert events["changes"][:3] == [(0.0, 28), (10.625, 32), (1418.875, 16)]
    assert (events["done_us"], events["code"], events["error"]) == (12100.625, 28, -6)


@pytest.mark.parametrize("change", [
    ("search: ref_mhz = 4.000, periods = 4, settle = 4000, target = 2000, track = 0, reset_code = 28\n", ""),
    ("settle = 4000", "settle = 40"),
    ("target = 2000", "target = 2100"),
    ("search: done at 12100.625 us, code 28, error -6\n", ""),
    ("search: trim 28 at 0.000 us\n", "search: trim 28 at 0.000 us\nsearch: done at 1.0 us, code 28, error 0\n"),
    ("code 28, error -6", "code x, error -6"),
    ("trim 16 at", "trim xx at"),
])
def test_missing_or_garbled_log_fails(change):
    with pytest.raises(SearchError):
        search_events(LOG.replace(*change), SETTINGS)


def test_largest_step_after_the_start():
    changes = [(0.0, 28), (10.0, 30), (20.0, 29), (30.0, 28), (40.0, 27), (50.0, 28)]
    assert largest_step(changes, 5.0) == 1
    assert largest_step(changes + [(60.0, 31)], 5.0) == 3
    assert largest_step([(0.0, 28), (10.0, 31), (20.0, 30)], 5.0) == 1
    assert largest_step([(0.0, 28), (10.0, 31), (20.0, 32), (30.0, 29)], 5.0) == 3
    with pytest.raises(SearchError):
        largest_step([(0.0, 28), (10.0, 30)], 5.0)


# WAVEFORMS
def pins(code, length, vdd=1.8):
    return {f"v(trim{bit})": [vdd * (code >> bit & 1)] * length for bit in range(6)}


def test_pin_code_reads_bit_order():
    assert pin_code(pins(37, 3), 1.8) == 37
    assert pin_code(pins(2, 3), 1.8) == 2
    table = pins(37, 3)
    table["v(trim3)"][-1] = 0.9
    with pytest.raises(SearchError):
        pin_code(table, 1.8)


def search_table(after_period, vdd=1.8, period=125e-6, busy_from=10e-6, busy_to=3e-3, stop=6e-3):
    """clk at period until the search ends, then 8 periods of 100 us and after_period from there."""
    step = 0.5e-6
    time = [index * step for index in range(int(stop / step) + 1)]
    edges, moment = [], 0.0
    while moment < busy_to:
        edges.append(moment)
        moment += period
    moment = busy_to + 1e-6
    for index in range(40):
        edges.append(moment)
        moment += 100e-6 if index < 8 else after_period
    clk, position = [], 0
    for moment in time:
        while position + 1 < len(edges) and edges[position + 1] <= moment:
            position += 1
        clk.append(vdd if moment - edges[position] < 20e-6 else 0.0)
    busy = [vdd if busy_from <= moment < busy_to else 0.0 for moment in time]
    done = [vdd if moment >= busy_to else 0.0 for moment in time]
    return {"time": time, "v(clk)": clk, "v(busy_a)": busy, "v(done_a)": done, **pins(28, len(time))}


def test_frequency_after_settling_and_search_time():
    figures = search_figures(search_table(125e-6), 1.8, 1000.0, 4)
    assert figures["freq_khz"] == pytest.approx(8.0, rel=2e-3)
    assert figures["search_ms"] == pytest.approx(2.99, abs=2e-3)
    assert figures["pin_code"] == 28
    assert search_figures(search_table(250e-6), 1.8, 1000.0, 4)["freq_khz"] == pytest.approx(4.0, rel=2e-3)


# The first 800 us after done run at 100 us, so a shorter settling takes some of them in.
def test_frequency_is_taken_after_the_settling_time():
    table = search_table(125e-6)
    assert search_figures(table, 1.8, 500.0, 4)["freq_khz"] == pytest.approx(1e3 / 106.25, rel=2e-3)
    assert search_figures(table, 1.8, 0.0, 4)["freq_khz"] == pytest.approx(10.0, rel=2e-3)
    assert search_figures(table, 1.8, 1000.0, 8)["freq_khz"] == pytest.approx(8.0, rel=2e-3)


def test_busy_that_never_falls_fails():
    table = search_table(125e-6)
    table["v(busy_a)"] = [1.8 if moment >= 10e-6 else 0.0 for moment in table["time"]]
    with pytest.raises(SearchError):
        search_figures(table, 1.8, 1000.0, 4)


def test_too_few_periods_after_the_search_fails():
    table = search_table(125e-6, stop=4.4e-3)
    with pytest.raises(SearchError):
        search_figures(table, 1.8, 1000.0, 4)
    assert search_figures(table, 1.8, 1000.0, 2)["freq_khz"] == pytest.approx(8.0, rel=2e-3)


# SETTINGS
def test_settings_of_either_macro():
    eight, tracking = read_settings([])
    assert (eight.macro, eight.target, eight.settle, eight.periods) == ("foyertimer", 2000, 4000, 4)
    assert eight.after == 8 + 4 + 3
    assert tracking
    variant, tracking = read_settings(["--macro", "foyertimer_32k", "--target-khz", "32.768", "--periods", "16",
                                       "--no-track"])
    assert (variant.macro, variant.target, variant.settle, variant.periods) == ("foyertimer_32k", 1953, 4000, 16)
    assert variant.after == 33 + 16 + 3
    assert not tracking
    assert read_settings(["--settle-us", "500"])[0].settle == 2000


@pytest.mark.parametrize("arguments", [["--macro", "foyer timer"], ["--periods", "0"], ["--target-khz", "0"],
                                       ["--settle-us", "20000"]])
def test_settings_out_of_range_fail(arguments):
    with pytest.raises(SearchError):
        read_settings(arguments)


# DECK
def test_deck_thresholds_follow_the_supply(tmp_path):
    text = search_cosim.deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.vvp", 1.62, 0, 1.067, 20000)
    assert "adc_bridge in_low=0.81 in_high=0.81" in text
    assert "dac_bridge out_low=0 out_high=1.62" in text
    assert "stop when v(finish_a) > 0.81" in text
    assert "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer\n" in text
    assert text.count(" 1k\n") == 6
    variant = search_cosim.deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.vvp", 1.8, 27, 0.995, 8000,
                                "foyertimer_32k")
    assert "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer_32k\n" in variant
