#!/usr/bin/env python3
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
import traceback
from pathlib import Path

# Keep the source tree clean: every file goes to the run's folder.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).absolute().parent))
import char_measure as measure  # noqa: E402

ROOT = Path(__file__).absolute().parents[1]
TOP_NETLIST = ROOT / "spice" / "foyertimer.spice"
FIT_SOURCES = [ROOT / "model" / "ft_trim_fit.sv", ROOT / "model" / "ft_trim_fit_run.sv"]
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (0, 27, 70)
LEAK_VDD, LEAK_TEMP = 1.98, 70
TARGET_KHZ = 8.0
CODES = (0, 63)

# TRANSIENT WINDOW
# Before any period is known, the window assumes 8 kHz at code 28 and a period up to 1.6 times longer.
MEASURED_PERIODS = 2
FIRST_GUESS_US = 125.0 * 0.98
FIRST_MARGIN = 1.6
FIT_MARGIN = 1.15           # c -/+ 4 against the first fit
SPREAD_MARGIN = 1.25        # supply and temperature against 1.8 V, 27 C
STEPS_PER_PERIOD = 1250      # 0.1 us at 8 kHz; 0.2 us scatters the period by 0.3 %
RUN_TIMEOUT_S = 1200

# START STATE
# Stage 0 on, stage 1 in reset, stage 2 charging from zero. q0 is a port of ft_ring, so ngspice
# names that node after the foyertimer net it connects to (xdut.q0), not xdut.xring.q0.
START_STATE = {"n0": "vdd", "q0": "0", "qb0": "vdd",
               "n1": "0", "q1": "vdd", "qb1": "0",
               "n2": "0", "q2": "vdd", "qb2": "0"}

# LEAKAGE PROBES
# Devices are reached by their schematic instance paths. An extracted netlist renumbers its
# devices, so these names exist only in a schematic run, and a missing one fails the run.
IREF_NODESET = 0.45
MIN_LEG_CURRENT = 1e-9      # far below the 10 nA budget, so only a dead reference trips it

LEAK_DEVICE = "@m.xdut.xring.xmpt2.msky130_fd_pr__pfet_01v8[id]"
LEG_DEVICE = "@m.xdut.xring.xmnr1.msky130_fd_pr__nfet_01v8[id]"

LOG_FAILURES = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"non-existent node|Transient op started|could not be simulated|^Too (few|many) parameters for subcircuit",
    re.M)


SAY_LOCK = threading.Lock()


class CharError(Exception):
    pass


def say(text):
    # stdout carries figures only, and signoff reads 'name = value' on either stream.
    with SAY_LOCK:
        sys.stderr.write("char: " + text.replace("=", ":") + "\n")
        sys.stderr.flush()


def ratio(code):
    # sizes the transient windows only; the fit and the code choice are in ft_trim_fit
    return 0.70 + 0.01 * code


def node(name):
    return "xdut.q0" if name == "q0" else f"xdut.xring.{name}"


# CORNER OVERRIDES
def overrides(vdd, temp, factor):
    """Deck lines that set the point over the header's, and the check resistors that read it back."""
    return f"""* CORNER OVERRIDES
* A later .temp or .param wins over the header's. .option temp does not override .temp.
.temp {temp}
.param vdd={vdd}
.param xhigh_tc={factor:.6f}
Rcheck_xhigh check_xhigh 0 {{xhigh_tc}}
Rcheck_vdd check_vdd 0 {{vdd}}
"""


def check_conditions(name, text, vdd, temp, res):
    """Fails unless the log shows the run at temp, with vdd and the xhigh_tc of temp and res in force."""
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temps or any(abs(value - temp) > 1e-6 for value in temps):
        raise CharError(f"{name} ran at {sorted(temps)} C, not {temp} C")
    expected = {"xhigh_tc": measure.xhigh_tc(temp, res), "vdd": vdd}
    for parameter, value in expected.items():
        device = "rcheck_" + parameter.split("_")[0]
        found = re.search(rf"^@{device}\[resistance\]\s*=\s*(\S+)", text, re.M | re.I)
        if not found or abs(float(found[1]) - value) > 1e-5 * value:
            raise CharError(f"{name} did not take {parameter} {value:.6g}")


