import bisect
import math
import subprocess
import sys
from pathlib import Path

import pytest

from flip_time import measure
from signals import write_table
from waveform import WaveformError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "flip_time.py"
VDD = 1.8
HELD = 4e-4
TRIP = 0.48
EDGE = 20e-9
DEPARTURE = 5e-3  # the definition's, kept apart from the script's constant
SUCCESSOR = {0: 2, 2: 1, 1: 0}
PREDECESSOR = {after: before for before, after in SUCCESSOR.items()}
NAMES = ["time", "v(clk)", "v(vsup)", "v(xdut.n0)", "v(xdut.n1)", "v(xdut.n2)"]


# SYNTHETIC RING
class Node:
    """A waveform made of segments, each a function of time from its start on."""

    def __init__(self, level):
        self.starts, self.shapes = [0.0], [lambda moment, level=level: level]

    def add(self, start, shape):
        self.starts.append(start)
        self.shapes.append(shape)

    def hold(self, start, level):
        self.add(start, lambda moment: level)

    def slew(self, start, begin, end, duration):
        self.add(start, lambda moment: begin + (end - begin) * min((moment - start) / duration, 1.0))

    def __call__(self, moment):
        return self.shapes[bisect.bisect_right(self.starts, moment) - 1](moment)


def rise_time(shape, start, level, limit):
    """When an increasing shape reaches level, by bisection."""
    low, high = start, start + limit
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if shape(middle) < level else (low, middle)
    return high


def ring(flips, ramp=10e-6, kick=-0.01, firings=14, knees=(), regeneration=None, step=20e-9, late=None):
    """Trigger nodes of a ring that fires 0, 2, 1, with flips[stage] from that stage's departure to
    the lowest point of the kick on the node released next.

    knees = [(level, ratio), ...] scale the slope above each level. regeneration = (amplitude, tau)
    leaves the ramp at the trip as amplitude x (exp(t / tau) - 1) rather than by a 20 ns edge.
    late = (firing, flip) replaces the flip after that one firing.
    """
    nodes = {0: Node(HELD), 1: Node(VDD), 2: Node(HELD)}
    marks = []
    stage, start = 0, 1e-6
    nodes[0].slew(start - 100e-9, HELD, kick, 100e-9)
    for firing in range(firings):
        slope = (TRIP - kick) / ramp
        bend, base = start, kick
        for level, ratio in knees:
            nodes[stage].add(bend, lambda moment, bend=bend, base=base, slope=slope: base + slope * (moment - bend))
            bend, base, slope = bend + (level - base) / slope, level, slope * ratio
        nodes[stage].add(bend, lambda moment, bend=bend, base=base, slope=slope: base + slope * (moment - bend))
        trip = bend + (TRIP - base) / slope

        # Departure and snap
        if regeneration:
            amplitude, tau = regeneration
            shape = (lambda moment, trip=trip, slope=slope:
                     TRIP + slope * (moment - trip) + amplitude * (math.exp((moment - trip) / tau) - 1))
            nodes[stage].add(trip, shape)
            depart = trip + tau * math.log(1 + DEPARTURE / amplitude)
            snap = rise_time(shape, trip, 1.0, 40 * tau)
            nodes[stage].slew(snap, 1.0, VDD, EDGE)
        else:
            nodes[stage].slew(trip, TRIP, VDD, EDGE)
            depart = trip + DEPARTURE / (VDD - TRIP) * EDGE
        marks.append((stage, depart))

        # Reset of the stage that was on, release and kick of the next
        reset = PREDECESSOR[stage]
        nodes[reset].slew(depart + 2 * EDGE, VDD, HELD, EDGE)
        following = SUCCESSOR[stage]
        flip = late[1] if late and late[0] == firing else flips[stage]
        lowest = depart + flip
        nodes[following].slew(lowest - flip / 4, HELD, kick, flip / 4)
        stage, start = following, lowest

    stop = start + ramp / 4
    moments = sorted({index * step for index in range(int(stop / step) + 1)}
                     | {moment for node in nodes.values() for moment in node.starts if moment <= stop})
    columns = [moments]
    n0 = [nodes[0](moment) for moment in moments]
    columns += [[VDD if value > VDD / 2 else 0.0 for value in n0], [VDD] * len(moments), n0]
    columns += [[nodes[index](moment) for moment in moments] for index in (1, 2)]
    return {name: column for name, column in zip(NAMES, columns)}, marks


def period_of(marks):
    """Mean period from stage 0's departures, which sit one snap before the clock's edges."""
    departs = [moment for stage, moment in marks if stage == 0]
    return (departs[-1] - departs[0]) / (len(departs) - 1)


# KNOWN FLIPS
def test_equal_flips_come_back():
    table, marks = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    flip_ns, flip_pct, largest = measure(table, 2, 4)
    assert flip_ns == pytest.approx(400, abs=1)
    assert flip_pct == pytest.approx(400e-9 / period_of(marks) * 100, rel=5e-3)
    assert [flip * 1e9 for flip in largest] == pytest.approx([400, 400, 400], abs=1)


@pytest.mark.parametrize("flips", [{0: 300e-9, 1: 500e-9, 2: 400e-9}, {0: 500e-9, 1: 300e-9, 2: 400e-9},
                                   {0: 300e-9, 1: 400e-9, 2: 500e-9}])
def test_largest_stage_is_found_in_each_order(flips):
    table, _ = ring(flips)
    flip_ns, _, largest = measure(table, 2, 4)
    assert flip_ns == pytest.approx(500, abs=1)
    assert [flip * 1e9 for flip in largest] == pytest.approx([flips[stage] * 1e9 for stage in range(3)], abs=1)


