#!/usr/bin/env python3
import argparse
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
FIT_SOURCES = [ROOT / "model" / "ft_trim_fit.sv", ROOT / "model" / "ft_trim_fit_run.sv"]
MODEL_SOURCES = [ROOT / "model" / "ft_trim_fit.sv", ROOT / "model" / "ft_osc_model.sv",
                 ROOT / "model" / "ft_osc_model_run.sv"]
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"   # under $PDK_ROOT

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (0, 27, 70)
LEAK_VDD, LEAK_TEMP = 1.98, 70
TARGET_KHZ = 8.0
CODES = (0, 63)

# TRANSIENT WINDOW
# Before any period is known, the window assumes the target at code 28 (r = 0.98) and a period up
# to 1.6 times longer.
MEASURED_PERIODS = 2
FIRST_GUESS_RATIO = 0.98
FIRST_MARGIN = 1.6
FIT_MARGIN = 1.15           # c -/+ 4 against the first fit
SPREAD_MARGIN = 1.25        # supply and temperature against 1.8 V, 27 C
RUN_TIMEOUT_S = 1200
ICARUS_TIMEOUT_S = 60

# One maximum step for every period run, so that the fit points carry the same step error.
# The period moves 0.2 % between 200 and 25 ns, and halving 25 ns moves it by 0.004 %
# (doc, Maximum time step of the period runs). At another target the step keeps its share of the
# period, but no less than half of 25 ns: at 32.768 kHz, 12.5 ns is the share of 51 ns at 8 kHz
# (about 0.04 % on the period, alike at every fit point) and halves the cost of 6.1 ns.
PERIOD_STEP_US = 0.025
STEP_SHARE_FLOOR = 0.5

# START STATE
# Stage 0 on, stage 1 in reset, stage 2 charging from zero. The macro's extraction is flat, so an
# inner net of ft_ring is xring_NAME, and q0, a net of the top level, keeps its own name.
START_STATE = {"n0": "vdd", "q0": "0", "qb0": "vdd",
               "n1": "0", "q1": "vdd", "qb1": "0",
               "n2": "0", "q2": "vdd", "qb2": "0"}

# LEAKAGE PROBES
# The devices are found in the simulated macro by their terminals and model, because an
# extracted netlist names its devices anew and may split one into parallel fingers.
IREF_NODESET = 0.45
MIN_LEG_CURRENT = 1e-9      # far below the 10 nA budget, so only a dead reference trips it

MACRO_CELL = "foyertimer"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
LEAK_PATH = {"model": PFET, "gate": "xring_q2", "channel": {"xring_n2", "xring_sp2"}}   # thyristor PMOS of stage 2
LEG_PATH = {"model": NFET, "gate": "xring_qb0", "channel": {"xring_n1", "vss"}}        # reset NMOS of stage 1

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
    # for windows and bench settings; the fit and the code choice are in ft_trim_fit
    return 0.70 + 0.01 * code


def first_window_us(code, target_us=1000.0 / TARGET_KHZ):
    """Transient window for a period not yet known, from the first guess at this code."""
    return target_us * FIRST_GUESS_RATIO / ratio(code) * FIRST_MARGIN


def node(name):
    return "xdut.q0" if name == "q0" else f"xdut.xring_{name}"