# DECKS
class Bench:
    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_RES")
                   if not environment.get(name)]
        if missing:
            raise CharError("environment lacks " + ", ".join(missing))
        self.header = Path(environment["SIGNOFF_HEADER"]).absolute()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).absolute()
        self.folder = Path(environment["SIGNOFF_DIR"]).absolute()
        self.res = environment["SIGNOFF_RES"]
        measure.xhigh_tc(NOMINAL_TEMP, self.res)
        for path in (self.header, self.netlist, TOP_NETLIST, CELL_LIBRARY, *FIT_SOURCES):
            if not path.is_file():
                raise CharError(f"missing file {path}")
        if not self.folder.is_dir():
            raise CharError(f"missing run folder {self.folder}")
        jobs = environment.get("CHAR_JOBS", "3")
        if not jobs.isdigit() or int(jobs) < 1:
            raise CharError(f"CHAR_JOBS must be a positive count, not '{jobs}'")
        self.jobs = int(jobs)
        self.periods = {}

    def preamble(self, title, code, vdd, temp):
        factor = measure.xhigh_tc(temp, self.res)
        trims = "\n".join(f"Rtrim{bit} trim{bit} {'vdd' if code >> bit & 1 else '0'} 1k" for bit in range(6))
        return f"""{title}
.include {self.header}
.include {self.netlist}
.include {TOP_NETLIST}
.include {CELL_LIBRARY}

{overrides(vdd, temp, factor)}
* SOLVER
* Trapezoidal integration rings on the held trigger nodes and moves the trip by microseconds,
* so these runs use Gear. A tighter reltol keeps the period repeatable to about 0.02 %.
.options method=gear reltol=1e-4

* SUPPLY, TRIM AND LOAD
Vdd vsup 0 {vdd}
Rsupply vsup vdd 10
{trims}
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk foyertimer
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
"""

    def start_state(self, vdd, skip=()):
        values = {"vdd": f"{vdd}", "0": "0"}
        held = " ".join(f"v({node(name)})={values[level]}" for name, level in START_STATE.items() if name not in skip)
        # The self-biased reference also has a zero-current solution, which the operating point
        # can find, so iref is nodeset inside its working range to steer it to the live one.
        return f".nodeset v(xdut.iref)={IREF_NODESET}\n.ic {held}"

    def period_deck(self, name, code, vdd, temp, window_us, step_us):
        return self.preamble(f"char period, code {code}, {vdd} V, {temp} C", code, vdd, temp) + f"""
{self.start_state(vdd)}

.control
set num_threads=1
save v(clk)
tran {step_us:.4g}u {window_us:.4g}u 0 {step_us:.4g}u
set wr_singlescale
set wr_vecnames
wrdata {self.folder / (name + '.clk')} v(clk)
print @rcheck_xhigh[resistance] @rcheck_vdd[resistance]
.endc
.end
"""

    def leak_deck(self, name, code, vdd, temp):
        # n1 is left out of .ic, because a node held by .ic takes the leg current from xmnr1.
        # The op command ignores .ic, so the currents are read at the first point of a 2 ns transient.
        return self.preamble(f"char leakage, code {code}, {vdd} V, {temp} C", code, vdd, temp) + f"""
{self.start_state(vdd, skip=("n1",))}
.nodeset v({node('n1')})=0

.control
set num_threads=1
save {LEAK_DEVICE} {LEG_DEVICE}
tran 1n 2n
print {LEAK_DEVICE}[0] {LEG_DEVICE}[0]
print @rcheck_xhigh[resistance] @rcheck_vdd[resistance]
.endc
.end
"""

    # RUNS
    def simulate(self, name, deck, vdd, temp):
        path = self.folder / (name + ".sp")
        log = self.folder / (name + ".log")
        path.write_text(deck)
        with open(log, "w") as stream:
            try:
                done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=stream,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=RUN_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise CharError(f"{name} ran past {RUN_TIMEOUT_S} s; see {log}") from None
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise CharError(f"ngspice exited with {done.returncode} in {name}; see {log}")
        if failure := LOG_FAILURES.search(text):
            line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
            raise CharError(f"{name}: '{line[:160]}'; see {log}")
        try:
            check_conditions(name, text, vdd, temp, self.res)
        except CharError as error:
            raise CharError(f"{error}; see {log}") from None
        return text

    def period(self, code, vdd, temp, estimate_us):
        key = (code, vdd, temp)
        if key not in self.periods:
            name = f"period_c{code}_{vdd:.2f}v_{temp}c".replace(".", "p")
            window = (MEASURED_PERIODS + 1.3) * estimate_us
            step = estimate_us / STEPS_PER_PERIOD
            self.simulate(name, self.period_deck(name, code, vdd, temp, window, step), vdd, temp)
            times, values = measure.read_waveform(self.folder / (name + ".clk"))
            try:
                seconds = measure.mean_period(times, values, vdd / 2, MEASURED_PERIODS)
            except measure.MeasureError as error:
                raise CharError(f"{name}: {error} in a {window:.0f} us window") from None
            self.periods[key] = seconds * 1e6
            say(f"code {code} at {vdd} V {temp} C: period {self.periods[key]:.4f} us")
        return self.periods[key]

    def periods_at(self, points):
        """Periods for a list of (code, vdd, temp, estimate_us), up to self.jobs at once."""
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            futures = [pool.submit(self.period, *point) for point in points]
            return [future.result() for future in futures]

    def leak_pct(self, code):
        name = f"leak_c{code}"
        text = self.simulate(name, self.leak_deck(name, code, LEAK_VDD, LEAK_TEMP), LEAK_VDD, LEAK_TEMP)
        currents = []
        for device in (LEAK_DEVICE, LEG_DEVICE):
            pattern = re.escape(device) + r"\[0\]\s*=\s*(\S+)"
            found = re.search(pattern, text, re.I)
            if not found:
                raise CharError(f"{device} not found in {name} (a schematic netlist is needed)")
            currents.append(abs(float(found[1])))
        if currents[1] < MIN_LEG_CURRENT:
            raise CharError(f"{LEG_DEVICE} carries only {currents[1]:.3g} A in {name}, so the reference is off")
        say(f"leakage {currents[0]:.4g} A against leg {currents[1]:.4g} A")
        return 100.0 * currents[0] / currents[1]

    # FIT
    def compile_fit(self):
        self.fit_program = self.folder / "ft_trim_fit.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.fit_program), *map(str, FIT_SOURCES)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise CharError("iverilog failed: " + (done.stderr or done.stdout).strip()[:300])

    def fit(self, code_a, period_a, code_b, period_b):
        return run_fit(self.fit_program, code_a, period_a, code_b, period_b, self.folder)


