#!/usr/bin/env python3
"""Trim search on the extracted macro: ft_trim_search in Icarus through d_cosim, in one ngspice run."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# Keep the source tree clean: every file goes to the run's folder.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).absolute().parent))
import char  # noqa: E402
import char_measure as measure  # noqa: E402
from icarus_bench import BenchError, compile_bench  # noqa: E402
from waveform import WaveformError, crossings, mean_period, read_table  # noqa: E402

ROOT = Path(__file__).absolute().parents[1]
SOURCES = [ROOT / "rtl" / "ft_trim_search.sv", ROOT / "tb" / "ft_trim_search_cosim.sv"]
TOP = "ft_trim_search_cosim"

# SEARCH SETTINGS
# foyertimer's: 4 MHz, 4 periods (2,000 counts) and 1 ms of settling at each code. foyertimer_32k
# runs with --macro foyertimer_32k --target-khz 32.768 --periods 16 (1,953 counts).
REF_MHZ = 4.0
START_US = 10.0
CENTRE_CODE = 28            # the reset code, untrimmed centre of the range


@dataclass(frozen=True)
class Settings:
    macro: str = "foyertimer"
    target_khz: float = 8.0
    periods: int = 4
    settle_us: float = 1000.0
    ref_mhz: float = REF_MHZ

    @property
    def target(self):
        return round(self.ref_mhz * 1e3 * self.periods / self.target_khz)

    @property
    def settle(self):
        """The settle input in ref_clk cycles."""
        return math.ceil(self.settle_us * self.ref_mhz)

    @property
    def period_us(self):
        return 1e3 / self.target_khz

    @property
    def after(self):
        """Oscillator periods simulated after done: the search's own settling, its count and two more."""
        return math.ceil(self.settle_us / self.period_us) + self.periods + 3

    @property
    def longest_us(self):
        """An upper bound on any period at any code or corner, for the window only."""
        return 2.0 * self.period_us


# TRACKING RE-TRIM
# One corner re-trims from two codes above the centre code that the full search finds there. It
# starts once the bias lines have settled at that code, as in a part that has been running.
TRACK_CORNER = "tt"
TRACK_START_CODE = 30
TRACK_START_US = 1500.0

# WINDOW
# An upper bound only: the run stops when the wrapper raises finish.
FULL_MEASUREMENTS = 8
RUN_TIMEOUT_S = 1800
ICARUS_TIMEOUT_S = 60

SHIM_REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$", re.M)
SETTINGS = re.compile(r"^search: ref_mhz = (\S+), periods = (\d+), settle = (\d+), target = (\d+), "
                      r"track = (\d), reset_code = (\d+)$", re.M)
TRIM_EVENT = re.compile(r"^search: trim (\S+) at (\S+) us$", re.M)
DONE_EVENT = re.compile(r"^search: done at (\S+) us, code (\S+), error (\S+)$", re.M)


class SearchError(Exception):
    pass


def say(text):
    sys.stderr.write("search_cosim: " + text.replace("=", ":") + "\n")
    sys.stderr.flush()


# LOG READING
def shim_reversals(text):
    """Each time the Icarus side was found ahead of ngspice, as the gap in ns, and the text without those lines."""
    gaps = [(float(ahead) - float(back)) * 1e9 for ahead, back in SHIM_REVERSAL.findall(text)]
    return gaps, SHIM_REVERSAL.sub("", text)


