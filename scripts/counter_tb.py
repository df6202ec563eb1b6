"""Wake counter bench in Icarus: compiles it into $SIGNOFF_DIR, runs it and prints its three figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["model/ft_trim_fit.sv", "model/ft_osc_model.sv", "rtl/ft_wake_counter.sv", "tb/ft_wake_counter_tb.sv"]
TOP = "ft_wake_counter_tb"
FIGURES = ("failures", "checks", "unknown_outputs")

# The bench stops itself after 20 s of simulated time; this only guards against a hung simulator.
TIMEOUT_S = 600

# Icarus prints these for $fatal, $error and run-time faults, some of which leave the exit code at 0.
ERROR_MARKS = ("FATAL", "ERROR", "Error:")


class BenchError(Exception):
    pass


def parse_figures(text):
    """The three figures, each printed exactly once as 'name = non-negative integer'."""
    found = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("missing figure: " + ", ".join(missing))
    return found


def execute(command, root, log, timeout_s):
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {error.filename}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {timeout_s} s") from error
    log.write_text(done.stdout + done.stderr)
    return done


def run(root, out_dir, timeout_s=TIMEOUT_S):
    root, out_dir = Path(root), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    program = out_dir.resolve() / f"{TOP}.vvp"
    if program.exists():
        program.unlink()

    built = execute(["iverilog", "-g2012", "-s", TOP, "-o", str(program), *SOURCES], root,
                    out_dir / "counter_tb_compile.log", timeout_s)
    if built.returncode != 0 or not program.exists():
        raise BenchError(f"compile failed (exit {built.returncode}):\n{built.stdout}{built.stderr}")

    done = execute(["vvp", "-n", str(program)], root, out_dir / "counter_tb.log", timeout_s)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"vvp failed (exit {done.returncode}):\n{output[-2000:]}")
    marked = [line for line in output.splitlines() if any(mark in line for mark in ERROR_MARKS)]
    if marked:
        raise BenchError("simulation reported an error:\n" + "\n".join(marked[:10]))
    return parse_figures(done.stdout)


def main():
    out_dir = os.environ.get("SIGNOFF_DIR")
    if not out_dir:
        raise BenchError("SIGNOFF_DIR is not set")
    figures = run(Path.cwd(), out_dir)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"counter_tb: {error}", file=sys.stderr)
        sys.exit(1)