# RING DEVICES
def subcircuit_lines(text, cell):
    """Element lines of one subcircuit, continuations joined, comments dropped, in lower case."""
    joined = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CharError("a netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or body:
                raise CharError(f"{cell} is defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if inside:
        raise CharError(f"{cell} has no .ends")
    if not body:
        raise CharError(f"no subcircuit {cell} in the netlist")
    return body


def find_devices(lines, model, gate, channel, macro=MACRO_CELL):
    """Names of the kit MOSFETs of one model with this gate and drain and source on channel."""
    found = []
    for line in lines:
        if not line.startswith("x"):
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 5 or positional[-1] != model:
            continue
        drain, device_gate, source, _ = positional[:4]
        if device_gate != gate or {drain, source} != channel:
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        for key in ("m", "mult"):
            if parameters.get(key, "1") not in ("1", "1.0"):
                raise CharError(f"{words[0]} carries {key}={parameters[key]}, which the probe would not count")
        found.append(words[0])
    if not found:
        raise CharError(f"no {model} with gate {gate} between {' and '.join(sorted(channel))} in {macro}")
    return found


def ring_probes(netlist_text, macro=MACRO_CELL):
    """Current probes of the leaking PMOS and of the leg's reset NMOS, parallel devices listed apart."""
    lines = subcircuit_lines(netlist_text, macro)
    return {role: [f"@m.xdut.{name}.m{path['model']}[id]" for name in find_devices(lines, **path, macro=macro)]
            for role, path in (("leak", LEAK_PATH), ("leg", LEG_PATH))}


def read_currents(text, probes, name):
    """Sum of the magnitudes that the log prints for the probes at the first time point."""
    total = 0.0
    for probe in probes:
        found = re.search(re.escape(probe) + r"\[0\]\s*=\s*(\S+)", text, re.I)
        if not found:
            raise CharError(f"{probe} not printed in {name}")
        total += abs(float(found[1]))
    return total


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


# The load inverter comes from the configuration's [spice] include, which the header carries.
# Including the library here as well would redefine every cell.
def check_cell_library(header, environment):
    root = environment.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    library = Path(root, CELL_LIBRARY)
    if not library.is_file():
        raise CharError(f"missing file {library}")
    included = re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', header.read_text(errors="replace"), re.M | re.I)
    if not any(Path(path).resolve() == library.resolve() for path in included):
        raise CharError(f"{header} does not include {library}; it belongs in the [spice] include")


# DECKS
class Bench:
    def __init__(self, environment, macro=MACRO_CELL, target_khz=TARGET_KHZ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_RES")
                   if not environment.get(name)]
        if missing:
            raise CharError("environment lacks " + ", ".join(missing))
        self.header = Path(environment["SIGNOFF_HEADER"]).absolute()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).absolute()
        self.folder = Path(environment["SIGNOFF_DIR"]).absolute()
        self.res = environment["SIGNOFF_RES"]
        measure.xhigh_tc(NOMINAL_TEMP, self.res)
        for path in (self.header, self.netlist, *FIT_SOURCES, *MODEL_SOURCES):
            if not path.is_file():
                raise CharError(f"missing file {path}")
        check_cell_library(self.header, environment)
        if not self.folder.is_dir():
            raise CharError(f"missing run folder {self.folder}")
        jobs = environment.get("CHAR_JOBS", "3")
        if not jobs.isdigit() or int(jobs) < 1:
            raise CharError(f"CHAR_JOBS must be a positive count, not '{jobs}'")
        self.jobs = int(jobs)
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", macro, re.I):
            raise CharError(f"'{macro}' is not a cell name")
        if not 1.0 <= target_khz <= 100.0:
            raise CharError(f"target {target_khz} kHz is out of range")
        self.macro = macro
        self.target_khz = target_khz
        self.target_us = 1000.0 / target_khz
        self.step_us = PERIOD_STEP_US * max(self.target_us / (1000.0 / TARGET_KHZ), STEP_SHARE_FLOOR)
        self.periods = {}

    def preamble(self, title, code, vdd, temp):
        factor = measure.xhigh_tc(temp, self.res)
        trims = "\n".join(f"Rtrim{bit} trim{bit} {'vdd' if code >> bit & 1 else '0'} 1k" for bit in range(6))
        return f"""{title}
.include {self.header}
.include {self.netlist}

{overrides(vdd, temp, factor)}
* SOLVER
* Trapezoidal integration rings on the held trigger nodes and moves the trip by microseconds,
* so these runs use Gear. A tighter reltol keeps the period repeatable to about 0.02 %.
* Dynamic gmin stepping once found an operating point with va and pd below ground at 1.62 V and
* 70 C, so the operating point is found by source stepping alone, which follows the solution up
* from every supply at zero.
.options method=gear reltol=1e-4 gminsteps=0 noopiter

* SUPPLY, TRIM AND LOAD
Vdd vsup 0 {vdd}
Rsupply vsup vdd 10
{trims}
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 clk {self.macro}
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

    def leak_deck(self, name, code, vdd, temp, probes):
        # n1 is left out of .ic, because a node held by .ic takes the leg current from the reset device.
        # The op command ignores .ic, so the currents are read at the first point of a 2 ns transient.
        listed = " ".join(probes)
        printed = " ".join(probe + "[0]" for probe in probes)
        return self.preamble(f"char leakage, code {code}, {vdd} V, {temp} C", code, vdd, temp) + f"""
{self.start_state(vdd, skip=("n1",))}
.nodeset v({node('n1')})=0

.control
set num_threads=1
save {listed}
tran 1n 2n
print {printed}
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

    def period(self, code, vdd, temp, estimate_us, step_us=None):
        step_us = step_us or self.step_us
        key = (code, vdd, temp) if step_us == self.step_us else (code, vdd, temp, step_us)
        if key not in self.periods:
            name = f"period_c{code}_{vdd:.2f}v_{temp}c".replace(".", "p")
            if step_us != self.step_us:
                name += f"_{step_us * 1e3:g}ns".replace(".", "p")
            window = (MEASURED_PERIODS + 1.3) * estimate_us
            self.simulate(name, self.period_deck(name, code, vdd, temp, window, step_us), vdd, temp)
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
        probes = ring_probes(self.netlist.read_text(errors="replace"), self.macro)
        deck = self.leak_deck(name, code, LEAK_VDD, LEAK_TEMP, probes["leak"] + probes["leg"])
        text = self.simulate(name, deck, LEAK_VDD, LEAK_TEMP)
        leak = read_currents(text, probes["leak"], name)
        leg = read_currents(text, probes["leg"], name)
        if leg < MIN_LEG_CURRENT:
            raise CharError(f"the reset device of stage 1 carries only {leg:.3g} A in {name}, so the reference is off")
        say(f"leakage {leak:.4g} A in {len(probes['leak'])} device(s) against leg {leg:.4g} A")
        return 100.0 * leak / leg

    # FIT
    def compile_fit(self):
        self.fit_program = compile_program(self.folder / "ft_trim_fit.vvp", "ft_trim_fit_run", FIT_SOURCES)
        self.model_program = compile_program(self.folder / "ft_osc_model.vvp", "ft_osc_model_run", MODEL_SOURCES)

    def fit(self, code_a, period_a, code_b, period_b):
        return run_fit(self.fit_program, code_a, period_a, code_b, period_b, self.folder, self.target_us)

    def model(self, parameters, code, vdd, temp):
        return run_model(self.model_program, parameters, code, vdd, temp, self.folder)


def compile_program(path, top, sources):
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(path), *map(str, sources)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise CharError("iverilog failed: " + (done.stderr or done.stdout).strip()[:300])
    return path


def run_icarus(program, arguments, folder, name, what):
    """The 'name = value' lines of one vvp run, logged as NAME.log; a failed run is an error."""
    try:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True,
                              cwd=folder, stdin=subprocess.DEVNULL, timeout=ICARUS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharError(f"{what} ran past {ICARUS_TIMEOUT_S} s in {name}") from None
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(" ".join(arguments) + "\n" + output)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.M):
        raise CharError(f"{what} failed in {name}: {output.strip().splitlines()[0] if output.strip() else 'no output'}")
    return dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


