import re
import subprocess

FIGURES = ("failures", "checks", "unknown_outputs")

# Icarus prints these for $fatal, $error and run-time faults, some of which leave the exit code at 0.
ERROR_MARKS = ("FATAL", "ERROR", "Error:")


class BenchError(Exception):
    pass


def parse_figures(text, names=FIGURES):
    """Each figure printed exactly once as 'name = non-negative integer'."""
    found = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figure: " + ", ".join(missing))
    return found


def execute(command, root, log, timeout_s):
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout_s,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {error.filename}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {timeout_s} s") from error
    log.write_text(done.stdout + done.stderr)
    return done


def compile_bench(root, sources, top, program, log, timeout_s, parameters=None):
    """Compiles the bench into program; parameters override the top module's own."""
    if program.exists():
        program.unlink()
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    built = execute(["iverilog", "-g2012", "-s", top, *overrides, "-o", str(program), *sources], root, log, timeout_s)
    if built.returncode != 0 or not program.exists():
        raise BenchError(f"compile failed (exit {built.returncode}):\n{built.stdout}{built.stderr}")
    return program


def simulate(program, root, log, timeout_s, plusargs=()):
    """Runs the compiled bench and returns what it printed, or raises on any sign of a failed run."""
    done = execute(["vvp", "-n", str(program), *plusargs], root, log, timeout_s)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"vvp failed (exit {done.returncode}):\n{output[-2000:]}")
    marked = [line for line in output.splitlines() if any(mark in line for mark in ERROR_MARKS)]
    if marked:
        raise BenchError("simulation reported an error:\n" + "\n".join(marked[:10]))
    return done.stdout