def run_fit(program, code_a, period_a, code_b, period_b, folder):
    arguments = [f"+code_a={code_a}", f"+period_a_us={period_a!r}", f"+code_b={code_b}", f"+period_b_us={period_b!r}"]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True,
                          cwd=folder, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (Path(folder) / f"fit_c{code_a}_c{code_b}.log").write_text(" ".join(arguments) + "\n" + output)
    if done.returncode != 0:
        raise CharError(f"the trim fit failed: {output.strip().splitlines()[0] if output.strip() else 'no output'}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    try:
        return {"t0_us": float(found["t0_us"]), "k_us": float(found["k_us"]), "code": int(found["code"]),
                "refit_low": int(found["refit_low"]), "refit_high": int(found["refit_high"])}
    except (KeyError, ValueError):
        raise CharError("the trim fit printed no complete result") from None


def characterise(bench):
    bench.compile_fit()
    target_us = 1000.0 / TARGET_KHZ
    nominal = (NOMINAL_VDD, NOMINAL_TEMP)

    # END CODES AND FIRST FIT
    ends = bench.periods_at([(code, *nominal, FIRST_GUESS_US / ratio(code) * FIRST_MARGIN) for code in CODES])
    first = bench.fit(CODES[0], ends[0], CODES[1], ends[1])
    say(f"first fit: T0 {first['t0_us']:.4f} us, K {first['k_us']:.4f} us, code {first['code']}")

    # SECOND FIT
    low, high = first["refit_low"], first["refit_high"]
    estimate = [(first["t0_us"] + first["k_us"] / ratio(code)) * FIT_MARGIN for code in (low, high)]
    refit = bench.periods_at([(low, *nominal, estimate[0]), (high, *nominal, estimate[1])])
    second = bench.fit(low, refit[0], high, refit[1])
    code = second["code"]
    say(f"second fit: T0 {second['t0_us']:.4f} us, K {second['k_us']:.4f} us, code {code}")

    # SUPPLY AND TEMPERATURE AT THE CHOSEN CODE
    estimate = (second["t0_us"] + second["k_us"] / ratio(code)) * SPREAD_MARGIN
    points = [(code, vdd, temp, estimate) for temp in TEMPERATURES for vdd in SUPPLIES]
    with concurrent.futures.ThreadPoolExecutor(bench.jobs) as pool:
        leak = pool.submit(bench.leak_pct, code)
        futures = [pool.submit(bench.period, *point) for point in points]
        spread = [future.result() for future in futures]
        leak_pct = leak.result()
    frequency = {(vdd, temp): 1000.0 / period for (_, vdd, temp, _), period in zip(points, spread)}

    figures = {
        "freq_khz": frequency[nominal],
        "trim_code": code,
        "supply_pct_per_v": measure.supply_slope_pct_per_v(frequency, SUPPLIES, NOMINAL_VDD, TEMPERATURES),
        "temp_dev_pct": measure.temp_dev_pct(frequency, nominal),
        "reach_low_pct": measure.reach_low_pct(1000.0 / ends[0], TARGET_KHZ),
        "reach_high_pct": measure.reach_high_pct(1000.0 / ends[1], TARGET_KHZ),
        "leak_pct": leak_pct,
    }
    for fit_code, period in sorted({CODES[0]: ends[0], CODES[1]: ends[1], low: refit[0], high: refit[1]}.items()):
        figures[f"period_code{fit_code}_us"] = period
    figures["period_trim_us"] = 1000.0 / frequency[nominal]
    figures["t0_us"] = second["t0_us"]
    figures["k_us"] = second["k_us"]

    record = {"figures": figures, "first_fit": first, "second_fit": second, "target_us": target_us,
              "periods_us": [{"code": key[0], "vdd": key[1], "temp": key[2], "period_us": value}
                             for key, value in sorted(bench.periods.items())]}
    (bench.folder / "char.json").write_text(json.dumps(record, indent=2) + "\n")
    return figures


def main():
    started = time.monotonic()
    try:
        bench = Bench(os.environ)
        figures = characterise(bench)
    except (CharError, measure.MeasureError) as error:
        say(f"failed: {error}")
        return 1
    except Exception as error:  # a traceback would put 'name = value' lines on the log
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
        (folder / "char_traceback.txt").write_text(traceback.format_exc())
        say(f"failed: {type(error).__name__} {error}; traceback in {folder / 'char_traceback.txt'}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{usage.ru_utime + usage.ru_stime:.1f} s CPU in simulators, {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