def run_fit(program, code_a, period_a, code_b, period_b, folder, target_us=None):
    arguments = [f"+code_a={code_a}", f"+period_a_us={period_a!r}", f"+code_b={code_b}", f"+period_b_us={period_b!r}"]
    if target_us is not None:
        arguments.append(f"+target_us={float(target_us)!r}")
    found = run_icarus(program, arguments, folder, f"fit_c{code_a}_c{code_b}", "the trim fit")
    try:
        return {"t0_us": float(found["t0_us"]), "k_us": float(found["k_us"]), "code": int(found["code"]),
                "refit_low": int(found["refit_low"]), "refit_high": int(found["refit_high"])}
    except (KeyError, ValueError):
        raise CharError("the trim fit printed no complete result") from None


# MODEL
def model_parameters(low, high, refit, period, target_us=1000.0 / TARGET_KHZ):
    """Plusargs of ft_osc_model from the second fit's periods and the chosen code's spread."""
    nominal = (NOMINAL_VDD, NOMINAL_TEMP)
    return {"target_us": float(target_us),
            "code_low": low, "period_low_us": refit[0], "code_high": high, "period_high_us": refit[1],
            "supply_per_v": measure.supply_per_v(period, SUPPLIES[0], SUPPLIES[-1], nominal),
            "cold_per_k": measure.temp_per_k(period, TEMPERATURES[0], nominal),
            "hot_per_k": measure.temp_per_k(period, TEMPERATURES[-1], nominal)}


def run_model(program, parameters, code, vdd, temp, folder):
    """The model's period and chosen code at one point, from a timed run in Icarus."""
    arguments = [f"+{name}={value!r}" for name, value in parameters.items()]
    arguments += [f"+vdd={vdd!r}", f"+temp={temp!r}", f"+trim={code}"]
    name = f"model_c{code}_{vdd:.2f}v_{temp}c".replace(".", "p")
    found = run_icarus(program, arguments, folder, name, "the model")
    try:
        return float(found["period_us"]), int(found["code"])
    except (KeyError, ValueError):
        raise CharError(f"the model printed no period in {name}") from None