def test_kick_depth_does_not_move_the_end():
    for kick in (-0.005, -0.03):
        table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9}, kick=kick)
        assert measure(table, 2, 4)[0] == pytest.approx(400, abs=1)


def test_slower_top_of_the_ramp_is_charge():
    # A line fitted from 0.1 to 0.3 V is left by 5 mV about 4 us before the trip here.
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9}, knees=[(0.25, 0.85)])
    assert measure(table, 2, 4)[0] == pytest.approx(400, abs=1)


def test_regenerative_departure():
    # The flip is timed from where the exponential has put 5 mV on the ramp, 3.93 tau after it starts.
    table, _ = ring({0: 600e-9, 1: 600e-9, 2: 600e-9}, regeneration=(1e-4, 100e-9), step=5e-9)
    assert measure(table, 2, 4)[0] == pytest.approx(600, abs=2)


def test_slow_start_is_not_the_tangent():
    # Below 0.2 V the ramp runs 20 % slower than above, as it does while the reset kick recovers.
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9}, knees=[(0.2, 1.25)])
    assert measure(table, 2, 4)[0] == pytest.approx(400, abs=1)


def test_departure_from_the_least_slope():
    # The slope falls twice above 0.3 V, so a tangent taken lower would be left about 200 ns late.
    table, _ = ring({0: 600e-9, 1: 600e-9, 2: 600e-9}, knees=[(0.32, 0.9), (0.4, 0.9)],
                    regeneration=(1e-4, 100e-9), step=5e-9)
    assert measure(table, 2, 4)[0] == pytest.approx(600, abs=2)


def test_one_long_flip_in_the_window_counts():
    # Firing 7 is stage 2's second in the window.
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9}, late=(7, 550e-9))
    flip_ns, _, largest = measure(table, 2, 4)
    assert flip_ns == pytest.approx(550, abs=1)
    assert [flip * 1e9 for flip in largest] == pytest.approx([400, 400, 550], abs=1)


def test_longer_window_and_shorter_ramp():
    table, marks = ring({0: 100e-9, 1: 150e-9, 2: 120e-9}, ramp=2.5e-6, firings=26, step=5e-9)
    flip_ns, flip_pct, _ = measure(table, 2, 8)
    assert flip_ns == pytest.approx(150, abs=0.5)
    assert flip_pct == pytest.approx(150e-9 / period_of(marks) * 100, rel=5e-3)


# WAVEFORMS THAT MUST FAIL
def test_no_kick_fails():
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9}, kick=HELD)
    with pytest.raises(WaveformError, match="no reset kick"):
        measure(table, 2, 4)


def test_stuck_ring_has_no_ramp():
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    for name in NAMES[3:]:
        table[name] = [0.57] * len(table["time"])
    with pytest.raises(WaveformError, match="clock edges|no complete ramp"):
        measure(table, 2, 4)


def test_ramps_that_never_trip_fail():
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    for name in NAMES[3:]:
        table[name] = [min(value, 0.2) for value in table[name]]
    with pytest.raises(WaveformError, match="no complete ramp"):
        measure(table, 1, 2)


def test_swapped_nodes_break_the_firing_order():
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    table["v(xdut.n1)"], table["v(xdut.n2)"] = table["v(xdut.n2)"], table["v(xdut.n1)"]
    with pytest.raises(WaveformError, match="expected"):
        measure(table, 2, 4)


def test_window_past_the_data_fails():
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    with pytest.raises(WaveformError, match="clock edges"):
        measure(table, 2, 8)


def test_cut_run_misses_the_last_flip():
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9}, firings=10)
    with pytest.raises(WaveformError):
        measure(table, 2, 4)


# SCRIPT
def run_script(folder, *edges):
    return subprocess.run([sys.executable, str(SCRIPT), *edges], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def write_ring(folder, table):
    write_table(folder / "ring_nodes.txt", NAMES, [table[name] for name in NAMES])


def test_script_prints_figures(tmp_path):
    table, marks = ring({0: 300e-9, 1: 450e-9, 2: 400e-9})
    write_ring(tmp_path, table)
    result = run_script(tmp_path, "2", "4")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"flip_ns", "flip_pct"}
    assert float(figures["flip_ns"]) == pytest.approx(450, abs=1)
    assert float(figures["flip_pct"]) == pytest.approx(450e-9 / period_of(marks) * 100, rel=5e-3)


def test_script_fails_without_its_input(tmp_path):
    assert run_script(tmp_path, "2", "4").returncode != 0


def test_script_fails_on_a_garbled_table(tmp_path):
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    write_ring(tmp_path, table)
    lines = (tmp_path / "ring_nodes.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "ring_nodes.txt").write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path, "2", "4")
    assert result.returncode != 0 and "flip_ns" not in result.stdout


def test_script_fails_without_a_node(tmp_path):
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    names = NAMES[:-1]
    write_table(tmp_path / "ring_nodes.txt", names, [table[name] for name in names])
    result = run_script(tmp_path, "2", "4")
    assert result.returncode != 0 and "v(xdut.n2)" in result.stderr


def test_script_needs_a_window(tmp_path):
    table, _ = ring({0: 400e-9, 1: 400e-9, 2: 400e-9})
    write_ring(tmp_path, table)
    assert run_script(tmp_path, "4", "2").returncode != 0
    assert run_script(tmp_path).returncode != 0
