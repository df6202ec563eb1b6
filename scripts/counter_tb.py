"""Wake counter bench in Icarus: compiles it into $SIGNOFF_DIR, runs it and prints its three figures."""

import os
import sys
from pathlib import Path

from icarus_bench import FIGURES, BenchError, compile_bench, parse_figures, simulate

SOURCES = ["model/ft_trim_fit.sv", "model/ft_osc_model.sv", "rtl/ft_wake_counter.sv", "tb/ft_wake_counter_tb.sv"]
TOP = "ft_wake_counter_tb"

# The bench stops itself after 20 s of simulated time; this only guards against a hung simulator.
TIMEOUT_S = 600


def run(root, out_dir, timeout_s=TIMEOUT_S):
    root, out_dir = Path(root), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    program = compile_bench(root, SOURCES, TOP, out_dir.resolve() / f"{TOP}.vvp", out_dir / "counter_tb_compile.log",
                            timeout_s)
    return parse_figures(simulate(program, root, out_dir / "counter_tb.log", timeout_s))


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