def model_errors(bench, parameters, code, spread, ends, fit_codes):
    """Signed model errors at the trim point, at the points that set no parameter, and at the end codes.

    spread maps (vdd, temp) to the transistor period at the chosen code; ends holds the periods at CODES.
    """
    nominal = (NOMINAL_VDD, NOMINAL_TEMP)
    setters = {(SUPPLIES[0], NOMINAL_TEMP): "sets the supply slope", (SUPPLIES[-1], NOMINAL_TEMP): "sets the supply slope",
               (NOMINAL_VDD, TEMPERATURES[0]): "sets the cold slope", (NOMINAL_VDD, TEMPERATURES[-1]): "sets the hot slope"}
    points = [(code, vdd, temp, transistor, "trim point" if (vdd, temp) == nominal else setters.get((vdd, temp), "judged"))
              for (vdd, temp), transistor in spread.items()]
    points += [(end_code, *nominal, transistor, f"end code {end_code}" + (", sets T0 and K" if end_code in fit_codes else ""))
               for end_code, transistor in zip(CODES, ends)]

    errors, record = {"judged": []}, []
    for point_code, vdd, temp, transistor, role in points:
        period, model_code = bench.model(parameters, point_code, vdd, temp)
        if model_code != code:
            raise CharError(f"the model chose code {model_code}, the fit {code}")
        error = measure.error_pct(period, transistor)
        say(f"model at code {point_code}, {vdd} V, {temp} C: {period:.4f} us against {transistor:.4f} us, "
            f"{error:+.3f} % ({role})")
        record.append({"code": point_code, "vdd": vdd, "temp": temp, "model_us": period,
                       "transistor_us": transistor, "error_pct": error, "role": role})
        if role == "judged":
            errors["judged"].append(error)
        else:
            errors[role.split(",")[0]] = error
    return errors, record


def characterise(bench):
    bench.compile_fit()
    target_us = bench.target_us
    nominal = (NOMINAL_VDD, NOMINAL_TEMP)

    # END CODES AND FIRST FIT
    ends = bench.periods_at([(code, *nominal, first_window_us(code, target_us)) for code in CODES])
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
    period_at_code = {(vdd, temp): period for (_, vdd, temp, _), period in zip(points, spread)}
    frequency = {point: 1000.0 / period for point, period in period_at_code.items()}

    # MODEL AGAINST TRANSISTORS
    parameters = model_parameters(low, high, refit, period_at_code, target_us)
    errors, model_record = model_errors(bench, parameters, code, period_at_code, ends, (low, high))

    figures = {
        "freq_khz": frequency[nominal],
        "trim_code": code,
        "supply_pct_per_v": measure.supply_slope_pct_per_v(frequency, SUPPLIES, NOMINAL_VDD, TEMPERATURES),
        "temp_dev_pct": measure.temp_dev_pct(frequency, nominal),
        "reach_low_pct": measure.reach_low_pct(1000.0 / ends[0], bench.target_khz),
        "reach_high_pct": measure.reach_high_pct(1000.0 / ends[1], bench.target_khz),
        "leak_pct": leak_pct,
        "model_err_trim_pct": abs(errors["trim point"]),
        "model_err_max_pct": measure.largest_error_pct(errors["judged"]),
        "model_err_code0_pct": abs(errors["end code 0"]),
        "model_err_code63_pct": abs(errors["end code 63"]),
    }
    for fit_code, period in sorted({CODES[0]: ends[0], CODES[1]: ends[1], low: refit[0], high: refit[1]}.items()):
        figures[f"period_code{fit_code}_us"] = period
    figures["period_trim_us"] = 1000.0 / frequency[nominal]
    figures["t0_us"] = second["t0_us"]
    figures["k_us"] = second["k_us"]

    record = {"figures": figures, "first_fit": first, "second_fit": second, "target_us": target_us,
              "macro": bench.macro,
              "model": {"parameters": parameters, "points": model_record},
              "periods_us": [{"code": key[0], "vdd": key[1], "temp": key[2], "period_us": value}
                             for key, value in sorted(bench.periods.items())]}
    (bench.folder / "char.json").write_text(json.dumps(record, indent=2) + "\n")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterises the macro and its model at one corner.")
    parser.add_argument("--macro", default=MACRO_CELL, help="cell name of the macro")
    parser.add_argument("--target-khz", type=float, default=TARGET_KHZ, help="frequency that the trim aims at")
    options = parser.parse_args(arguments)
    started = time.monotonic()
    try:
        bench = Bench(os.environ, options.macro, options.target_khz)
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