def search_events(text, expected):
    """Settings, code changes and the result that the wrapper printed, checked against those compiled in."""
    settings = SETTINGS.findall(text)
    if len(settings) != 1:
        raise SearchError(f"the search printed its settings {len(settings)} times, once expected")
    ref_mhz, periods, settle, target, track, reset_code = settings[0]
    printed = {"ref_mhz": float(ref_mhz), "periods": int(periods), "settle": int(settle),
               "target": int(target), "track": int(track), "reset_code": int(reset_code)}
    if printed != expected:
        raise SearchError(f"the search ran with {printed}, not {expected}")

    changes = []
    for code, moment in TRIM_EVENT.findall(text):
        if not code.isdigit():
            raise SearchError(f"trim went to '{code}'")
        changes.append((float(moment), int(code)))
    results = DONE_EVENT.findall(text)
    if len(results) != 1:
        raise SearchError(f"the search ended {len(results)} times, once expected")
    moment, code, error = results[0]
    if not code.isdigit() or not re.fullmatch(r"-?\d+", error):
        raise SearchError(f"unknown result: code '{code}', error '{error}'")
    return {"changes": changes, "done_us": float(moment), "code": int(code), "error": int(error)}


def largest_step(changes, after_us):
    """Largest code change on trim from after_us on, which ignores the reset's first value."""
    codes = [code for moment, code in changes if moment >= after_us]
    if len(codes) < 2:
        raise SearchError("the trim code never changed during the search")
    return max(abs(later - earlier) for earlier, later in zip(codes, codes[1:]))


# WAVEFORMS
def pin_code(table, vdd):
    """The code on the macro's trim pins at the end of the run; a pin between the rails is an error."""
    code = 0
    for bit in range(6):
        level = table[f"v(trim{bit})"][-1]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise SearchError(f"trim{bit} ends at {level:.3f} V, between the rails")
        code |= (level > vdd / 2) << bit
    return code


def single_edge(time, signal, vdd, rising, name):
    found = crossings(time, signal, vdd / 2, rising=rising)
    if len(found) != 1:
        raise SearchError(f"{name} {'rose' if rising else 'fell'} {len(found)} times, once expected")
    return found[0]


def search_figures(table, vdd, settle_us, periods):
    """Search time, code on the pins and the frequency after the search, from the run's waveforms.

    The frequency is taken as the search takes it: over periods periods from the first rising edge
    settle_us after done.
    """
    time = table["time"]
    busy_rise = single_edge(time, table["v(busy_a)"], vdd, True, "busy")
    busy_fall = single_edge(time, table["v(busy_a)"], vdd, False, "busy")
    done_rise = single_edge(time, table["v(done_a)"], vdd, True, "done")
    if not busy_rise < busy_fall or abs(done_rise - busy_fall) > 1e-9:
        raise SearchError(f"busy from {busy_rise * 1e6:.3f} to {busy_fall * 1e6:.3f} us, done at {done_rise * 1e6:.3f} us")
    edges = [edge for edge in crossings(time, table["v(clk)"], vdd / 2) if edge >= done_rise + settle_us * 1e-6]
    try:
        period = mean_period(edges, periods, skip=0)
    except WaveformError as error:
        raise SearchError(f"after the search: {error}") from None
    return {"search_ms": (busy_fall - busy_rise) * 1e3, "pin_code": pin_code(table, vdd), "freq_khz": 1e-3 / period}


# DECK
def deck(header, netlist, program, vdd, temp, factor, stop_us, macro="foyertimer"):
    bits = " ".join(f"t{bit}" for bit in range(6))
    pins = "\n".join(f"rtrim{bit} trim{bit}_drive trim{bit} 1k" for bit in range(6))
    drives = " ".join(f"trim{bit}_drive" for bit in range(6))
    start = char.START_STATE
    held = " ".join(f"v({char.node(name)})={vdd if level == 'vdd' else 0}" for name, level in start.items())
    return f"""trim search on the extracted macro, {vdd} V, {temp} C
.include {header}
.include {netlist}

{char.overrides(vdd, temp, factor)}
* SOLVER
* As in char: Gear, and an operating point by source stepping alone.
.options method=gear reltol=1e-4 gminsteps=0 noopiter

* MACRO AND LOAD
Vdd vsup 0 {vdd}
Rsupply vsup vdd 10
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk {macro}
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1

* SEARCH LOGIC
* osc_clk is taken after the load inverter. Its rising edges are clk's falling ones, one per period.
aosc [clk_load] [osc] osc_bridge
.model osc_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}
asearch [osc] [t5 t4 t3 t2 t1 t0 busy done finish] search
.model search d_cosim simulation="ivlng" sim_args=["{program}"]
atrim [{bits} busy done finish] [{drives} busy_a done_a finish_a] trim_bridge
.model trim_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
{pins}

* START STATE
* The bridges start low, so the operating point is solved at code 0 and the reset's code follows
* as a step at time zero.
.nodeset v(xdut.iref)={char.IREF_NODESET}
.ic {held}

.control
set num_threads=1
save v(clk) v(busy_a) v(done_a) v(finish_a) {" ".join(f"v(trim{bit})" for bit in range(6))}
stop when v(finish_a) > {vdd / 2}
tran 100n {stop_us:.1f}u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata search.txt v(clk) v(busy_a) v(done_a) v(finish_a) {" ".join(f"v(trim{bit})" for bit in range(6))}
print @rcheck_xhigh[resistance] @rcheck_vdd[resistance]
.endc
.end
"""


# RUNS
def compile_search(folder, parameters):
    return compile_bench(ROOT, SOURCES, TOP, folder / "search.vvp", folder / "search_compile.log", ICARUS_TIMEOUT_S,
                         parameters)


def run_search(folder, environment, settings, name, track, reset_code, start_us, measurements):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp, res = environment["vdd"], environment["temp"], environment["res"]
    parameters = {"REF_MHZ": settings.ref_mhz, "PERIODS": settings.periods, "SETTLE": settings.settle,
                  "TARGET": settings.target, "TRACK": int(track), "RESET_CODE": reset_code, "START_US": start_us,
                  "AFTER": settings.after}
    program = compile_search(folder, parameters)
    stop_us = (start_us + measurements * (settings.settle_us + (settings.periods + 1) * settings.longest_us)
               + (settings.after + 2) * settings.longest_us)
    path = folder / "search.sp"
    path.write_text(deck(environment["header"], environment["netlist"], program, vdd, temp,
                         measure.xhigh_tc(temp, res), stop_us, settings.macro))
    log = folder / "search.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SearchError(f"{name} ran past {RUN_TIMEOUT_S} s; see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SearchError(f"ngspice exited with {done.returncode} in {name}; see {log}")

    # The Icarus side runs ahead when ngspice takes back a rejected step. The shim says so and
    # goes on, and an osc_clk edge then reaches the logic late by at most that gap.
    gaps, rest = shim_reversals(text)
    if failure := char.LOG_FAILURES.search(rest):
        line = rest[rest.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise SearchError(f"{name}: '{line[:160]}'; see {log}")
    try:
        char.check_conditions(name, text, vdd, temp, res)
    except char.CharError as error:
        raise SearchError(f"{error}; see {log}") from None

    expected = {"ref_mhz": settings.ref_mhz, "periods": settings.periods, "settle": settings.settle,
                "target": settings.target, "track": int(track), "reset_code": reset_code}
    events = search_events(text, expected)
    try:
        table = read_table(folder / "search.txt")
    except WaveformError as error:
        raise SearchError(f"{name}: {error}") from None
    if table["v(finish_a)"][-1] < vdd / 2:
        raise SearchError(f"{name} ended at {table['time'][-1] * 1e3:.3f} ms before the search had finished")
    figures = search_figures(table, vdd, settings.settle_us, settings.periods)
    if figures["pin_code"] != events["code"]:
        raise SearchError(f"{name}: the logic ended on code {events['code']}, the pins show {figures['pin_code']}")
    figures.update(code=events["code"], count_error=events["error"],
                   step_max=largest_step(events["changes"], start_us),
                   reversals=len(gaps), reversal_max_ns=max(gaps, default=0.0))
    say(f"{name}: code {figures['code']} after {figures['search_ms']:.3f} ms, {figures['freq_khz']:.4f} kHz, "
        f"{len(gaps)} shim reversals")
    return figures


def read_environment(environment):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES") if not environment.get(name)]
    if missing:
        raise SearchError("environment lacks " + ", ".join(missing))
    found = {"header": Path(environment["SIGNOFF_HEADER"]).absolute(),
             "netlist": Path(environment["SIGNOFF_NETLIST"]).absolute(),
             "folder": Path(environment["SIGNOFF_DIR"]).absolute(),
             "corner": environment["SIGNOFF_CORNER"], "res": environment["SIGNOFF_RES"]}
    try:
        found["vdd"] = float(environment["SIGNOFF_VDD"])
        found["temp"] = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise SearchError(f"corner conditions: {error}") from None
    for path in (found["header"], found["netlist"], *SOURCES):
        if not path.is_file():
            raise SearchError(f"missing file {path}")
    if not found["folder"].is_dir():
        raise SearchError(f"missing run folder {found['folder']}")
    try:
        char.check_cell_library(found["header"], environment)
    except char.CharError as error:
        raise SearchError(str(error)) from None
    return found


def read_settings(arguments=None):
    parser = argparse.ArgumentParser(description="Trim search on the extracted macro through d_cosim.")
    parser.add_argument("--macro", default=Settings.macro, help="cell name of the macro")
    parser.add_argument("--target-khz", type=float, default=Settings.target_khz)
    parser.add_argument("--periods", type=int, default=Settings.periods, help="oscillator periods in one count")
    parser.add_argument("--settle-us", type=float, default=Settings.settle_us, help="settling at each code")
    parser.add_argument("--no-track", action="store_true", help="full search alone, no tracking re-trim at tt")
    options = parser.parse_args(arguments)
    settings = Settings(options.macro, options.target_khz, options.periods, options.settle_us)
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", settings.macro, re.I):
        raise SearchError(f"'{settings.macro}' is not a cell name")
    if not (1.0 <= settings.target_khz <= 100.0 and 1 <= settings.periods <= 64
            and 0 <= settings.settle < 2 ** 16 and 0 < settings.target < 2 ** 20):
        raise SearchError(f"settings out of range: {settings}")
    return settings, not options.no_track


def main(arguments=None):
    started = time.monotonic()
    try:
        settings, tracking = read_settings(arguments)
        environment = read_environment(os.environ)
        runs = {"full": (False, CENTRE_CODE, START_US, FULL_MEASUREMENTS)}
        if tracking and environment["corner"] == TRACK_CORNER:
            runs["track"] = (True, TRACK_START_CODE, TRACK_START_US, abs(TRACK_START_CODE - CENTRE_CODE) + 4)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
            futures = {name: pool.submit(run_search, environment["folder"], environment, settings, name, *run)
                       for name, run in runs.items()}
            results = {name: future.result() for name, future in futures.items()}
    except (SearchError, BenchError, char.CharError, measure.MeasureError) as error:
        say(f"failed: {error}")
        return 1

    full = results["full"]
    print(f"ref_mhz = {settings.ref_mhz:g}")
    print(f"periods = {settings.periods}")
    print(f"settle = {settings.settle}")
    print(f"target = {settings.target}")
    print(f"code = {full['code']}")
    print(f"freq_khz = {full['freq_khz']:.6g}")
    print(f"search_ms = {full['search_ms']:.6g}")
    print(f"count_error = {full['count_error']}")
    if "track" in results:
        track = results["track"]
        print(f"track_start_code = {TRACK_START_CODE}")
        print(f"track_code = {track['code']}")
        print(f"track_freq_khz = {track['freq_khz']:.6g}")
        print(f"track_ms = {track['search_ms']:.6g}")
        print(f"track_step_max = {track['step_max']}")
    print(f"shim_reversals = {sum(result['reversals'] for result in results.values())}")
    print(f"shim_reversal_max_ns = {max(result['reversal_max_ns'] for result in results.values()):.4g}")
    say(f"{time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
